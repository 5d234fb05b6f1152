# tx_final: flat netlist

The cell is one subcircuit, tx_final, with every kit device placed directly, because the layout will be drawn from the kit's device PCells and compared with this schematic. The amplifier, follower, latch and mux subcircuits that it defined inside itself were expanded in place, with the parameters written out. Each device name starts with its former group, and the internal nodes of a group carry the same prefix (input_tail, latch_e1_sample, mux_pre_tail, select_pre_sink_p). The ports did not change.

| former instance | group prefix | function |
|---|---|---|
| xa1, xa2, xa3 | input, ck5o, clock | input stage, ck5o driver, internal clock driver |
| xfs1, xfs2, xfs3 | select_pre, select_main, select_post | mux select followers |
| xfl1, xfl2, xfl3 | follow_even, follow_odd, follow_late | latch clock followers |
| xl1 to xl4 | latch_e1 to latch_e4 | even chain (even master, even1, even2, even3) |
| xl5 to xl9 | latch_o1 to latch_o5 | odd chain (odd master, odd1 to odd4) |
| xm1, xm2, xm3 | mux_pre, mux_main, mux_post | final muxes |

## Check

The hierarchical cell and its expansion hold the same devices by kind and size (w, l, m, nx, c), counted by a script that walks the hierarchy with its parameters: 94 npn13G2, 47 LV NMOS, 6 LV PMOS, 15 HV NMOS, 33 rppd, 16 rhigh, 3 cap_cmim and 42 wire loads.

benches/tx_final.py at tt (schematic, both cells with the predriver at commit ad822e5) printed every figure equal to the last digit for the two cells, and the DCC code 32 transient was identical at all 4246 time points. Only the device paths in the comment lines differ (x1.xm3.xq3 became x1.xmux_post_q3, for example). CPU time was 319.0 s for the hierarchical cell and 302.6 s for the flat one. The flat cell was then given its node names and comments, and its netlist without comments, with the renamed nodes mapped back, is the same text as the expansion that was simulated.

The off-state bleeders were changed after this check (see the note on the select followers and mux tails with the tap line off).
