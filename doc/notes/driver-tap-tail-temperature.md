# Tap tail nodes over temperature

The plan holds every tail node of the driver between 0.4 and 0.75 V. A tail sits one pair Vbe under
its pair's base, which is one follower Vbe and the level shift under the predriver's high level. Both
Vbe fall by about 2 mV/K, and a tap pair at code 1 (0.32 mA) runs at a tenth of its full-code
density, so the tap tails spread most. With the level shifts' plain 7.1 kohm pull-downs,
`benches/driver_op.py` put the post tail at code 15 on 0.410 V at ss_cold and the post tail at code 1
on 0.777 V at the crossed corner ff_hot_low (0.749 V at ss_hot). That span of 0.367 V is wider than
the 0.35 V that the plan allows, so no fixed shift held both ends.

## Fix

Each pull-down of the pre and post level shifts now runs through a diode-connected npn13G2 (Nx=1) in
series with a shorter rppd (5.5 um for pre and 5.0 um for post, in place of 13.7 um). The current in
the shift resistor is then the base level less a Vbe over the rppd, and it grows as that Vbe falls,
so the shift is larger when hot and smaller when cold. The main segment keeps its resistor pull-down,
since its tail stays inside the window at full code everywhere.

Schematic, `benches/driver_op.py` on a copy of the driver, both termination extremes:

| corner | tail span, before (V) | tail span, after (V) |
|---|---|---|
| tt | 0.632 to 0.733 | 0.608 to 0.708 |
| ss_hot | 0.618 to 0.749 | 0.588 to 0.717 |
| ss_cold | 0.410 to 0.497 | 0.418 to 0.505 |
| ff_cold | 0.663 to 0.740 | 0.642 to 0.718 |
| ss_cold_high | 0.627 to 0.719 | 0.609 to 0.700 |
| ff_hot_low | 0.664 to 0.777 | 0.630 to 0.742 |
| ff_passive_wcs | 0.653 to 0.747 | 0.626 to 0.718 |
| ss_passive_bcs | 0.608 to 0.716 | 0.589 to 0.695 |

The largest Vce and internal Vbc do not move, since the cascode base is untouched. Against the
recorded driver bench (results/driver-bench-NAME.txt and results/crossed/driver-ff_hot_low.txt), the
driver bench at tt, ss_hot, ss_cold, ff_cold and ff_hot_low gives the same swing to within 0.05 mV and
the same rout. The tap tails sit lower at full code when hot, so de-emphasis at post code 15 moves by
-0.12 to +0.01 dB (7.72 to 7.84 dB), and the largest step stays at or under 0.79 dB. The driver's vcc
current moves by -0.12 mA (ss_cold) to +0.07 mA (ss_hot).

## Trials

| pull-down | ss_cold lowest tail | ff_hot_low highest tail | outcome |
|---|---|---|---|
| 7.1 kohm of rppd, as before | 0.410 V | 0.777 V | high end missed |
| diode and 6.4 um on both taps | 0.431 V | 0.772 V (post, code 1) | the diode's temperature term alone moves the hot end by 5 mV |
| diode, 6.4 um on pre and 4.0 um on post | 0.397 V (post, code 15) | 0.747 V (pre, code 1) | post shift too large cold |
| diode, 5.5 um on pre and 5.0 um on post | 0.418 V | 0.742 V | kept |

The runs are recorded as results/drvfind-taildiode-*.txt (the kept version) and
results/drvfind-taildiode1-*.txt and results/drvfind-taildiode2-*.txt (the two trials), each made by
`build/run-drvfind/run.sh` on a copy of the tree.
