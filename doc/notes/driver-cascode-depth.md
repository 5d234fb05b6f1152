# Driver cascode base depth over every corner

The output cascodes' base sits a depth d under vcc. With one pad at vcc and the other at
vcc - 0.6 V, `benches/driver_op.py` reads Vce = d + Vbe on the conducting cascode whose pad is at
vcc and internal Vbc = 0.6 - d + Ic Rc on the one whose pad is low, where Vbe and Ic Rc are those of
one of ten Nx=10 devices at the full 16 mA (driver-cascode-window.md). The plan's 1.2 V and 0.3 V
bounds then give a window for d at each corner.

## Window

Vbe and Ic Rc below are worked back from d and the bench's largest Vce and internal Vbc in the runs of
the line-unit base (results/drvfind-cas4-op-NAME.txt), schematic:

| corner | Vbe (V) | Ic Rc (mV) | d from (mV) | d to (mV) |
|---|---|---|---|---|
| tt | 0.807 | 18.6 | 318.6 | 393 |
| ss_hot | 0.739 | 18.0 | 318.0 | 461 |
| ss_cold | 0.871 | 17.7 | 317.7 | 329.2 |
| ff_cold | 0.864 | 18.6 | 318.6 | 336.1 |
| ss_cold_high | 0.875 | 19.7 | 319.7 | 325.5 |
| ff_hot_low | 0.724 | 17.2 | 317.2 | 476 |

The lower end is 0.3 V + Ic Rc and hardly moves. The upper end is 1.2 V - Vbe and closes at -40 C.
Every corner is met only by a depth of 319.7 to 325.5 mV, the same at every corner to within
±2.9 mV, over both supplies' tolerance, the rppd and MOS corners and -40 to 105 C.

## Sources tried

Each was run on a copy of the driver through `benches/driver_op.py` at every locked and crossed
corner (results/drvfind-NAME-op-CORNER.txt, NAME as in the first column):

| base | d over the corners (mV) | misses |
|---|---|---|
| divider from vcc with one nbh_clk unit, as committed | 317 (ss_cold) to 352 (ss_cold_high) | Vbc 0.301 V ss_cold, Vce 1.209 V ff_cold, Vce 1.226 V ss_cold_high |
| cas4: four nbl_drv units into 667 ohm of rppd under an HV device on gm, no divider | 298 (ff_hot_low) to 335 (ss_hot) | Vbc 0.314 V ss_cold, 0.319 V ff_hot_low, Vce 1.206 V ss_cold_high |
| vbefrac: 0.35 of a diode Vbe under vcc, low-resistance divider | 274 (ff_hot_low) to 323 (ss_cold_high) | Vbc 0.300 V ss_cold, 0.343 V ff_hot_low, 0.329 V ss_hot, 0.317 V tt |
| cas20: twenty Nx=10 cascodes a side with the cas4 base, 3.5 % more rppd | 308 (ff_hot_low) to 342 (ss_cold_high) | Vbc 0.3007 V ff_hot_low, 0.324 V ss_passive_bcs; pad capacitance 866.3 fF at tt |

The line units carry the bias cell's spread of line current, which rises with vdd through the pMOS
mirrors' output conductance, so d moves 28 mV between ss_cold and ss_cold_high. The Vbe fraction
holds the three cold corners within 6.5 mV of each other, close enough to meet ss_cold_high and to
miss ss_cold and ff_cold by 0.3 and 1.9 mV of Vbc, but it falls with the Vbe by 0.3 mV/K, so every
corner from 27 C up breaks the Vbc bound by 9 to 43 mV. A source whose spread fits ±2.9 mV would need a reference that the
slice does not have, and the cascodes' own mismatch would still come on top.

Doubling the cascodes lowers Vbe by Vt ln 2 and halves Ic Rc, which widens the cold window by about
25 mV, but it doubles their share of the pad capacitance (driver-pad-capacitance.md).
