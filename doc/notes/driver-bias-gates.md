# Driver and predriver bias gates

The gates of the driver's tail switches (`gm`, `gp`, `gq`) and the predrivers' cascode gates (`cas`) are driven from low-impedance sources with a MIM capacitor on each node. Before this change each hung on an rppd divider with no decoupling, `gm` with about 22 kohm of source resistance into the 800 um switch gate. The dividers held the switch gates at 0.66 vcc and the cascode gates at 0.6 vcc, which left the pre and post DACs and the predriver tails out of saturation at ss_hot. The 1 um pull-downs that turn `gp` and `gq` off in short mode could not pull them far enough down against the dividers at ss_hot.

The bench below with the former cells, with `dp_en` falling 80 ns after power-up (schematic):

| figure | tt | ss_hot |
|---|---|---|
| pre / main / post DAC margin (mV) | 106 / 161 / 100 | -30 / 29 / -36 |
| predriver tail margin (mV) | 140 | -17 |
| gm after power-up, after dp_en (ns) | 69.1, 10.0 | 71.9, 15.5 |
| main DAC drain after power-up, after dp_en (ns) | 73.4, 21.5 | 76.1, 31.8 |
| cas after power-up, after dp_en (ns) | 14.5, 7.9 | 16.8, 10.2 |
| pre / post tail in short mode | 13 / 28 uA | 423 / 886 uA |

## Design

### Driver switch gates

`gm` is the output of a flipped follower made of two HV pMOS devices. The sense device `xmgsense` (10 um) has its gate on `gref` and its source on `gm`. Its drain current, 60 to 100 uA, goes into a 15 kohm rppd load (`xrgy`), and the voltage on that node drives the gate of the pass device `xmgpass` (4 um) from vcc. A drop on `gm` turns the sense device down, which lowers the pass gate and lets more current into `gm`. `gm` sits about one pMOS Vgs above `gref`.

`gref` is 0.31 vcc from an rppd divider of 113 kohm (22 uA). A MIM divider of the same ratio sits across it, so `gref` follows vcc at power-up and the sense gate's coupling moves it little. A 0.34 pF MIM on `gm` adds to the switch gates.

`gp` and `gq` are taken from `gm` through 10 um HV pMOS passes (`xmgpp`, `xmgqp`). Their gate `long_off` comes from a cross-coupled level shifter to vcc, driven by `mode_long` and `long_b`. In short mode the passes are off with their gates at vcc, and the existing 1 um pull-downs (`xmgp`, `xmgq`) hold `gp` and `gq` at ground.

A pMOS pass is used because an npn13G2 follower from vcc reaches at most vcc less one Vbe, about 1.42 V at ss_cold. Forcing the three gates to fixed levels (full code, schematic) showed what the pre and post DACs need at ss:

| gate level | ss_hot pre / main / post margin | ss_cold pre / main / post margin |
|---|---|---|
| 1.5 V | -59 / 0 / -64 mV | 12 / 59 / 7 mV |
| 1.7 V | 23 / 74 / 16 mV | 63 / 99 / 58 mV |
| 1.9 V | 74 / 106 / 67 mV | not run |

The upper bound on `gm` comes from idle. With a DAC code at zero and the idle pairs lifting the tail node to 1.35 V (benches/offstate.py at ff_hot_high), the DAC drain rises to `gm` less the switch's threshold, and the LV code switches must stay within 1.32 V. A 20 um pass put `gm` at 2.02 V there and the main DAC drain at 1.34 V, because the pass gate sat so high that the sense device left saturation and `gm` floated up. A lower `gref` did not help for the same reason (1.90 V with `gref` at 0.50 V). The 4 um pass puts its gate lower, and `gm` at 1.85 V there. It leaves the DAC drain at 1.28 V and the pre and post DACs 45 to 52 mV of margin at ss_hot, where the 20 um pass gave 67 to 74 mV.

### Predriver cascode gates

`cas` is the emitter of an npn13G2 (Nx=1) with its collector and base on vcc. It is pulled down by a 2 um HV nMOS on `nbh` (about 60 uA, formerly an unused port) and carries a 1 pF MIM. `cas` is one Vbe below vcc, 1.53 V at ss_cold and 1.68 V at ss_hot. The higher level at 105 C is what the cascode needs there: with the former 0.6 vcc divider (1.42 V) the LV tails of the predrivers had -17 mV of margin at ss_hot. The follower's Vce is its own Vbe and its internal Vbc is zero.

