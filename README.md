# INTREL

INTREL is a 10 GBd NRZ transmitter slice on IHP SG13G2. A 40-bit word at
250 MHz is serialised by a CMOS 40:8 stage, a half-rate npn13G2 CML 8:1 tree
and a three-tap CML driver with calibrated rppd terminations and a Serial ATA
style electrical idle, and leaves on two pads. The HBT stages run from vcc
(2.5 V) and the CMOS from vdd (1.2 V). Every block of the data path is
hand-written SPICE on the PDK's devices, one leaf cell a file in `cells/`,
with junction areas and estimated wire loads.

```
 d[39:0] 250 MHz --> ser40to8 <-- ph[4:0] -- ring5 <-- cml2cmos <---------------------+
                        | 8 x 1.25 Gb/s CMOS                                          |
                     cmos2cml, rank 1 flip-flops, 8:4 (ck1g25) <-- div2 <-- div2 <----+-- ck5o
                     4:2 (ck2g5)                                                      |
                        | e, o at 5 Gb/s                                              |
 clk5 (50 ohm) --> tx_final: clock buffer with DCC, retiming latches, final muxes ----+
                        | pre, main, post at 10 Gb/s
                     predrv x3 --> driver (taps, cascodes, idle pairs, tail DACs) --> term, pad --> txp, txn
 ibias (50 ohm) --> bias (gate lines to every tail, switched by dp_en and mode_long)
```

## Results

Every transistor figure is from schematic simulation in ngspice with junction
areas and estimated wire loads. No block is drawn yet, so no figure comes from
an extracted layout. Model figures come from the Python model on pulse
responses simulated at the same corner. Unless a row says otherwise, the
figures come from one `signoff run signoff/intrel.toml` in `bash .ci/run` on
a clean clone of commit 0b21362 (called "the clean-clone run" below).

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| swing, de-emphasis off (mVppd) | 853.7 | 762.4 | 818.0 | 934.8 | at least 700 | schematic, blocks |
| output impedance per side after calibration (ohm) | 51.46 | 52.06 | 51.96 | 51.52 | 45 to 55 | schematic, blocks |
| de-emphasis range (dB) | 0 to 7.61 | 0 to 7.26 | 0 to 7.51 | 0 to 7.72 | 0 to at least 6 | schematic, blocks |
| largest de-emphasis step (dB) | 0.740 | 0.630 | 0.713 | 0.768 | at most 1 | schematic, blocks |
| driver edge, 20 to 80 % into 100 ohm (ps) | 21.3 | 25.7 | 21.1 | 18.4 | 35 (plan) | schematic, blocks |
| model eye height, 127-bit PRBS7, long channel (mV) | 176.9 | 145.2 | 157.5 | 219.3 | at least 60 | model on schematic pulses, blocks |
| model eye height and width at 1e-12 (mV, UI) | 140.8, 0.680 | 118.4, 0.670 | 131.2, 0.678 | 182.0, 0.678 | width at least 0.3 (stretch) | model, RJ 0.5 ps rms and DJ 6 ps pp assumed |
| model eye height, short channel, main only (mV) | 320.5 | 256.9 | 277.0 | 387.8 | | model, blocks |
| idle residual (mV) | 0.41 | 0.51 | 0.46 | 0.46 | at most 25 | schematic, idle |
| idle common-mode shift (mV) | 0.06 | 0.93 | 0.81 | 1.32 | at most 40 | schematic, idle |
| pad common-mode excursion after idle entry (mV) | 39.7 | 31.3 | 48.5 | 50.4 | | schematic, idle |
| wake, dp_en to valid data at the pads (ns) | 4.78 | 5.20 | 4.99 | 4.67 | 20 (plan) | schematic, idle |
| calibrated termination, SAR with cal_cmp (ohm) | 50.03 | 49.96 | 50.12 | 50.82 | | schematic, comparators |
| long and short channel loss at 5 GHz (dB) | 14.27, 4.26 | | | | 14 to 14.5, 4 to 4.5 | channel model, channel |

