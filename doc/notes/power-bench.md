# power: supply power by block

`benches/power.py` measures the supply current of every block of the slice in long mode, with the 5 GHz clock and PRBS7 words running. It splits the energy per bit between clocking, serialisation, predrivers, driver and the rest.

## Convention

A block's power is the mean current into its supply pins times the supply voltage of the corner (vcc 2.5, 2.375 and 2.625 V and vdd 1.2, 1.14 and 1.26 V at tt, the ss corners and ff_cold), summed over its vcc and vdd pins. The energy per bit is the total power over 10 Gb/s. This is the lane's convention, since the lane's `energy_long_pj` is vcc times the mean of i(vvcc) plus vdd times the mean of i(vvdd). The bench prints that figure for its own window as `energy_rails_pj`, and it must equal the sum of the blocks.

The clock input's 50 ohm terminations sit inside tx_final on its vcc pin, so they count with tx_final. `block_tx_final_terminations_mw` gives their share of tx_final's figure (the current out of the clock pins times vcc) and is not added again. Their current ends in the bench's clock source, which takes back about 17 mW of their 20 mW at tt (`bench_clock_mw`). The replica leg's current into the off-chip reference resistor counts with the terminations in the same way. The bench's own sources and their resistors are not counted. The `bench_*_mw` figures give, for information, the power that each group of bench sources delivers into the slice's pins.

## Deck

The deck is the lane's slice deck from `intrel/slicedeck.py` with the slice's own netlists (`top/tx_slice.spice`, `top/drive.spice`, `top/tree.spice`). The bench rewrites their text instance by instance. The vcc and vdd pins of every leaf cell instance move to a net of their own behind a 0 V source, 73 sources on the netlists below. An element of the slice or the tree that reaches a supply net any other way stops the bench, and the mean current of each rail must equal the sum of its meters within 0.01 % or 1 uA.

| block | instances |
|---|---|
| ser40to8, ring5, cml2cmos | one each |
| div2 | two |
| cmos2cml | eight, on vcc and vdd |
| cml_latch, cml_mux2 (and cml_latch_slow, clock_follower where the tree has them) | every instance of the tree, summed by cell |
| tx_final | one, extracted, its input terminations included |
| predrv_pre, predrv_main, predrv_post | one each |
| driver | one |
| term, pad | two each |
| bias, cal_cmp, dcc_det | one each |

## Run

The lane's settling run (40 ns from power-up with the clock held, gear) gives the thermal nodes their settled values. The power run then starts from power-up as the lane does: the clock is held for 18 ns, dp_en rises with the supplies, idle falls at the first word that the logic's wake lead allows, and the word source sends PRBS7 words. The window opens at the first wclk rise 2.5 ns after idle falls and holds three whole words (12 ns, 120 bits). The switching current of the CMOS blocks is therefore measured in the transient, and no operating point is used.

The run integrates with gear at a 5 ps step limit and keeps every solution point, so that the means integrate the currents that the solver found. The channel and far end are left out, as in the settling run. The channel is AC-coupled, so it carries no mean current, and the pads keep their terminations, ESD and 200 fF. The codes are those that the logic found on the model in the clean-clone run (term 13, 22 and 6 at tt, ss_hot and ff_cold, dcc 32, pre 2, main 33, post 15), because the training alone costs about as much as this bench.

The bench fails when the mean vcc current moves by more than 1 % from the window's first word to its last. It moved by 0.01 % or less. The vdd current follows the data words and moved by 0.2 %. The bench also lists the data-path nodes of the settling run that are not within 1 % when the window opens, as the lane does. Only cml2cmos's first stage was listed, by 5 mV at tt and by 22 mV at ss_hot.

## Figures

These runs (netlist sha256 f9f65ecb18ac, as the bench prints it) used `cells/` and `top/` of commit 24f1675, taken out with `git archive 24f1675 cells top` into `build/run-power/netlists-24f1675` and read with `--netlists`, and the extraction of tx_final that stood in `build/extracted` when they ran (results/power-24f1675-tt.txt, results/power-24f1675-ss_hot.txt, results/power-24f1675-ff_cold.txt). Every figure is from simulation, tx_final from its extracted layout and the other blocks from schematics with estimated wire loads. ss_cold was not run.

