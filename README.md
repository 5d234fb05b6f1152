# INTREL

INTREL is a 10 GBd NRZ transmitter slice on IHP SG13G2. A 40-bit word at
250 MHz is serialised by a CMOS 40:8 stage, a half-rate npn13G2 CML 8:1 tree
and a three-tap CML driver with calibrated rppd terminations and a Serial ATA
style electrical idle, and leaves on two pads. The HBT stages run from vcc
(2.5 V) and the CMOS from vdd (1.2 V). Every block of the data path is
hand-written SPICE on the PDK's devices, one leaf cell a file in `cells/`,
with junction areas and estimated wire loads. tx_final (the clock buffer,
retiming latches and final muxes) is also drawn, by `layout/tx_final.py`
from the kit's PCells, and every bench that holds it simulates its
extraction.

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

Every transistor figure is from simulation in ngspice with junction areas.
tx_final is drawn, so every figure from a bench that holds it (the lane, the
blocks bench with its duty and pulse runs, the idle and wake benches) comes
from its extracted layout, beside the other blocks as schematics with
estimated wire loads; the comparators' figures come from schematics alone.
Model figures come from the Python model on pulse responses simulated at the
same corner. Unless a row says otherwise, the figures come from one
`signoff run signoff/intrel.toml` in `bash .ci/run` on a clean clone of
commit 3abf9dc with ../shared beside it (called "the clean-clone run"
below), whose output and every figure line of its benches are kept in
`results/ci-clean-clone.txt`. Both configurations ended SIGNOFF PASS there:
intrel with 38 of 38 rows and its three faults caught, tx_final with DRC,
LVS, extraction, 5 of 5 rows and its fault caught.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| swing, de-emphasis off (mVppd) | 906.3 | 778.2 | 797.7 | 1051.9 | at least 700 |
| output impedance per side after calibration (ohm) | 51.63 | 52.14 | 51.85 | 51.69 | 45 to 55 |
| de-emphasis at post code 15 (dB) | 7.86 | 7.84 | 7.82 | 7.87 | at least 6 |
| largest de-emphasis step (dB) | 0.796 | 0.778 | 0.785 | 0.801 | at most 1 |
| driver edge, 20 to 80 % into 100 ohm (ps) | 19.8 | 24.5 | 20.2 | 16.9 | 35 (plan) |
| pad capacitance at 5 GHz, driver active (fF) | 582.8 | 652.9 | 583.3 | 533.6 |  |
| differential return loss at 5 GHz (dB) | 8.03 | 7.36 | 7.88 | 8.59 |  |
| smallest DAC margin at full code (mV) | 165 | 52 | 84 | 261 |  |
| driver and predriver bias within 1 % after power-up (ns) | 13.6 | 17.4 | 15.9 | 11.5 |  |
| the same after dp_en (ns) | 4.9 | 8.0 | 4.8 | 3.6 |  |
| largest final mux edge into the real predrivers (ps) | 15.9 | 22.3 | 16.7 | 11.8 | 25 (plan) |
| model eye height, 127-bit PRBS7, long channel (mV) | 182.8 | 152.9 | 160.0 | 224.1 | at least 60 |
| model eye height at 1e-12 (mV) | 150.8 | 127.6 | 131.6 | 185.6 |  |
| model eye width at 1e-12 (UI) | 0.680 | 0.675 | 0.680 | 0.683 | at least 0.3 (stretch) |
| model eye height, short channel, main only (mV) | 324.4 | 268.2 | 281.0 | 389.0 |  |
| idle residual, worse of the two idle states (mV) | 0.311 | 0.237 | 0.289 | 0.402 | at most 25 |
| idle common-mode shift, settled (mV) | 0.376 | 0.039 | 1.492 | 1.261 | at most 40 |
| data path wake, dp_en to predriver outputs within 1 % (ns) | 6.38 | 8.47 | 6.37 | 5.07 | at most 20 |
| idle falling to valid data at the pads (ns) | 0.89 | 1.00 | 0.99 | 0.67 |  |
| differential at the pads before an exit (mV) | 1.07 | 0.90 | 1.21 | 1.26 | at most 25 |
| common-mode step at idle entry, peak (mV) and time over 10 mV (ns) | 43.8, 1.06 | 33.6, 1.08 | 47.6, 1.42 | 55.5, 1.01 |  |
| common-mode step at idle exit, peak (mV) and time over 10 mV (ns) | 28.2, 0.80 | 19.3, 0.75 | 29.4, 1.08 | 38.8, 0.67 |  |
| calibrated termination, SAR with cal_cmp (ohm) | 50.03 | 49.96 | 50.12 | 50.82 |  |

