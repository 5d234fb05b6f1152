# energy: replica leg after calibration

The p side's replica leg runs from vcc through the 4.99 kohm reference resistor at all times, 0.455 mA at tt, or 0.11 pJ/bit in both modes. The logic's rst_n is low in the reset, bias and cal steps and in the fault state, and high from the release step on, so it can turn the replica off once the termination is calibrated without a change to the logic. A restart takes rst_n low again before the next calibration.

## Trial

A copy of the term cell took rst_n as a new port and shifted it to vcc as the code bits are shifted. Each coded replica leg's pMOS became two in series at twice the width, one on its code and one on rst_n, and the fixed replica leg got a 200 um pMOS on rst_n, with its rppd 2.1 um shorter for that pMOS's drop. Operating points of the cell alone at all 32 codes gave (schematic, results/attempts/energy-6.txt):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| replica current with rst_n high (mA), before and after | 0.455, 0.000 | 0.427, 0.001 | 0.429, 0.000 | 0.484, 0.000 |
| code where the replica crosses the reference, before and after | 13, 13 | 22, 23 | 18, 18 | 6, 6 |
| pad resistance at the crossing (ohm), before and after | 49.79, 49.60 | 49.52, 48.87 | 49.71, 49.53 | 50.19, 50.43 |

A 40 um pMOS in the fixed leg added 25 % to that leg's resistance at tt, and the calibration landed at code 21 (43.8 ohm). The 200 um pMOS is 5 % of the leg, and because it does not follow rppd over temperature it still moves the calibrated termination by up to 0.65 ohm, at ss_hot.

## Open

The cell is not changed. The new port reaches the drive end's wiring and every deck that places term or includes the drive end, which need rst_n low for the calibration and term-code runs and high for the power, lane and mode runs. None of those benches was run with the trial cell.
