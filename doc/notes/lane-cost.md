# lane: run cost and accuracy

The lane bench makes a 40 ns settling run from power-up with the clock held,
and then the lane itself from power-up, with the settling run's thermal nodes,
pads and channel state (doc/notes/lane-operating-point.md). The lane runs
with KLU, the trapezoidal method, reltol 1e-3, trtol 7 (set through xtrtol,
since the XSPICE word source would otherwise pull it down to 1), a 3 ps
step limit and a 4 ps output step. The clock source is a
B source with no breakpoints (doc/notes/lane-clock-input.md). The word source
drives a done line ten words after the first wclk edge, and the lane stops
there, so a corner whose clock starts late runs longer. After the lane the
bench runs the final-mux and driver deck in both modes for the short-mode
energy.

The bench prints cpu_s, the CPU time of every ngspice run that it started
(from getrusage of the children), and cpu_s_per_ui, that time over every UI
simulated, the settling and mode runs included. The limit for the whole
bench is 20 CPU minutes at the slowest corner on one thread, and the aim is
2.5 CPU s a UI.

## Accuracy against a 2 ps reference

`make lane-reference` runs the lane bench with `--reference` (2 ps step
limit and output step, Sparse, trtol 1, trapezoidal) and the lane at tt, and
compares them with tools/lane_compare.py over the 127-bit comparison window.
The far end must agree within 2 mV, the bits and the latency exactly, the
eye height within 2 mV and the width within 0.02 UI. Results are in
results/lane-reference-tt.txt, results/lane-tt.txt and
results/lane-compare-tt.txt.

## Attempts

| run | commit | corner | result | CPU |
|---|---|---|---|---|
| lane, AC-coupled clock, 4 ps | 28d47c5 | tt | 0 errors of 127, eye 104.4 mV and 0.391 UI | 1,455 s whole bench (settle 25, lane 1,162, modes 267), 1.77 s a UI |
| reference of the same deck, 2 ps | 28d47c5 | tt | 0 errors of 127, eye 103.9 mV and 0.375 UI, same latency (21 UI) | 2,937 s |
| lane against reference | 28d47c5 | tt | far end 2.15 mV apart (rms 0.97 mV), over the 2 mV limit; eye height 0.44 mV and width 0.016 UI apart | |
| lane, AC-coupled clock, 3 ps step limit, stop at 37 ns | 184c325 | tt | far end 1.08 mV from the reference, eye height 0.20 mV and width 0.016 UI apart, same bits and latency | 1,089 s for the lane's 37 ns, 29.4 s a ns against 26.4 at 4 ps |
| lane, AC-coupled clock, stop at 40 ns | b80dbc2 | ss_cold | wclk first rose at 19.9 ns and idle fell at 32.9 ns, so the window was not reached | 1,237 s for settle and lane, 2.06 s a UI |
| reference, DC-coupled clock, 2 ps, stopped by the word source | dee2055 | tt | 0 errors of 127, eye 104.7 mV and 0.375 UI, latency 21 UI | 2,607 s whole bench, lane 2,314 s |
| lane, DC-coupled clock, 3 ps step limit | e0b4fb3 | tt | 0 errors of 127, eye 104.6 mV and 0.375 UI; far end 1.11 mV from the reference, eye height 0.11 mV and width 0 UI apart, same bits and latency, which meets every comparison limit | 1,552 s whole bench (settle 24, lane 1,220, modes 308), 1.96 s a UI, over the 20-minute limit |
| lane, DC-coupled clock, 4 ps, stopped by the word source | dee2055 | ss_cold | 0 errors of 127, eye 94.0 mV and 0.578 UI, latency 26 UI; the lane ran 56.8 ns because wclk first rose at 19.9 ns | 1,851 s whole bench (settle 23, lane 1,605, modes 223), 1.95 s a UI, over the 20-minute limit |

Every CPU figure above was taken with the machine at a load of about 8 on
8 cores, so each device evaluation cost about 22 ms an iteration against 13
to 16 ms on a quiet machine.