The driver bench takes its bias lines from the bias cell, fed from the lane's
2.5 V source through 20.4 kohm and switched by dp_en and mode_long as the
logic switches them (doc/notes/driver-bench-bias.md). The wake bench runs the
logic's own entry and exit word by word: idle rises, dp_en falls a word
later, and at exit dp_en rises 28 ns before idle falls. The common-mode step
at entry and exit lasts about a nanosecond and comes from the idle-pair base
following the data-pair bases late (doc/notes/idle-steering-overlap.md); it is
pending as finding_idle_cm_step beside the settled shift, which is the
idle_cm_shift row.

Over 20 fixed-seed mismatch samples at tt (clean-clone run), the idle
residual is at most 13.81 mV and the common-mode shift at most 0.93 mV, in
20.8 to 29.9 CPU s a run; cal_cmp's offset lies between -0.63 and +0.83 %
of the termination resistance, dcc_det's between -0.49 and +0.35 % of duty,
and the termination after a SAR calibration with cal_cmp in the loop between
49.97 and 51.15 ohm. The idle bench reads the residual in both idle states
that the logic uses, dp_en low and dp_en high on held data, and the main idle
pair is split into eight instances a side (doc/notes/driver-idle-mismatch.md).
The DAC margins and bias settling times are those of `benches/drvbias.py`,
which the blocks bench runs at every corner; at ss_hot the pre DAC keeps the
least margin, since the post switch is now 240 um (doc/notes/driver-post-switch.md).

The lane's ibias comes from a 2.5 V source through 20.4 kohm (97.5 uA at
ss_cold and 101.9 uA at ff_cold). The pulse, idle and driver decks take the
same source, so the model and the lane see the same bias at each corner. The
lane prints `ibias_ua`.

The logic found these codes on the model at each corner, and the lane runs
with exactly them (clean-clone run, lane bench):

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| term_code | 13 | 22 | 18 | 6 |  |
| dcc_code | 32 | 32 | 32 | 32 |  |
| pre_code | 1 | 2 | 1 | 2 |  |
| main_code | 34 | 33 | 34 | 33 |  |
| post_code | 15 | 15 | 15 | 15 |  |

The logic's self-checking bench has no failures and the reset test no
unknown output (`benches/logic.py`, RTL and the synthesised gate netlist in
Icarus). It wakes with power_down still set, times out a stalled wake, and
checks that d never changes while idle is high. The routed logic meets
setup and hold at the slow and fast libraries with a 5 % derate and has no
routing violation (logic/README.md, Flow). The training trace is in
`doc/plots/training_tt.png`, and the model's eye against BER at ss_hot in
`doc/plots/stat_eye_ss_hot.png` (pulses of an earlier driver at term code
22, by hand).

