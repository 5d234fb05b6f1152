# tx_final: final mux edge into the predriver

With a 1.2 mA tail and 220 ohm loads, the final mux gave a 20 to 80 % edge of 15 ps at ss_hot into the testbench load of two follower bases and 10 fF per side. Loaded instead with the predrv cell as it stands, whose input is an Nx=8 pair taken directly on the mux collectors, the same mux gave 27.9 ps at ss_hot, past the 25 ps budget.

At 1.6 mA into 170 ohm the edge into predrv fell to 24.9 ps at ss_hot, and two-emitter input pairs changed it by only 0.1 ps. The next version (1.6 mA into 150 ohm, two-emitter input pairs, 270 mV mux swing) gave 20.5 ps at tt and 26.5 ps at ss_hot into predrv.

Followers at the predriver input would unload the mux, but they would put the predriver pair two Vbe under vcc, which leaves no room for its cascoded tail at ss_cold. The mux instead drives the predriver directly with a smaller swing. The load is now 105 ohm (170 mV at 1.6 mA), which shortens the time constant that the predriver's input capacitance sets, and the three-emitter input pairs added for the base-collector limit (tx_final-vbc.md) cost little of that gain. benches/tx_final.py now loads the muxes with predrv cells, so mux_edge_ps is the edge into the real next stage:

| corner | mux_edge_ps | mux_edge_max_ps |
|---|---|---|
| tt | 17.9 | 18.5 |
| ss_hot | 23.8 | 24.5 |
| ss_cold | 19.9 | 20.5 |
| ff_cold | 13.5 | 14.1 |

The budget of 25 ps is met at every corner, with 0.5 ps to spare at ss_hot (schematic, estimated wire loads).