Over 20 fixed-seed mismatch samples at tt (clean-clone run), cal_cmp's
offset lies between -0.63 and +0.83 % of the termination resistance,
dcc_det's between -0.49 and +0.35 % of duty, and the termination after a SAR
calibration with cal_cmp in the loop between 49.97 and 51.15 ohm. The idle
bench's 20 samples all ran in the clean-clone run, with at most 23.31 mV of
residual (sample 4, against 25 mV) and 1.12 mV of common-mode shift
(sample 9), with the lane's ibias source; with the ideal 100 uA they gave
23.27 and 1.08 mV in the clean-clone run at commit 8e4a235. Samples 11 and
19 had failed their operating point before the idle deck's clock was started
at its mean (doc/notes/idle-mismatch-op.md).

The lane's ibias comes from a 2.5 V source through 20.4 kohm (97.5 uA at
ss_cold and about 103 uA hot), and since commit 2832485 the pulse and idle
decks behind the model and the idle rows take the same source, so the model
and the lane see the same bias at each corner. The lane prints `ibias_ua`.

The logic found these codes on the model at each corner, and the lane runs
with exactly them (clean-clone run, blocks bench):

| code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| term_code | 13 | 22 | 18 | 6 |
| dcc_code | 32 | 32 | 32 | 32 |
| pre_code, main_code, post_code | 1, 34, 15 | 4, 31, 15 | 2, 33, 15 | 2, 33, 15 |

The logic's self-checking bench has no failures and the reset test no
unknown output (`benches/logic.py`, RTL and the synthesised gate netlist in
Icarus). The training trace is in `doc/plots/training_tt.png`, and the model's
eye against BER at ss_hot, the corner with the smallest model eye, in
`doc/plots/stat_eye_ss_hot.png` (`benches/pulse.py --corner ss_hot` at the
term code nearest 50 ohm, 22).

The transistor lane at every corner comes from the clean-clone run
(schematic), with the codes above. Its bits, eyes, energy and Vce are the
same to the last digit as those of `make lane CORNER=...` run by hand for the
four corners at commit ec1118a (records in `results/lane-*.txt`); the model's
eye moved with the pulse decks' ibias source, and the CPU times with the
cheaper runs:

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| PRBS7 bit errors, bits compared | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 | 0 |
| far-end eye height (mV) | 169.6 | 120.2 | 149.4 | 211.8 | at least 60 |
| far-end eye width (UI) | 0.886 | 0.849 | 0.875 | 0.880 | at least 0.5 |
| model eye for the same bits (mV) | 176.9 | 145.2 | 157.5 | 219.3 | |
| model against lane (%) | 4.3 | 20.8 | 5.4 | 3.6 | at most 20 |
| energy, long mode (pJ/bit) | 25.9 | 22.0 | 20.9 | 30.8 | 34 at tt |
| energy, short mode (pJ/bit) | 20.5 | | | | 23 at tt |
| smallest HBT Vce while data ran (V) | 0.342 | 0.321 | 0.512 | 0.397 | |
| first wclk edge after the clock starts (ns) | 2.89 | 3.12 | 3.94 | 2.74 | |
| whole lane bench (CPU s) | 2,483 | 2,224 | 2,623 | 2,686 | 1,200 (target) |

The model and the lane are 20.8 % apart at ss_hot against the 20 % of
model_agreement, which stays in `signoff/pending` with its three attempts
(doc/notes/model-lane-agreement.md): about a third of the gap is in tx_final
and the driver around ideal e and o sources, and two thirds between that deck
and the whole slice. Short mode is the long-mode figure less the saving that
the final-mux and driver deck shows between modes (54.3 mW at tt); those two
runs are made only at tt, where the energy rows read it. A clean lane run
compares 127 bits, and ngspice's devices are noiseless in transient, so it
proves no error rate. The far-end eye at tt is in `doc/plots/eye_long_tt.png`.