The transistor lane at every corner (clean-clone run, tx_final extracted):

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| PRBS7 bit errors | 0 | 0 | 0 | 0 | 0 |
| bits compared | 127 | 127 | 127 | 127 | at least 127 |
| far-end eye height (mV) | 147.1 | 135.6 | 129.5 | 188.1 | at least 60 |
| far-end eye width (UI) | 0.785 | 0.820 | 0.783 | 0.791 | at least 0.5 |
| model eye for the same bits, with the bits before them (mV) | 153.5 | 134.4 | 134.1 | 198.1 |  |
| model eye for the same bits as a periodic pattern (mV) | 182.8 | 152.9 | 160.0 | 224.1 |  |
| model against lane, stream eye (%) | 4.3 | 0.9 | 3.6 | 5.3 | at most 20 |
| model against lane, periodic eye (%) | 24.3 | 12.8 | 23.6 | 19.1 |  |
| energy, long mode (pJ/bit) | 23.93 | 20.45 | 19.31 | 28.34 | at most 34 (tt) |
| energy, short mode (pJ/bit) | 19.21 |  |  |  | at most 23 (tt) |
| smallest Vce of a conducting HBT while data ran (V) | 0.338 | 0.307 | 0.509 | 0.382 |  |
| first wclk edge after the clock starts (ns) | 2.90 | 3.91 | 4.29 | 2.75 |  |
| idle falls after power-up (ns) | 21.96 | 22.98 | 23.35 | 21.81 | at least 20 |
| data-path nodes not settled when the window opens | 0 | 2 | 4 | 0 |  |
| training CPU (s) | 148 | 107 | 119 | 122 |  |
| settling run CPU (s) | 19 | 19 | 18 | 20 |  |
| lane run CPU (s) | 496 | 497 | 592 | 583 |  |
| lane run (ns) | 41.9 | 42.9 | 43.4 | 41.8 |  |
| mode runs CPU (s) | 59 | not run | not run | not run |  |
| whole lane bench CPU (s) | 722 | 622 | 729 | 726 | 1,500 (target) |
| CPU per simulated UI (s) | 0.78 | 0.75 | 0.88 | 0.89 | 2.5 (aim) |

The energy per bit at tt was 26.59 pJ/bit in long mode and 20.77 in short
mode at the previous landing (clean-clone run at commit 34531ff,
results/signoff-clean-clone.txt), and is 23.93 and 19.21 now. The short-mode
stretch row asks for 10 pJ/bit and stays missed at 19.21. The cuts are the
div2 q buffers, the 20 latches at 1.25 GHz on 235 uA in place of 470 uA
(tree 32.52 to 26.31 mA at tt, results/tree-tt.txt) and the pre and post
predrivers at 1.30 mA in place of 3.45 mA each. Each block's power from
`benches/power.py` (`make power`): the mean current at the block's supply
pins over three whole words in long mode, times the corner's supply voltage,
the clock input's 50 ohm terminations counted with tx_final and the bench's
own sources not counted (schematic, tx_final extracted; earlier netlists in
results/power-24f1675-tt.txt, this landing's in results/power-tt.txt and
results/power-ff_cold.txt, the corner of most power):

| block (mW) | tt, earlier | tt | ff_cold |
|---|---|---|---|
| tx_final, clock input terminations included | 78.40 | 78.39 | 91.00 |
| terminations | 46.24 | 46.41 | 55.92 |
| driver | 16.36 | 16.35 | 19.83 |
| predrivers, pre, main and post | 8.93, 8.94, 8.93 | 3.37, 8.94, 3.37 | 4.08, 10.80, 4.08 |
| tree latches, 2.5 and 1.25 GHz | 46.12 | 10.65, 23.74 | 12.57, 28.15 |
| tree muxes | 14.13 | 14.13 | 16.67 |
| div2, both | 13.58 | 9.72 | 11.55 |
| cmos2cml | 9.23 | 9.23 | 11.18 |
| cml2cmos, ring5, ser40to8 | 3.79 | 3.79 | 4.44 |
| bias | 10.42 | 10.42 | 12.07 |
| cal_cmp and dcc_det | 0.75 | 0.75 | 1.00 |
| total | 265.8 | 239.3 | 283.3 |
| energy per bit (pJ/bit) | 26.58 | 23.93 | 28.33 |

### The drawn tx_final