The tt lane took 11,041 steps over 44 ns, every one at the 4 ps limit, with
4.25 Newton iterations a step, and device evaluation took 81 % of the
transient time. The step limit therefore sets the cost, and its error sets
the distance from the reference.

## Late clock start at ss_cold

At ss_cold the first wclk edge comes 19.9 ns after the clock starts, against
4.0 ns at tt, and the lane spends about 450 CPU s of its 1,605 s waiting for
it. After the 20 ns settling run nbl_clk was still rising by 37 mV a ns at
ss_cold (0.325 V at 18 ns, 0.398 V at 20 ns) and by 16 mV a ns at tt. A
40 ns settling run at ss_cold (commit 9c16b96, `--settle-ns 40 --stop-ns 7
--no-modes`) left nbl_clk flat at 0.508 V, and ck1g25 then toggled from
2.17 to 2.38 V, but wclk gave no edge in the 7 ns of lane that followed. The
late start is therefore in cml2cmos and ring5, not only in the bias lines,
and the settling time stays at 20 ns until the clock chain starts sooner.

## From power-up again

With the lane back on a power-up start (doc/notes/lane-operating-point.md), one tt run by hand on the final tree took 2,354 CPU s for the whole bench: 278 s of block runs, model and logic, 30 s of settling, 1,713 s for the lane's 55.9 ns and 333 s for the two mode runs, 2.50 s a simulated UI. That misses the 20-minute target, and the attempts before it are above.

## With the 80 ns settling run

`make lane CORNER=...` for all four corners at once at commit ec1118a (8 cores, with four idle runs beside them for part of the time), schematic:

| corner | training | settling | lane | mode runs | whole bench | wall |
|---|---|---|---|---|---|---|
| tt | 360 s | 88 s | 1,879 s for 55.9 ns | 249 s | 2,577 s | 44.6 min |
| ss_hot | 354 s | 87 s | 1,806 s for 56.1 ns | 301 s | 2,549 s | 44.2 min |
| ss_cold | 372 s | 94 s | 2,233 s for 56.9 ns | 236 s | 2,935 s | 51.0 min |
| ff_cold | 354 s | 92 s | 2,273 s for 55.8 ns | 315 s | 3,034 s | 52.9 min |

The mode runs now use the idle deck's B-source clock. A 12 ns clock hold (commit 77ea01b, results/lane-hold12-*.txt) shortened the lane by 8 ns and was taken back, since it moved the window into the slice's settling (doc/notes/lane-settling.md). The 20-minute target is missed at every corner and stays in signoff/pending.

## A coarse step while the clock is held (failed, taken back)

ngspice keeps one step limit for a whole run, and the 20 ns of held clock after power-up run at the lane's 3 ps limit like the data. Three lanes at tt by hand (`benches/lane.py --corner tt --no-modes`, from commit 92503d0), beside a lane with the present settings (lane 1,762.6 CPU s for 55.9 ns, 0 errors, 169.57 mV):

