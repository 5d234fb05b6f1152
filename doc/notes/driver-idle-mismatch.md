# Driver idle-pair mismatch

In idle the three idle pairs of the driver carry the tail currents into both pad legs, and any difference between the two sides' currents shows at the pads as a static differential level. The kit draws the emitter area of every npn13G2 instance with 10 % sigma (the `qarea` parameter of its mismatch section), whatever the instance's size, so a side built from few instances inherits most of that spread. Each instance has its own rppd emitter resistor of about 0.1 V, which passes only part of the area error into current.

## Failure

The 20-sample mismatch run of the short idle bench at tt (`signoff sim signoff/intrel.toml idle --samples 20`, schematic, commit 3ba572a) gave 26.06 mV of residual for sample 1, over the 25 mV of the specification. With dp_en low the same sample read 25.76 mV, so the residual is static. Samples 10 and 18 read 20.77 mV and 16.28 mV.

## Cause

The idle deck of sample 1 was rerun to 37 ns (idle, dp_en low) with the emitter nodes of every idle pair saved, and each instance's current was taken from the drop across its emitter resistor. The main idle pair, then four instances of nx=4 a side with 8 um x 1.27 um resistors, set the residual:

| idle pair | cep side | cen side | difference |
|---|---|---|---|
| main | 8.70 mA | 9.29 mA | -591 uA (6.6 %) |
| pre | 453 uA | 476 uA | -24 uA |
| post | 1.90 mA | 1.90 mA | +6 uA |

The drawn areas of the main pair in that sample were 1.02, 1.09, 0.79 and 0.84 on the cep side and 1.32, 0.95, 1.14 and 1.22 on the cen side, so the two sides' mean areas stood 22 % apart, about three sigma of the mean of four. The emitter resistors dropped 85 to 100 mV, and about 0.3 of the area difference reached the current.

## Fix

The main idle pair is now eight instances of nx=2 a side, each with a 4 um x 1.27 um rppd emitter resistor (twice the resistance at half the current). The total emitter area, the current density and the 0.1 V drop are as before, so the idle tail node does not move, and the mean over eight instances cuts the area part of each side's error by the square root of two. More degeneration was not used, because it would lower the main tail in idle, and the tail DACs have only 45 to 93 mV of margin at ss_hot in the active state.

## Results

Every row below comes from one run, `signoff sim signoff/intrel.toml idle --samples 20 -j 3` on the schematic with the split pair. Note that the split changes the order of the kit's random draws, so a sample number names a different draw than before. The residual is the larger of the dp_en-high and dp_en-low readings.

| sample | residual (mV) | cm shift (mV) |
|---|---|---|
| 1 | 14.60 | 0.76 |
| 2 | 3.74 | 0.14 |
| 3 | 2.81 | 0.37 |
| 4 | 4.95 | 0.87 |
| 5 | 5.26 | 0.07 |
| 6 | 1.60 | 0.29 |
| 7 | 10.04 | 0.12 |
| 8 | 8.22 | 0.58 |
| 9 | 5.21 | 0.04 |
| 10 | 9.84 | 0.31 |
| 11 | 0.23 | 0.39 |
| 12 | 1.42 | 0.49 |
| 13 | 3.46 | 0.34 |
| 14 | 4.10 | 0.56 |
| 15 | 0.41 | 0.19 |
| 16 | 1.44 | 0.56 |
| 17 | 9.63 | 0.23 |
| 18 | 3.20 | 0.92 |
| 19 | 6.75 | 0.54 |
| 20 | 5.90 | 1.01 |

The largest residual is 14.60 mV (sample 1) and the sigma over the 20 samples is 3.8 mV. Each sample took 50 to 77 s of CPU.

Without mismatch the same run gave:

| corner | residual (mV) | cm shift (mV) |
|---|---|---|
| tt | 0.24 | 0.34 |
| ss_hot | 0.25 | 0.01 |
| ss_cold | 0.20 | 1.46 |
| ff_cold | 0.27 | 1.23 |

These match the previous cell to within 0.01 mV.

In sample 1 of this run the main pair's sides differ by 279 uA (3.1 %) and the post pair's by 118 uA (6.2 %), from the same emitter-current readout at 37 ns. The post pair, two instances of nx=2 a side, is now the next contributor.

The driver's own benches at tt on the schematic gave the same figures as before the split. `benches/driver_op.py` gave a largest Vce of 1.139 V, a largest internal Vbc of 0.284 V and tails from 0.636 V to 0.735 V. `benches/driver.py` gave 869.8 mVppd of swing, 51.51 ohm of rout on each side and de-emphasis from 0 to 7.75 dB in steps of at most 0.77 dB.

The planted idle_pair fault, which now draws one of the sixteen main-pair emitter resistors at 12.7 um, applied to a copy of the tree, gave 39.38 mV of residual at tt (`benches/idle.py --corner tt`, schematic), against 83.16 mV with one resistor in four drawn long before the split.
