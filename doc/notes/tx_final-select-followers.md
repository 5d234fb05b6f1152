# tx_final: select followers and mux tails with the tap line off

Each final mux takes its select from its own emitter-follower pair on the internal clock. The main select follower sinks 0.42 mA a side from HV units on nbh_clk, which never switches. The pre and post select followers sink 0.40 mA a side through LV units on nbl_tap under 16 um HV cascodes whose gate is the clock buffer's `cascode` node, so they stop with their segments in short mode and while dp_en is low. A 26 kohm rhigh bleeder (0.5 um by 8 um) from each LV unit's drain to ground adds about 17 uA at tt, so every select follower runs at 0.42 mA and the select edges do not depend on which line feeds them. Each of the three mux tails (1.79 mA from LV units) has the same 26 kohm bleeder.

With the tap line off, the pre and post followers and their mux tails carry only the bleeder currents. Each follower emitter then sits one Vbe under the clock and each mux tail one Vbe under the higher select, and at 105 C both Vbe are small. The bleeders keep tens of microamps in each, so the tap mux tail stays 70 mV under the 1.32 V limit of an LV device at ff, vcc 2.625 V and 105 C, and the LV unit drains under the followers stay under 1 V.

## Failures

With nbl_tap at 0 the source of each follower cascode floats to its gate less a leakage Vgs, and for the switched version about 1.43 V was reported on the LV units at vcc 2.625 V and 105 C. In the cell as it stood, with 100 kohm bleeders under the cascodes, those drains read 1.05 V, but the tap mux tails were over the limit. In benches/offstate.py at ff_hot_high (ff_cold models, 105 C, vcc 2.625 V, schematic) the pre and post mux tail units read 1.346 V, and the tx_final testbench at the same condition read 1.348 V with the clock running and both lines off (idle_max_lv_mos_v). Its short-mode deck, run by a script on that cell, read 1.349 V in the pre mux tail unit. The 100 kohm tail bleeders held only about 13 uA there.

Moving the followers to HV units on a switched nbh_tap line was tried next and is not in the cell. With nothing sinking the follower emitters, the select nodes rose to a leakage Vbe under the clock, and the post mux tail followed them to 1.559 V on its LV unit. Tap muxes with sixteen HV tail units on nbh_tap brought the largest LV difference down to 1.26 V, at the DCC switch whose gate is at vdd, but the tx_final testbench then failed its operating point at tt at DCC code 63, with the NaN in the self-heating node of the cascode bias diode xqb1 (see the note on the idle bench operating point). That version also needed a new nbh_tap port and 48 more HV units on that line.

A lower cascode gate for the follower units does not work either. At ss_cold the unit drain is 0.257 V with the gate at the `cascode` node (1.44 V), because the HV device needs 1.18 V of Vgs at 0.35 mA, so the gate can't be lowered there. The mux tail, which was the device over the limit, is not under that cascode anyway.

## Results

Operating points from benches/offstate.py (schematic, nbl_dp, nbl_tap at 0, clock inputs at vcc, the other lines on). Before is the cell with 100 kohm bleeders, after is the cell with 26 kohm bleeders. The largest LV difference in the whole cell is at the DCC switch whose gate is at vdd, except at ff_hot_high before the change.

| corner | tap mux tail, before | tap mux tail, after | follower unit drain, before | follower unit drain, after | largest in the cell, after |
|---|---|---|---|---|---|
| ff_hot_high | 1.346 V | 1.252 V | 1.049 V | 0.946 V | 1.260 V (xmp6) |
| tt | 1.066 V | 0.985 V | 0.816 V | 0.742 V | 1.200 V (xmp6) |
| ss_hot | 1.113 V | 1.013 V | 0.749 V | 0.667 V | 1.140 V (xmp6) |
| ss_cold | 0.793 V | 0.731 V | 0.591 V | 0.538 V | 1.140 V (xmp6) |
| ff_cold | 1.040 V | 0.977 V | 0.902 V | 0.831 V | 1.260 V (xmp6) |

The main mux tail with dp_en low reads 1.178 V at ff_hot_high after the change (1.224 V before). The short-mode case of benches/offstate.py (nbl_tap at 0, nbl_dp on) gives the same largest difference as the idle case at every corner.

benches/tx_final.py at ff_hot_high (schematic, run by hand with that header, the predriver cell at commit ad822e5), clock and data running. The short-mode figures before the change come from the same deck run by a script, because the testbench had no short-mode run then:

| figure | before | after |
|---|---|---|
| idle_max_lv_mos_v (both lines off) | 1.348 V | 1.262 V |
| short_max_lv_mos_v (nbl_tap off) | 1.349 V | 1.262 V |
| residual swing at the pre mux output in short mode | 16.4 mV | 23.4 mV |
| residual swing at the pre predriver output in short mode | 1.7 mV | 2.1 mV |
| final_errors / final_bits | 0 / 369 | 0 / 369 |
| segment_skew_ps | 0.037 | 0.143 |
| tx_final_vcc_ma | 22.63 | 22.90 |

After the change, 1.262 V is at xmj5, a DCC inverter between vdd and ground. The residual swing is the data of the off pre mux, coupled while the clock runs. The pre predriver has no tail current in short mode, so it passes about 2 mV of it, and the driver's pre tap is off as well.

At tt with the same predriver, the change moved mux_edge_ps from 17.92 to 17.97 ps, mux_edge_max_ps from 18.5 to 18.6 ps, segment_skew_ps from 0.213 to 0.136 ps, max_internal_vbc_v from 0.2834 to 0.2857 V (the post mux input pair) and tx_final_vcc_ma from 21.04 to 21.16 mA. Duties, latency, bit errors and Vce did not change.

## Locked corners

benches/tx_final.py on the cell with this change and the flat netlist (schematic, the predriver at commit ad822e5, run by hand with each corner's header). Duty is at the main select over DCC codes 0 and 63, edges are the main mux output's 20 to 80 % times, mean and worst.

| corner | errors / bits | largest internal Vbc | smallest Vce | mux edge | duty | idle and short-mode LV | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 0 / 369 | 0.2857 V (x1.xmux_post_q3) | 0.4806 V | 17.97, 18.6 ps | 42.62 to 56.68 % | 1.202 V | 258 |
| ss_hot | 0 / 375 | 0.2886 V (x1.xmux_post_q3) | 0.3951 V | 23.9, 24.6 ps | 41.31 to 57.97 % | 1.141 V | 263 |
| ss_cold | 0 / 369 | 0.2747 V (x1.xmux_post_q3) | 0.5725 V | 19.91, 20.5 ps | 43.53 to 55.83 % | 1.141 V | 275 |
| ff_cold | 0 / 369 | 0.2810 V (x1.xmux_post_q3) | 0.5580 V | 13.48, 14.0 ps | 43.65 to 55.66 % | 1.262 V | 267 |

The residual swing at the off pre and post mux outputs in short mode (short_tap_swing_mv) is 18.8, 17.1, 17.2 and 21.1 mV in the same order.

With the predriver cell that had its cascode gate changed to a diode-connected HBT on nbh (uncommitted at the time), ss_hot, ss_cold and ff_cold ran with no bit errors and the same LV figures, the largest internal Vbc moving to the predrivers (0.2981 V in xprdpost.xq2 at ss_hot). At tt the data-path-off run failed its operating point, also with 1 Gohm shunts, with the NaN at xqb1. That deck's operating point fails in the same way with the cell as it was before the change and this predriver, and converges with this cell and the committed predriver.