`layout/tx_final.py` draws tx_final from the kit's PCells in six rows: the
DCC DAC, the even and odd latches, the input stage, the clock driver among
its followers, and the final muxes with each select follower under its mux
(doc/plots/tx_final-layout.png, doc/notes/tx_final-layout.md). The p and n
trunks of every pair stand side by side, their track order alternates
between channels, and every port lies on the block's edge. The block is 313
by 259 um (80,952 um2) with its three MIM capacitors inside.
`signoff run -j 2 signoff/tx_final.toml --only drc,lvs,pex` found no DRC
violation in the kit's and the maximal decks and matched 214 devices and 27
ports, and LVS fails with the planted missing via
(`tests/faults/missing_via.patch`) applied to a copy. Magic's
capacitance-only extraction writes every MOS finger as a device;
`tools/merge_fingers.py` merges parallel fingers and checks that every net's
junctions and every group's width are unchanged, and both configurations
simulate that netlist. The extraction's wiring is 2,456 fF in all, and the p
and n sides of every pair lie within 8.9 % of each other (post, 0.77 fF),
where the earlier drawing had nine pairs more than 10 % apart
(results/tx_final-net-caps.txt). Its bench holds tx_final alone, with
capacitors for the main and tap predrivers' measured input capacitance
(`benches/final.py`, extracted, by hand at commit 4c5519b with the uncommitted
changes of that time, none in a cell that this bench holds,
results/final-CORNER.txt):

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| bit errors through latches and muxes | 0 | 0 | 0 | 0 | 0 |
| bits compared | 225 | 231 | 225 | 225 |  |
| duty at the mux select, DAC low end (%) | 41.45 | 40.12 | 42.76 | 42.49 | at most 45 |
| duty at the mux select, DAC high end (%) | 57.55 | 58.95 | 56.38 | 56.47 | at least 55 |
| largest final mux edge, 20 to 80 % (ps) | 16.0 | 21.6 | 16.5 | 12.7 | 25 (plan) |
| segment skew (ps) | 0.45 | 0.34 | 0.14 | 0.48 |  |
| current from vcc (mA) | 22.43 | 21.72 | 20.31 | 23.38 |  |

The predrivers' input pairs carry a neutralizing replica of each device, base
and emitter on the input and collector on the other side's output, which
cancels the Miller charge of the pair's base-collector junction
(doc/notes/predrv-miller.md). The main predriver's input is 76.8 fF a side at
tt where it was 127.2 fF, and the pre and post predrivers run at Nx 4 and
1.30 mA into 205 ohm, 30.6 fF a side. Into the real predrivers, the blocks
bench's middle-code duty run gave the largest mux edge as 16.6, 23.1, 17.4
and 12.5 ps at tt, ss_hot, ss_cold and ff_cold with the earlier drawing
(results/blocks-predrv-CORNER.txt), against 19.7, 26.9, 21.0 and 15.0 ps
before. The tree keeps its estimated wire loads, which are low against the
extraction, and that finding is pending.

The lane powers up with the supplies, holds the clock 18 ns while the
driver's and predrivers' bias settles (every bias node within 1 % by
17.3 ns, `benches/drvbias.py`), and lets idle fall at the first word 20 ns
after dp_en, less than the 28 ns that the logic gives at an exit, so the
data path has less time to settle in the lane than in use. The thermal nodes, the pads
and the channel start from a 40 ns settling run made in the same bench run.
The window is the first 127 aligned bits, which start with the first PRBS
word. Because the logic holds d at the zero word while idle is high, the
pipeline still sends that word for about 4 ns after idle falls, and its tail
reaches into the window, so the lane's eye is smaller than that of a periodic
PRBS7 pattern. The model's eye for the comparison is taken over the same
stream, from the bit at which the far end leaves idle (`model.stream_eye`),
and the periodic figure is printed beside it. The lane prints the data-path
nodes of the settling run that are not within 1 % when its window opens.

Against a 2 ps-step reference of the same window at tt (`make
lane-reference`, results/lane-compare-tt.txt), the lane's far end is within
1.12 mV, its bits and latency are identical, and its eye is 0.92 mV and
0.0009 UI apart. A clean lane run compares 127 bits, and ngspice's devices
are noiseless in transient, so it proves no error rate. The far-end eyes at
tt and ss_cold are in `doc/plots/eye_long_tt.png` and
`doc/plots/eye_long_ss_cold.png`, drawn from the clean-clone run's lane
waveforms.

The lane bench keeps its 25 CPU-minute target at every corner in the
clean-clone run, at 622 to 729 CPU s a corner, its training, settling and
mode runs included; at the previous landing it took 1,575 to 1,892 CPU s
(results/signoff-clean-clone.txt). About half of the 42 ns that it simulates
comes before the window, because it powers up and waits for the wake lead. A
3.5 ps step limit met the reference at tt but stopped the slow corners' lanes
(doc/notes/lane-step-sensitivity.md), so the lane keeps 3 ps.