| change | result |
|---|---|
| 20 ps limit, trtol 2 | reached 20 ns quickly, then "Timestep too small" at 20.07 ns, just after the clock started, at the driver's idle-pair HBT xqiqn2 |
| 20 ps limit, trtol 4 | the same failure at 20.07 ns |
| 20 ps limit with a step pacer: a sine and a cosine at 45 GHz on two 1 pF capacitors from 0.5 ns before the clock starts, with a breakpoint at their start, which alone held the step at 2.6 to 3.1 ps under the lane's options | ran to the end, but the slice's nodes reached hundreds of volts (smallest Vce -398.7 V in tx_final's mux), 40 errors in 127 bits, and the lane cost 1,933 CPU s |

The held stretch at a 20 ps step leaves the slice in a state that the lane cannot recover from, as the first lane with a 25 ps limit did under gear (doc/notes/lane-operating-point.md). The pacer and the coarse step were taken out again, and the held clock stays at the 3 ps limit.

## Cheaper training and mode runs

Two parts of the bench around the lane were made cheaper at commit d081766, each checked against the run it replaced:

- The three duty runs of tx_final that give the duty at DCC codes 0, 32 and 63 run at a 2 ps step limit in place of 1 ps. At tt, by hand on a loaded machine, they took 88.2 CPU s in place of 150.4 s, and the duty moved by at most 0.022 % (42.612, 49.794 and 56.495 % against 42.601, 49.803 and 56.517 %). The blocks bench at tt then gave the same codes (13/32/1/34/15) and the same driver figures as the clean-clone run at commit 92503d0.
- The two mode runs stop after the first active word (doc/notes/idle-step-limit.md), 5.1 ns in place of 9.1 ns.

## Warm thermal nodes and bias lines (failed)

Outside the project at commit 99d9ecf, two ss_hot lanes by hand started from power-up as now, with the HBT thermal nodes and the seven bias lines also given the settling run's last values by `.ic` (results/attempts/lane_cost-3.txt). With the 20 ns hold the eye read 121.9 mV against 120.2 mV cold, at 1,666.5 CPU s for the lane's 56.9 ns. With an 8 ns hold the lane was 44.1 ns and 1,367.7 CPU s, but the eye read 90.2 mV: the slice still settles for more than 10 ns after the idle exit, whatever its start temperature. Neither was kept.

## Runs side by side

The bench's block runs need nothing from each other within each stage: the term codes, the comparators and the three duty runs, then the four pulse runs, then (in the blocks bench) the driver's seven runs. Since commit 99d9ecf each stage runs side by side, one ngspice process a run on one thread, each in a folder of its own under the bench's run folder. The CPU time is the same, and the wall time of the blocks bench at tt went from about 6.3 minutes in the clean-clone run at commit afa217e to 2.2 minutes by hand, with the same figures to the last printed digit. The lane's short-mode runs are made only at the corners where a locked row reads the short-mode energy (tt), side by side.

In the clean-clone run at commit 0b21362 (../shared beside it, an empty HOME), with the runs side by side under signoff too, the whole CI took 67.4 minutes against 61.3 at commit 99667a4: the specification rows 48.7 minutes against 44, and the faults 16.0 against 16. The ff_cold lane bench took 2,686 CPU s in 48 wall minutes. Since commit bd15137 the runs go side by side only by hand, and one after another under signoff (`sim.side_by_side`, which reads SIGNOFF_DIR).

The clean-clone run at commit bd15137, with the runs one after another under signoff, took 71.6 minutes: the specification rows 48.5 (48.7 before) and the faults 20.4 (16.0 before), with the lane benches at 2,109 to 2,588 CPU s. One after another did not shorten the lanes' wall time, and it lengthened the planted faults, whose blocks benches run two at a time on a half-empty machine. Side by side under signoff was the quicker of the two, and the choice stays open.

## Core slots

Side by side under signoff had crowded the cores: eight benches each started up to five runs at once. One after another had left them empty in the fault phase, where the blocks benches of the post-cursor fault ran two at a time for 17 of its 20 minutes with six cores idle (clean-clone run at commit 6c6a3ec). `sim.core_slot` now shares the machine's cores through lock files in the temporary folder. Every process that imports `intrel.sim` is a member that keeps one core of its own until it exits, as signoff's one bench a core assumes, and makes its main runs there one after another. A further run at the same time takes one of the cores that no member keeps, or waits for one. Every stage runs side by side again, under signoff too. The lane's short-mode runs wait for such a spare core while the settling run and the lane keep the bench's own core, and take the own core once the lane has ended, so that a bench whose lane is over never waits with its own core idle.

A first form of the scheme let each process lock a core file at its first run. In a clean-clone run at commit 957643a, the blocks benches' side runs took every file before the lanes' first runs, so the four lanes ran without one and the machine held 12 to 13 ngspice processes on 8 cores; the run was stopped. Membership now starts when the module is imported, before any run. Eight processes that each started runs right after their import still reached 12 at once, one job long, because the first of them counted fewer members than came a tenth of a second later. With one second between import and the first run, which is less than the benches spend reading their netlists, they never held more than 8 (a synthetic check by hand, an RC deck of about 3 s a run).

By hand on a quiet machine at ss_hot (commit 13fd50b with these changes), the blocks bench took 2.4 wall minutes and 591 CPU s, against 14.4 wall minutes and 832 CPU s under signoff in the clean-clone run, with every figure the same to the last printed digit.

## From a settled slice

Once the driver's and predrivers' bias gates were made fast (driver-bias-gates.md), the lane's window no longer waits for gm. The settling run is 40 ns (gear, since the trapezoidal power-up rang into a NaN in an idle pair's self-heating at ff_cold), the clock is held 18 ns, idle falls at word 2, the first word boundary 20 ns after dp_en, and the run stops five words later. The thermal nodes, the pads and the channel start from the settling run. The lane lists every data-path node of the settling run that is not within 1 % when its window opens: none at tt and ff_cold, and only cml2cmos's first stage (9 to 24 mV) and, at ss_cold, two bias stack nodes (4 mV) at the ss corners.