The clean-clone `bash .ci/run` at commit 0b21362 (../shared beside it, an
empty HOME) ended SIGNOFF OPEN in 67.4 minutes of wall time on 8 cores (the
specification rows 48.7 minutes, the three planted faults 16.0): every
failure in it is a row of `signoff/pending`, the three faults were caught, and
all 20 mismatch samples of the idle rows ran and held. That is past the
45-minute bound, which `signoff/pending` lists. In that run the benches
started their block runs side by side under signoff too. At commit bd15137
they do so only by hand, and the clean-clone run there also ended SIGNOFF
OPEN with the same failures and the three faults caught, in 71.6 minutes
(specification rows 48.5, faults 20.4): the lanes gained nothing and the
faults' blocks benches took longer (doc/notes/lane-cost.md). No run in a
clone with nothing beside it is recorded here.

## Use

`signoff` is a tool that the project needs. It is installed on the machine
and judges every row of the specification, and only a last line of
SIGNOFF PASS is signed off. Rows not yet met are listed in
`signoff/pending` with their reasons, and `make test` prints that list.

On a fresh machine with the PDK under `$PDK_ROOT`, ngspice, Icarus Verilog,
Yosys and `signoff` on the PATH:

```
make setup      # Python packages, and this project as an editable package
make blocks     # block benches, model taps and the logic's codes at tt (CORNER=ss_hot for another)
make lane       # the same, then the transistor lane with those codes
make logic      # logic synthesis, self-checking bench, reset test and the planted calibration bug
make test       # unit tests, signoff run on every configuration, pending list
```

`bash .ci/run` installs what it uses (Icarus from the distribution where it
is missing, Python packages with pip) and calls `make test`. Longer runs are
make targets that record every run under `results/`, each file naming the
commit and command that made it, and that fail when any run fails:
`make corners` (the lane at every corner), `make reviews` (the
design-review benches of `doc/design_review.rst`), `make lane-reference`
(the lane against a 2 ps-step reference of the same window) and
`make crossed` (each block's short bench at the crossed corners of
`signoff/crossed.corners.toml`, doc/notes/crossed-corners.md).

Every ngspice run uses one thread, and `.ci/run` and the Makefile set
`OMP_NUM_THREADS=1` for Python too. The blocks and lane benches start the
block runs that need nothing from each other side by side, in folders of
their own: up to five at a time (term codes, comparators and the three duty
runs), then the pulse runs, and in the blocks bench the driver's six runs.
By hand a bench therefore briefly takes up to six cores, and its CPU time
is the same as when the runs follow one another. Under signoff, which
already runs one bench a core, the runs follow one another. The lane's two
short-mode runs at tt always run beside the lane's own run, one at a time.

The package names of the specification are all served: scikit-rf for the
channel fit, NumPy for the statistical eye.

## Layout of the tree

| path | contents |
|---|---|
| `cells/` | leaf cells, one subcircuit a file |
| `top/` | slice top level, its drive end (`drive.spice`, which the pulse bench includes too) and the tree assembly |
| `channel/` | generated RLGC channel subcircuits (`python3 -m intrel.channel`) |
| `logic/` | SystemVerilog logic (`rtl/`), its Icarus benches (`tb/`) and synthesis script |
| `benches/` | testbenches, each runnable with `--corner` |
| `intrel/` | simulation helpers, measurement code, PRBS, channel model, statistical-eye model, slice model for the logic |
| `tests/` | unit tests, and the planted faults in `tests/faults/` |
| `tools/` | plots, run recording, crossed corners, lane comparison |
| `results/` | recorded results of the make targets |
| `signoff/` | signoff configuration, locked limits, crossed corners and the pending list |
| `doc/` | block ports, design review, datasheet, design notes, plots |