The clean-clone `bash .ci/run` at commit 3abf9dc (../shared beside it, an
empty HOME) ended with both configurations SIGNOFF PASS (exit 0) in 21.5
minutes of wall time on 8 cores (1,287 s) and used 2.26 CPU hours (8,130 s,
aim 3), as `.ci/run` prints at its end (results/ci-clean-clone.txt). The
unit tests took 40 s, intrel's specification rows 17.7 minutes and its three
planted faults 2.9 minutes, all caught: post_polarity moved the model eye to
18.0 to 28.5 mV, idle_pair the residual to 33.9 to 45.5 mV, and cal_sense
gave 25 logic bench failures. tx_final's configuration ran beside it: DRC,
LVS and extraction in under a minute, its bench at the four corners in 2.6
minutes, and LVS caught the missing via. The flow bench took 4.1 minutes on
its two cores. The lanes set the specification phase.
A second clean-clone run, of commit 8e4454a (the same circuits and benches,
with these documents, the records, the pending list and the lane's time limit
at 30 minutes), in a clone with nothing beside it (so the lock checks had
nothing to compare), also ended with both configurations SIGNOFF PASS (exit
0), the same 38 of 38 and 5 of 5 rows passed and all four faults caught, in
21.7 minutes (1,304 s) and 2.25 CPU hours (8,092 s)
(results/ci-nothing-beside.txt).
At the previous landing (commit 34531ff) the same run took 41.7 minutes and
4.79 CPU hours and ended SIGNOFF OPEN.

`signoff run --release` on both configurations, in a clean clone of commit
9808b01 with ../shared beside it, ended SIGNOFF PASS for intrel (38 of 38
rows, lock, three faults) and for tx_final (DRC, LVS, extraction, 5 of 5
rows, its fault) (results/release-intrel.txt, results/release-tx_final.txt).
The project's own findings in `signoff/pending`, whose keys name no
configuration, are not judged by signoff and stay open there.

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
make flow       # the logic through the kit's stock OpenROAD flow, slack at slow and fast, routing, LVS
make power      # each block's power and the energy per bit by group at CORNER (power-corners: tt and ff_cold)
make layout     # tx_final's GDS in build/layout (never committed)
make extract    # its extraction, with parallel MOS fingers merged, which signoff and the benches simulate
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
their own: the term codes, comparators and three duty runs, then the pulse
runs, and in the blocks bench the driver's runs, the four ladder runs and
the bias bench. The machine's cores are shared as lock files in the
temporary folder (`sim.core_slot`): each bench process keeps one core from
its import of `intrel.sim` to its exit, and a further run at the same time
takes a core that no process keeps or waits for one, so that side runs fill
idle cores and never take a core that a bench process keeps, by hand and under
signoff alike. The bench processes themselves are not held back: signoff
starts one a core for each configuration, and with tx_final's configuration
beside intrel's, 12 bench processes, each with its ngspice run, share the 8
cores while both configurations' first benches run. The flow bench keeps two
cores, its own and one for the flow's second thread. The lane's two short-mode runs at tt run beside the lane's own run,
one at a time, on spare cores, and on the bench's own core once the lane
has ended.

The package names of the specification are all served: scikit-rf for the
channel's two-ports and their cascade, NumPy for the statistical eye.

## Layout of the tree

| path | contents |
|---|---|
| `cells/` | leaf cells, one subcircuit a file |
| `layout/` | the layout script of tx_final |
| `top/` | slice top level, its drive end (`drive.spice`, which the pulse bench includes too) and the tree assembly |
| `channel/` | generated RLGC channel subcircuits (`python3 -m intrel.channel`) |
| `logic/` | SystemVerilog logic (`rtl/`), its Icarus benches (`tb/`) and synthesis script |
| `benches/` | testbenches, each runnable with `--corner` |
| `intrel/` | simulation helpers, measurement code, PRBS, channel model, statistical-eye model, slice model for the logic |
| `tests/` | unit tests, and the planted faults in `tests/faults/` |
| `tools/` | plots, run recording, crossed corners, lane comparison, finger merging and net capacitance of the extraction |
| `results/` | recorded results of the make targets |
| `signoff/` | signoff configurations (the slice, and tx_final as a drawn block), locked limits, crossed corners and the pending list |
| `doc/` | block ports, design review, datasheet, design notes, plots |