`make lane CORNER=...` at the four corners (results/lane-*.txt, schematic):

| corner | training | settling | lane | mode runs | whole bench |
|---|---|---|---|---|---|
| tt | 254 s | 34 s | 1,203 s for 41.9 ns | 193 s | 1,683 s |
| ss_hot | 246 s | 34 s | 1,155 s for 42.1 ns | | 1,436 s |
| ss_cold | 214 s | 39 s | 1,394 s for 42.9 ns | | 1,648 s |
| ff_cold | 231 s | 60 s | 1,531 s for 41.8 ns | | 1,822 s |

That is 24 to 34 % less than the landed lane, still over the 25-minute target at tt, ss_cold and ff_cold (results/attempts/lane_cost-4.txt). About half of the 42 ns comes before the window, because the lane powers up and waits for the plan's wake lead before idle falls. The mode runs at tt now run beside the lane, one at a time, which takes them off the bench's wall time.

The window begins with the first PRBS word, right after the zero word that the pipeline still holds when idle falls, since the logic holds d at zero while idle is high. That run's tail reaches into the window and closes the eye by about 30 mV at tt against a periodic PRBS7 pattern, so the model's eye for the comparison is taken over the stream that the pads sent (`model.stream_eye`), from the bit at which the far end leaves idle.

## Step limit of 3.5 ps

Every step of the lane sits at its step limit, so the limit sets the cost. Two lanes at tt by hand (`benches/lane.py --corner tt --no-modes --max-step-ps N`) were compared with the 2 ps reference of the same window (results/lane-reference-tt.txt, same cells), schematic:

| limit | commit | far end | eye height | eye width | lane iterations | lane CPU |
|---|---|---|---|---|---|---|
| 3 ps | 28a08bc (results/lane-tt.txt, results/lane-compare-tt.txt) | 1.12 mV | 0.92 mV | 0.0009 UI | | 1,203 s, four lanes at once |
| 3.5 ps | 8d3cc53 (results/lane-max35-tt.txt, results/lane-compare-max35-tt.txt) | 1.58 mV | 1.24 mV | 0.0014 UI | 47,365 | 1,165 s, alone |
| 4 ps | c731a94 (results/lane-max4-tt.txt, results/lane-compare-max4-tt.txt) | 2.15 mV, over 2 mV | 1.79 mV | 0.0019 UI | 42,825 | 867 s, beside three short benches |

Bits and latency matched the reference in both. The CPU time an iteration moved from 20 to 25 ms between these runs with the machine's state, so the iteration count is the fairer measure of the step: 3.5 ps is about 12 % fewer steps than 3 ps. At 3.5 ps the lanes at ss_hot and ss_cold then stopped with a time step too small (lane-step-sensitivity.md), so the lane stays at 3 ps (results/attempts/lane_cost-6.txt).

