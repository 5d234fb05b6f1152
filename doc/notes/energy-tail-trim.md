# energy: driver tail trim

The driver's swing is set by its 50-unit tail, and the unit current follows the bias cell's lines, so the swing is least at ss_hot. With 22 um DAC unit devices the driver bench gives 778.2 mVppd there against the swing row's 700 mVppd, and 797.7 to 1040.4 mVppd at the other corners. A trial with 20.8 um unit devices, on copies of the cells, takes 5.5 % off every unit and leaves 30.7 mV of swing margin at ss_hot. The code switches, the tail switches and the logic's codes stay as they are, so the de-emphasis ladder keeps its shape.

## Results

Driver bench (schematic) and lane at ss_hot (tx_final extracted), with 22 and 20.8 um units. The records are results/energy-base-driver-CORNER.txt, results/energy-cut4-driver-CORNER.txt and results/energy-cut4-lane-ss_hot.txt, all run on copies of the cells of commit 66195e2 (results/attempts/energy-5.txt).

| figure | tt | ss_hot | ss_cold | ff_cold | row |
|---|---|---|---|---|---|
| swing, de-emphasis off (mVppd) | 906.3, 848.5 | 778.2, 730.7 | 797.7, 744.7 | 1040.4, 972.8 | at least 700 |
| output impedance per side (ohm) | 51.63, 51.44 | 52.14, 51.87 | 51.85, 51.61 | 50.61, 50.50 | 45 to 55 |
| de-emphasis at post code 15 (dB) | 7.86, 7.87 | 7.84, 7.85 | 7.82, 7.82 | 7.87, 7.88 | at least 6 |
| largest de-emphasis step (dB) | 0.796, 0.798 | 0.778, 0.783 | 0.785, 0.787 | 0.801, 0.803 | at most 1 |
| smallest DAC margin at full code (mV) | | 51.5, 66.1 | | | |
| far-end eye height in the lane (mV) | | 135.6, 126.9 | | | at least 60 |
| far-end eye width in the lane (UI) | | 0.820, 0.817 | | | at least 0.5 |
| model against lane, stream eye (%) | | 0.9, 0.3 | | | at most 20 |

The lane at ss_hot compared 127 bits with no error at the same codes as before (term 22, pre 2, main 33, post 15). The tail current falls by 1.15 mA at tt in long mode, which the lane's mode runs give as 2.87 mW, or 0.29 pJ/bit, and by 0.72 mA in short mode, where main runs 31 units.

`benches/bias.py` and `benches/r1_clock.py` place 22 um DAC unit devices on nbl_drv as its load, and these must follow the cell's width.
