# Idle bench run time

With the slice deck's settings (2 ps step, interpolated output) one idle run of 26 ns cost 213 s of CPU at tt, against about 60 s in the budget. Most of the time is device evaluation, and the long channel adds about a third. A 4 ps step limit without interpolation halves the cost, and moves the data edges by up to 35 mV against the 2 ps run, which does not change the idle and common-mode figures. A 12 ps limit failed with a time step too small in a tx_final latch. KLU saved under 10 % and was not kept, because an HBT operating point can fail under it.

## Solver and further trials

With the clock buffer's bias diode fed through a base resistor (see idle-mismatch-op.md), the idle deck converged under KLU. Each trial below was one full run of `benches/idle.py` at tt, schematic, with the solver settings changed in the deck and nothing else. CPU times come from a machine shared with other simulations and vary by about a fifth from run to run, so only the larger differences mean anything.

| deck | CPU s | residual_mv | cm_shift_mv | cm_entry_excursion_mv | wake_ns |
|---|---|---|---|---|---|
| gear, sparse, 4 ps (as before) | 402.5 | 0.40 | 0.07 | 39.38 | 4.781 |
| gear, KLU, 4 ps | 269.6 | 0.40 | 0.07 | 39.38 | 4.781 |
| trapezoidal, KLU, 4 ps | 211.3 | 0.40 | 0.01 | 39.21 | 4.781 |
| gear, KLU, 8 ps | 218.8 | 0.40 | 0.11 | 39.44 | 4.781 |
| gear, KLU, one active word | 208.8 | 1.21 | 1.53 | 39.22 | 4.882 |

The run has about 8400 time points over 24 ns with a median step of 3.3 ps in every stretch, idle included, because the 5 GHz clock keeps running. The step is therefore set by the local error at the clock and data edges far more than by the limit, and the 8 ps limit saves little. Trapezoidal integration and the 8 ps limit moved cm_shift_mv by up to 0.06 mV and were not kept. With one active word the active window is too early to measure from, and the residual and common-mode shift grew several times, so the two active words stay. The tree's tail units are already a single device with m=172.

The base resistor made the tx_final testbench fail its operating point at tt and DCC code 0, so it was taken out, and with it KLU. The bench therefore still runs gear and the sparse solver at 4 ps, at about 270 to 400 s of CPU at tt, well over the 60 s that the run count allows. A larger saving needs a cheaper channel or a shorter idle stretch, and each of those would change what the bench measures.

With KLU, the base resistor and the nbh_tap select followers and tap muxes, one run of the bench gave:

| corner | CPU s | residual_mv | cm_shift_mv | cm_entry_excursion_mv | wake_ns | operating-point try |
|---|---|---|---|---|---|---|
| tt (under `signoff sim --corner tt --samples 3`) | 196.9 | 0.40 | 0.09 | 39.35 | 4.781 | 1 |
| ss_hot | 235.4 | 0.51 | 0.87 | 32.01 | 5.197 | 2 |
| ff_cold | 317.6 | 0.45 | 1.01 | 48.83 | 4.668 | 1 |
| ss_cold | 244.4 | 0.46 | 1.29 | 51.02 | 4.987 | 1 |

At ss_hot the first operating point failed and the second, with the 1 Gohm shunts, served. The three mismatch samples of that signoff run took 201.7 to 235.1 s each and all ran on the first try.

## The slice's clock source

The idle deck drove the clock from two PULSE sources, which set a breakpoint at each of their 20 corners a nanosecond. It now takes `slicedeck.clock_input`, the tanh-of-cosine B source of the lane, which sets none, started 30 ps early so that it crosses where the pulse source crossed. Two runs of `benches/idle.py --corner tt` side by side on the same loaded machine, schematic:

| clock source | CPU s | residual_mv | cm_shift_mv | cm_entry_excursion_mv | wake_ns | exit_glitch_mv |
|---|---|---|---|---|---|---|
| PULSE (before) | 450.0 | 0.40 | 0.07 | 39.38 | 4.781 | 19.20 |
| B source | 290.4 | 0.40 | 0.10 | 39.46 | 4.781 | 18.90 |

The e and o data were also tried as B sources with pwl tables of time (no breakpoints): 278.7 s and the same figures within 0.1 mV, inside the run-to-run spread, so the data stay on PWL sources. The run still costs several times the 60 s of the plan, and finding_idle_cost stays in signoff/pending.

## Shorter runs where fewer figures are read

Two runs of the idle deck now stop sooner, each where the figures that they give have been read:

- A mismatch sample is read for the residual and the common-mode shift alone, so it stops when the idle window closes (the wake word's boundary, 17.1 ns in place of 24.1 ns) and prints neither the wake time nor the exit figures. The corners still run through wake and exit. Samples 11, 18 and 19 run by hand that way took 224 to 255 CPU s on a loaded machine, with the same residual and common-mode shift as their full runs within 0.01 mV.
- The two mode runs of the lane bench average the supply power over the last 2 ns of the first active word and stop there (5.1 ns in place of 9.1 ns). At tt (term code 13, codes 1/34/15 and short mode) the 2 ns window gave 171.57 and 117.45 mW against 171.46 and 117.41 mW over the 6 ns of both active words, so the mode saving moved from 54.05 to 54.12 mW.

With the clock started at its mean (idle-mismatch-op.md), `benches/idle.py` at the four corners by hand, with other runs beside it:

| corner | CPU s | residual_mv | cm_shift_mv | cm_entry_excursion_mv | wake_ns | exit_glitch_mv | operating-point try |
|---|---|---|---|---|---|---|---|
| tt | 347.5 | 0.41 | 0.10 | 39.47 | 4.781 | 18.90 | 1 |
| ss_hot | 310.7 | 0.52 | 0.81 | 32.08 | 5.197 | 10.88 | 1 |
| ss_cold | 325.0 | 0.47 | 1.31 | 51.03 | 4.987 | 16.87 | 1 |
| ff_cold | 395.3 | 0.45 | 1.05 | 49.08 | 4.668 | 25.62 | 1 |

## One active word (failed, taken back)

With idle entering one word after the exit at START in place of two (ENTRY_WORD 1, WAKE_WORD 3, EXIT_WORD 4), `benches/idle.py --corner tt` by hand at commit 99d9ecf (schematic, other runs beside it) took 258.4 CPU s, and mismatch sample 4 (signoff's header from the clean-clone run at commit afa217e) 142.0 s. The figures moved: at tt the residual read 1.22 mV against 0.41, the common-mode shift 1.50 mV against 0.10 and the active pad common mode 2.0508 V against 2.0520 V, and sample 4's shift 1.96 mV against 0.27. The first word after the exit is still settling, so its mean is not the active level that the shift is taken against. The deck went back to two active words.