| block (mW) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ser40to8 | 0.56 | 0.51 | 0.61 |
| ring5 | 0.29 | 0.26 | 0.32 |
| cml2cmos | 2.94 | 2.53 | 3.51 |
| div2 | 13.58 | 11.64 | 16.22 |
| cmos2cml | 9.23 | 7.38 | 11.18 |
| cml_latch | 46.12 | 39.72 | 54.48 |
| cml_mux2 | 14.13 | 12.16 | 16.67 |
| tree (div2, cmos2cml, latches, muxes) | 83.06 | 70.90 | 98.54 |
| tx_final | 78.40 | 68.41 | 91.01 |
| of which the clock input terminations | 20.03 | 18.20 | 21.96 |
| predrv_pre | 8.93 | 7.47 | 10.80 |
| predrv_main | 8.94 | 7.49 | 10.80 |
| predrv_post | 8.93 | 7.47 | 10.80 |
| driver | 16.36 | 13.84 | 19.83 |
| term | 46.24 | 38.35 | 55.75 |
| pad | 0.00 | 0.00 | 0.00 |
| bias | 10.42 | 9.12 | 12.07 |
| cal_cmp | 0.47 | 0.38 | 0.62 |
| dcc_det | 0.28 | 0.22 | 0.37 |
| vcc (mA) | 103.39 | 92.83 | 116.80 |
| vdd (mA) | 6.13 | 5.70 | 6.69 |
| total (mW) | 265.82 | 226.96 | 315.03 |

| energy (pJ/bit) | tt | ss_hot | ff_cold |
|---|---|---|---|
| clocking (div2, cml2cmos, ring5, tx_final) | 9.52 | 8.28 | 11.11 |
| serialisation (ser40to8, cmos2cml, tree latches and muxes) | 7.01 | 5.98 | 8.29 |
| predrivers | 2.68 | 2.24 | 3.24 |
| driver and terminations | 6.26 | 5.22 | 7.56 |
| rest (bias, comparators) | 1.12 | 0.97 | 1.31 |
| total | 26.58 | 22.70 | 31.50 |
| the lane in the clean-clone run | 26.59 | 22.70 | 31.51 |

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| settling run CPU (s) | 18.1 | 17.1 | 21.7 |
| power run CPU (s) | 324.9 | 277.6 | 507.9 |
| power run (ns) | 37.9 | 38.1 | 37.8 |

ff_cold draws the most power of the corners run, with both supplies 5 % high.

tx_final is one extracted block with one vcc pin, so its clock buffer, retiming latches and final muxes are not measured apart. The whole of tx_final, its input terminations included, is counted under clocking. The tree's latches and muxes carry their own clock and select followers in these netlists, so those followers count under serialisation. A cell of shared followers (`clock_follower`) would count under clocking, and a variant of a cell (`cml_latch_slow`) under its cell's group.

## Against the lane

On these netlists the bench gives 26.58, 22.70 and 31.50 pJ/bit at tt, ss_hot and ff_cold, against the lane's 26.59, 22.70 and 31.51 in the clean-clone run at commit 34531ff, whose device lines these are. The two differ in the channel, which this bench leaves off, the length of the window, the integration (gear at 5 ps against the trapezoidal rule at 3 ps) and the extraction of tx_final, which has been made again since. Together these moved the energy by at most 0.03 % (0.01 pJ/bit) at the three corners.

The netlist review behind the budget of the INTREL architecture (Budgets) put the long-mode current at 25.9 pJ/bit. The bench finds the same split but somewhat more current in four places at tt:

| block (mA of vcc) | review | bench |
|---|---|---|
| tree | 32.5 | 33.22 |
| tx_final without its input terminations | 22.4 | 23.35 |
| clock input terminations | 8.0 | 8.01 |
| driver and terminations | 23.9 | 25.04 |
| predrivers | 10.3 | 10.72 |
| bias | 1.86 | 1.86 |
| cml2cmos and comparators | 1.6 with the replica | 1.18, the replica counted with the terminations |

On vdd the bench finds 4.80 mA in bias and 1.32 mA in ser40to8, ring5 and cml2cmos, as the review did (4.8 and 1.3 mA).

## The work tree during the cuts

Runs of the work tree on commit 24f1675 with the first power cuts in progress (tap predrivers at 12 units, div2 without its unused output buffers, 20 latches at 1.25 GHz as cml_latch_slow) gave 20.44 pJ/bit at ss_hot (results/power-ss_hot.txt, netlist sha256 89a8a18781bd) and 28.31 at ff_cold (results/power-ff_cold.txt, sha256 0b39fafda4e8). At tt the same netlists gave 23.92 pJ/bit in 285 CPU s, but that record was overwritten by a later run of the work tree that failed (power-idle-start.md). These runs held idle low from power-up, and their cells were still changing, so they are no datasheet figures.