### Supply cost

From operating points at full code (schematic), the new bias draws from vcc:

| corner | switch gate buffer | three predriver followers | gref divider (nominal) | total |
|---|---|---|---|---|
| tt | 77 uA | 185 uA | 22 uA | 284 uA |
| ss_hot | 62 uA | 156 uA | 21 uA | 239 uA |
| ss_cold | 62 uA | 174 uA | 21 uA | 257 uA |
| ff_cold | 97 uA | 235 uA | 23 uA | 355 uA |

The removed dividers drew 218 uA at tt (74 uA in the driver, 144 uA in the predrivers), so the bias itself adds 66 uA, 0.17 mW at tt. The tails now run closer to their design current, and that costs more. In `benches/driver.py` at tt the predrivers' vcc current rose from 9.60 to 10.34 mA and the driver's from 23.54 to 23.85 mA, 2.6 mW in all with the bias, and the swing rose from 854 to 870 mVppd.

## Results

`benches/drvbias.py` holds the bias cell, the three predrivers, the driver, the terminations and the pads, with static data and the rest of the slice's gates on the bias lines as unit devices. The DAC margin is the Vds of each DAC unit less its Vdsat (the drain voltage less the drop across the code switch and the unit's Vdsat), the smallest over the units that are on, at pre 7, main 50 and post 15. The predriver tail margin is the same measure for the LV tail under each cascode. The settling time is from power-up (1 ns supply ramps) or from the rise of `dp_en` (after 10 ns low) until the node stays within 1 % of its final value. Figures are from the schematic, one run of `python3 -m benches.drvbias --corner NAME` at each corner:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pre / main / post DAC margin (mV) | 165 / 203 / 160 | 52 / 93 / 45 | 84 / 113 / 79 | 261 / 294 / 257 |
| predriver tail margin (mV) | 311 | 165 | 171 | 454 |
| gm (V) | 1.856 | 1.796 | 1.865 | 1.895 |
| cas (V) | 1.724 | 1.677 | 1.527 | 1.782 |
| gm, gp, gq after power-up (ns) | 12.1 to 12.5 | 15.7 to 16.2 | 14.2 to 14.6 | 9.5 to 9.9 |
| cas after power-up (ns) | 7.8 | 9.7 | 9.2 | 6.1 |
| DAC drains after power-up (ns) | 12.8 | 17.3 | 15.7 | 8.1 |
| worst node after power-up (ns) | 13.7 (nbl_tap) | 17.3 (dq) | 15.7 (dq) | 11.6 (nbl_tap) |
| gm, gp, gq after dp_en (ns) | 3.8 | 5.5 | 4.2 | 2.6 |
| cas after dp_en (ns) | 0 | 0 | 0 | 0 |
| DAC drains after dp_en (ns) | 4.9 | 7.8 | 5.1 | 2.0 |
| worst node after dp_en (ns) | 5.0 (nbl_tap) | 7.8 (dq) | 5.2 (nbl_tap) | 3.9 (nbl_tap) |
| pre / post tail in short mode | 2.1 / 4.3 pA | 78 / 161 pA | 0.3 / 0.7 fA | 43 / 88 fA |
| largest LV drain left to an HV device, active (V) | 1.09 | 1.10 | 0.94 | 1.19 |
| cascode follower Vce (V) | 0.78 | 0.70 | 0.85 | 0.84 |
| bench CPU (s) | 26 | 44 | 26 | 24 |

A zero means that the node never left its 1 % band. The predriver cascodes hold within 1 % through the `dp_en` edge at every corner. The switch gates dip when their tails turn on and are back within 1 % in 2.6 to 5.5 ns, inside the time that `nbl_tap` itself takes.

The same bench at two crossed corners (header as in tools/crossed.py, run in-process, schematic): at ff_hot_low the smallest DAC margin is 80 mV, the predriver tails have 260 mV, the largest LV drain left to an HV device is 1.05 V and the cascode followers' Vce is at most 0.69 V. At ss_cold_high the figures are 220 mV, 351 mV, 1.15 V and 0.85 V. In short mode the pre and post tails carry at most 3 nA at both.

