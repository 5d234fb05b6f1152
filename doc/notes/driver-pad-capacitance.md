# Pad capacitance of the driver

`benches/driver.py` prints the pad capacitance and the differential return loss at 5 GHz. An .ac run at 5 GHz drives a unit current into each pad in turn, with the driver biased and active on static data (main 50, pre and post 0), both terminations at the calibrated code, both pads and no bench load. The 2 x 2 impedance matrix of the pads gives the rest (`pad_port`):

| figure | definition |
|---|---|
| `pad_cap_ff` | imaginary part of y11 - y12 (and of y22 - y21) over 2 pi f, the larger side of both data states |
| `return_loss_db` | -20 log10 of the magnitude of (Zdd - 100) / (Zdd + 100), with Zdd = z11 + z22 - z12 - z21, the smaller of both data states |

Each side's admittance is taken with the other pad in antiphase, so that a capacitor between the pads counts twice, as a differential signal sees it. `tests/test_driver.py` checks both against hand-worked RC cases. 50 ohm and 550 fF a side give 550 fF and 8.034 dB, and 500 fF a side with 50 fF across give 600 fF.

## Figures

Schematic, the driver with the bias cell and the 240 um post switch, one `python3 benches/driver.py --corner NAME` at each corner:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pad capacitance (fF) | 582.8 | 652.9 | 583.3 | 528.1 |
| differential return loss (dB) | 8.03 | 7.36 | 7.88 | 8.71 |

The output cascodes are ten Nx=10 devices a side, at about 0.16 mA an emitter at the full 16 mA. By the kit's model parameters each carries about 8 fF from collector to base, 6 fF of reverse-biased collector-substrate junction and 8 fF of substrate network behind 1.3 kohm, about 210 fF a side in all.

## Cascodes left at ten Nx=10 a side

Fewer emitters would cut that capacitance, but they raise Vbe + Ic Rc at the full tail, and the sum of the cascode's Vce (pad at vcc) and internal Vbc (pad at vcc - 0.6 V) is 0.6 V + Vbe + Ic Rc whatever its base bias (driver-cascode-window.md). At ss_cold that sum already stands at 1.489 V against the 1.5 V that the two bounds allow together. With five Nx=10 devices a side (0.32 mA an emitter), the same bench at tt gave 438.2 fF, 10.05 dB and an edge of 15.9 ps against 19.8 ps, but `benches/driver_op.py` gave a largest Vce of 1.208 V and internal Vbc of 0.318 V at ss_cold, and 1.227 V and 0.292 V at ff_cold. The sum does not depend on the base bias, so a better cascode base would not help here. Each halving of the emitter count costs about Vt ln 2 (14 mV at -40 C) of Vbe and doubles Ic Rc (about 17 mV at ten devices a side), so the cascodes stay at ten Nx=10 devices a side.

The figures table is recorded in results/driver-bench-NAME.txt. The five-device trial was run by hand through the same benches on a copy of the cell.

## Trials

Three changes aimed at the pad capacitance were run on copies of the cells, schematic, the pad
figures from the bench's own `pad_figures` at tt and the cascode bounds from `benches/driver_op.py`
(results/attempts/driver_pad_cap-1.txt to -3.txt, each naming its recorded runs):

| change | pad capacitance at tt (fF) | return loss at tt (dB) | cascode bounds |
|---|---|---|---|
| as committed | 582.8 | 8.03 | Vce 1.209 V ff_cold, Vbc 0.301 V ss_cold |
| five Nx=10 cascodes a side | 438.2 | 10.05 | Vce 1.208 V and Vbc 0.318 V ss_cold, Vce 1.227 V ff_cold |
| eight Nx=10 cascodes a side | 525.4 | 8.75 | Vbc 0.305 V ss_cold, Vce 1.214 V ff_cold, 1.232 V ss_cold_high |
| termination legs and switches at 0.8 of their length and width | 568.7 | 8.22 | unchanged, but the 45 ohm code at ss_cold rises from 25 to 29 of 31 |

The termination holds a small share of the pad's capacitance, so the cascodes' 210 fF a side and the
pad's own 200 fF set it. Each cut in the cascodes raises Vbe + Ic Rc at -40 C, where the sum of the
two cascode bounds has about 10 mV left, and no base bias can give that back
(driver-cascode-depth.md).
