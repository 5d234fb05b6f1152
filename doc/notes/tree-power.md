# Tree current

The tree drew 32.52 mA from vcc at tt in benches/tree.py. Two parts of it carried current that the data path did not need: the master buffers of both dividers, and the 20 latches at 1.25 GHz, which ran on the 470 uA tails of the 2.5 GHz latches.

## Design

The second divider's ck1g25q now comes from its master collectors directly (tree-div2-buffer.md), and the first divider's master output is left open.

The rank 1 masters and slaves and the four 8:4 half-period latches are cml_latch_slow. It is cml_latch with two tail units (235 uA at tt) and 962 ohm loads (rppd 0.5 by 1.6 um), so its swing stays at the 240 mV of cml_latch at tt. Its pairs keep two emitters, so at half the current their collector drop and internal Vbc are lower than in cml_latch.

Shared clock followers were simulated as a third cut and are not in the tree (tree-clock-lines.md).

## Results

benches/tree.py (schematic with estimated wire loads, 96 bits a run at launches of 200 and 600 ps). Each row adds one change to the row above. The figures before are from the tree cells of commit 1484c32, and the last row is recorded in results/tree-*.txt.

| tree_vcc_ma | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| before | 32.52 | 31.39 | 30.71 | not run |
| no master buffers | 31.04 | 29.51 | 29.24 | 32.36 |
| cml_latch_slow at 1.25 GHz | 26.31 | 25.38 | 24.87 | 27.42 |

With both changes (before in parentheses):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tree_errors / tree_bits | 0 / 96 (0 / 96) | 0 / 96 (0 / 96) | 0 / 96 (0 / 96) | 0 / 96 |
| smaller of e_open_mv and o_open_mv | 409.3 (411.6) | 423.9 (425.4) | 404.6 (404.6) | 377.2 |
| eo_delay_ps | 54.7 (54.8) | 72.9 (72.9) | 59.6 (59.5) | 40.3 |
| data_swing_min_mv to data_swing_max_mv | 224 to 243 | 228 to 257 | 223 to 249 | 216 to 231 |
| max_vbc_v | 0.291 (0.296) | 0.303 (0.308) | 0.295 (0.299) | 0.279 |
| max_vce_v | 1.235 (1.235) | 1.135 (1.135) | 1.341 (1.341) | 1.341 |
| min_vce_v | 0.379 (0.378) | 0.277 (0.282) | 0.463 (0.462) | 0.467 |

With the supplies and bias ramped from zero (`--power-up`), ck1g25 runs steadily 3.42 ns after the start at ss_cold (results/tree-power-up-ss_cold.txt). The worst internal Vbc at ss_hot is in the 2.5 GHz back latches, which did not change (tree-vbc.md). The swing of the tree stays under the 250 mV that the plan asks for at tt, as it was before (tree-vbc.md).

In benches/power.py at tt (the slice as the lane runs it, tx_final extracted, the rest schematic), the tree takes 67.47 mW where it took 83.06 mW at commit 24f1675, and the slice 23.93 pJ/bit against 26.58, a figure that also holds the predriver cut of commit 4c5519b (results/power-tree-tt.txt, results/power-24f1675-tt.txt). The lane itself was not run with these two changes alone.

benches/r1_clock.py `--only rank1` (schematic):

| figure | ff_cold before | ff_cold after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| rank1_hold_margin_ps | 152.6 | 158.6 | 523.7 | 534.1 |
| rank1_setup_margin_ps | 632.6 | 629.7 | 224.8 | 215.2 |
| ring_clock_lead_ps | 206.0 | 208.6 | 208.8 | 211.5 |

The ss_cold setup margin keeps 15 ps over 200 ps, and the ff_cold hold margin stays short of 200 ps as before (clockpath-rank1-window.md). In the whole slice from power-up (`--only start`, ss_cold), the first wclk edge comes 3.92 ns after the 5 GHz clock starts (results/r1_clock-start-ss_cold.txt), where the clean-clone lane gave 3.94 ns.