`benches/offstate.py` holds each cell with its switched lines off (the driver in idle and short mode with its codes at zero). The largest voltage across any two terminals of an LV device, before and after:

| corner | predrv before | predrv after | driver before | driver after |
|---|---|---|---|---|
| tt | 0.904 V | 1.091 V | 1.200 V | 1.200 V |
| ss_hot | 0.799 V | 1.003 V | 1.140 V | 1.147 V |
| ss_cold | 0.853 V | 0.936 V | 1.140 V | 1.140 V |
| ff_cold | 1.014 V | 1.192 V | 1.260 V | 1.260 V |
| ff_hot_high | 0.957 V | 1.264 V | 1.260 V | 1.277 V (xmwm0) |

In the predriver the LV tail drain rises with `cas`, which is now one Vbe under vcc.

The driver's rows hold. `benches/driver.py` at tt, before and after: swing 853.7 and 869.8 mVppd, rout 51.46 and 51.51 ohm, de-emphasis 0 to 7.61 and 0 to 7.75 dB in steps of at most 0.74 and 0.77 dB, edge 21.3 and 20.4 ps. `benches/driver_op.py` after the change:

| corner | largest Vce | largest internal Vbc | smallest Vce | tail node |
|---|---|---|---|---|
| tt | 1.139 V | 0.284 V | 0.329 V | 0.636 to 0.735 V |
| ss_hot | 1.085 V | 0.272 V | 0.210 V | 0.616 to 0.746 V |
| ss_cold | 1.198 V | 0.293 V | 0.295 V | 0.404 to 0.492 V |
| ff_cold | 1.197 V | 0.281 V | 0.389 V | 0.671 to 0.745 V |

Before the change the same bench gave 1.139 V, 0.284 V, 0.330 V and 0.638 to 0.735 V at tt, and a smallest Vce of 0.211 V in the same pre pair device at ss_hot.

## Failures on the way

- An npn13G2 follower for `gm`, as first planned, cannot reach the level the pre and post DACs need at ss (see the gate-level table), so the switch gates went to a pMOS pass.
- With a 100 uA unit of `nbh_clk` as the load of the sense device, the loop rang with a period of 7 to 10 ns after power-up, and `gm` took 18 to 29 ns to come within 1 % at tt in the variants tried. The sink only came up with `nbh_clk` about 5 ns after the supply, so `gm` first overshot to as much as 2.30 V. A series RC from the load node to ground did not help, since its capacitor had to charge to 1.5 V from the loop's own current. The 15 kohm load has a far lower resistance than the sink, which lowers the loop gain, and it works from the first nanosecond.
- Without the MIM divider, the sense gate kicked `gref` from 0.78 to 0.95 V at power-up, and it took about 10 ns to recover through the 24 kohm of the divider.
- A 2 um sense device put `gm` at 2.47 V at tt, where the pass device ran out of drain voltage and the loop stopped regulating.
- The 20 um pass failed the off-state limit at ff_hot_high (1.343 V, above). Narrowing it to 4 um slowed the power-up of `gm` at ss_hot from 11 to 24 ns with a 1.35 pF MIM on `gm`, since the pass current then limits the charge of the node. With 0.34 pF it takes 15.7 ns. Without the MIM it took 14.8 ns, and the dip at `dp_en` took 5.1 ns to recover against 4.9 ns.

## Runs

Every figure above is from the schematic. The runs behind them:

- `python3 -m benches.drvbias --corner NAME` at tt, ss_hot, ss_cold and ff_cold. The blocks bench runs the same `main` and prints its figures with the prefix `drvbias_`.
- `python3 benches/driver.py --corner tt` and `python3 benches/driver_op.py --corner tt` before and after the change, with the driver bench's runs made one at a time in a run folder of their own.
- `python3 benches/driver_op.py --corner NAME` at the four locked corners after the change, and at ss_hot with the former cells.
- `python3 benches/offstate.py --corner NAME --cells predrv driver` at the four locked corners and ff_hot_high, before and after the change.
- The crossed corners, the gate-level table and the variants from short scripts around the bench's deck, outside the project.
