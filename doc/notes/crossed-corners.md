# Crossed corners

The four locked corners move the supplies, the temperature and every model section together. The crossed corners in signoff/crossed.corners.toml take the combinations that the specification's ranges also allow (both supplies 5 % either way, -40 to 105 C) and that the locked corners leave out. They are run outside CI by tools/crossed.py, one short bench of each block at each corner.

| corner | MOS | rppd, MIM | HBT | temp | vdd | vcc |
|---|---|---|---|---|---|---|
| ss_cold_high | ss | wcs | wcs | -40 C | 1.26 V | 2.625 V |
| ff_hot_low | ff | bcs | bcs | 105 C | 1.14 V | 2.375 V |
| ff_passive_wcs | ff | wcs | bcs | 27 C | 1.2 V | 2.5 V |
| ss_passive_bcs | ss | bcs | wcs | 27 C | 1.2 V | 2.5 V |

## Running

`make crossed` runs every bench below at every crossed corner, three benches at once. `python3 tools/crossed.py --corner NAME BENCH ...` runs a subset. The script writes the corner header in the form of the locked headers and sets the SIGNOFF_* variables that a command bench reads under signoff, so each bench runs unchanged in its own folder under build/crossed/. benches/offstate.py builds its header from the locked corners, so the script calls it in-process with the crossed header instead.

Every run leaves results/crossed/BENCH-CORNER.txt with the commit, the command, the corner, the exit status, the CPU time of the bench and its ngspice runs, and the bench's whole output. A run that exits non-zero, prints no figure or prints an error line counts as failed, and the script then exits non-zero. The figures are not judged by the script.

## Results

Every figure is from the schematic. CPU seconds are for one bench run, summed over its ngspice runs, each on one thread. The driver bench makes its runs side by side (three at most here), so its 102 to 138 CPU s took 42 to 58 s of wall time.

| bench | ss_cold_high | ff_hot_low | ff_passive_wcs | ss_passive_bcs | CPU s a run |
|---|---|---|---|---|---|
| bias | pass | pass | pass | pass | 2 to 3 |
| clockpath | pass | pass | pass | pass | 237 to 258 |
| tree | max_vbc_v 0.321 V | pass | max_vbc_v 0.324 V | pass | 472 to 842 |
| ser40to8 | pass | pass | pass | pass | 68 to 84 |
| tx_final | max_internal_vbc_v 0.314 V | pass | max_internal_vbc_v 0.328 V | pass (duty runs' operating point with 1 Gohm shunts) | 230 to 276 |
| driver_op | vce_max_v 1.228 V | vbc_int_max_v 0.305 V, tail_max_v 0.783 V | tail_max_v 0.752 V | pass | 23 to 47 |
| driver | pass | pass | pass | pass | 102 to 138 |
| comparators | pass | pass | pass | pass | 30 to 39 |
| offstate | pass | pass | pass | pass | 6 to 12 |
| idle | pass | pass | pass | pass | 45 to 74 |

A pass means that every figure the bench prints meets the specification's row or the plan's budget that applies to it. The misses are described in crossed-tree.md, crossed-tx_final.md and crossed-driver.md. The figures that come closest without missing are the bias cell's LV stress (bias_lv_max_v 1.308 V at ss_cold_high against 1.32 V), the driver's swing (838 mVppd at ff_hot_low against 700), its output impedance (51.9 ohm at ss_cold_high against 55), and the largest LV device voltage of tx_final and of every switched-off cell (1.26 V at ss_cold_high against 1.32 V). The idle bench gives at most 0.31 mV of residual against 25 mV and 2.8 mV of common-mode shift against 40 mV, each with its first operating point. ring5 recovers within 4 cycles at every crossed corner, with 233 to 395 ps from the clock edge to a phase. The comparators calibrate to 49.9 to 50.4 ohm with offsets under 0.04 %, and the calibration comparator's settling of 210 ns at ss_cold_high stays inside the logic's 512 ns wait.

ser40to8 and comparators were run before the clock and driver work was merged, which changes none of their files. bias, clockpath and tree were run after the clock work was merged. tx_final, driver_op, offstate and idle were run at commit 13fd50b with uncommitted changes to the driver's output sense sources and the core-slot scheduler, and driver at commit c731a94, which holds those changes. All five postdate the driver's tail-switch gate buffers, the predriver's cascode gate follower and the flat tx_final with its bleeders. The commit line of each file names its state.

## Configuration

The misses are not rows of a configuration in CI. Each stands in signoff/pending under a key of the project's own with its figure (crossed_driver_ss_cold_high, crossed_driver_ff_hot_low, crossed_driver_ff_passive_wcs, crossed_final_ff_passive_wcs, crossed_final_ss_cold_high, crossed_tree_ss_cold_high and crossed_tree_ff_passive_wcs), and `make crossed` repeats the runs. signoff/crossed.corners.toml holds only the corners, so the Makefile's signoff target leaves it out.

The whole set of 40 runs in the table took about 5,700 CPU s. A bench that makes its runs side by side takes free cores besides its own, so three benches at once can use more than three cores.
