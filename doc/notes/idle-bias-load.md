# Idle bench: bias load, wake time and entry excursion

## Bias load

nbl_dp feeds 263 tail units in the slice: 172 in the tree, 58 in tx_final (six latches of six units and the main mux of sixteen) and 33 in the main predriver. The idle bench holds tx_final and the predrivers, so the bias cell's nbl_dp saw only 91 units there, and the line woke faster than it will in the slice. The bench now adds the tree's 172 units as one LV device of the tail size (w=8u, l=0.5u, m=172) on nbl_dp, with its drains held at 0.7 V, the tail-node level of the tree cells.

## Wake time

wake_ns is the time from dp_en rising (its 50 % point) to the first bit from which the pads carry the sent stream to the end of the run. The stream is aligned with the pads on the active words, where every bit must be right. A bit after idle exit is valid when its sign is right and its level at the centre of the bit is at least half the smallest level seen in the active words. The bench raises dp_en one word (4 ns) before idle falls, so wake_ns cannot be shorter than that word and the pipeline latency. The limit is 20 ns.

## Entry excursion

cm_entry_excursion_mv is the largest distance of the pad common mode from its active mean between idle entry and the wake word. The common mode is first averaged over one UI, because bits still in flight at entry make crossing spikes of up to 48 mV at tt that are no part of the idle step, and the active words themselves stay within 5 mV of their mean after that averaging. cm_shift_mv is unchanged: the mean leg current in active less that in idle, times the calibrated termination.

## Results

From `signoff sim signoff/intrel.toml idle --samples 20 -j 2`, schematic, with the bias cell in this branch (no nbh_idle output yet, so the testbench feeds that line):

| corner | wake_ns | cm_entry_excursion_mv | nbh_clk_entry_mv | residual_mv | cm_shift_mv | CPU s |
|---|---|---|---|---|---|---|
| tt | 4.88 | 20.35 | 1.65 | 1.89 | 16.62 | 317 |
| ss_hot | 5.60 | 15.54 | 1.62 | 1.76 | 10.63 | 343 |
| ss_cold | 5.09 | 29.38 | 1.22 | 2.01 | 15.34 | 332 |
| ff_cold | 4.57 | 26.72 | 1.80 | 1.68 | 22.71 | 354 |

Over the mismatch samples at tt, 17 of the 20 ran. The largest residual was 22.26 mV (sample 7) and the largest common-mode shift 19.43 mV (sample 12), with wake_ns from 4.88 to 5.08 ns. Samples 2, 14 and 18 failed the deck's operating point, see idle-mismatch-op.md, so the mismatch rows stay open.
