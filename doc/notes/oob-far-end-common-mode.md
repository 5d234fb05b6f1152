# oob: the burst edges move the far end's common mode

`benches/oob.py` reads the far end's common mode, averaged over one UI, against its level before the
first burst. On one COMWAKE burst and gap at tt (schematic, tx_final extracted,
results/oob-short-comwake-tt.txt) it moves 22.75 mV, where the differential in the gap stays at
0.86 mV at the pads and 0.36 mV at the far end.

The move is not a shift that the burst holds. Read from the same run's waveforms, the far end's
averaged common mode stays within 2 mV of its level through the burst and the gap, and departs from it
only in the nanosecond after each burst edge:

| window (ns) | far end, largest (mV) | near end, largest (mV) |
|---|---|---|
| before the burst, 0 to 9.1 | 0.01 | 0.11 |
| burst start, 9.1 to 14 | 15.89 | 26.30 |
| inside the burst, 14 to 116 | 1.96 | 4.72 |
| burst end, 116 to 122 | 22.75 | 38.15 |
| gap, 130 to 225 | 0.04 | 0.03 |
| dp_en falling and after, 228 to 237 | 0.19 | 0.28 |

Cause: the near end's common-mode step at idle exit and entry (28.4 and 41.8 mV at this run's burst
edges, the finding_idle_cm_step of the wake bench) is a fast edge, which the channel's 100 nF coupling
capacitor passes to the far end at about half its size. Every burst has two such edges, so a COMWAKE
sequence puts twelve of them on the far end.

Fix: none in this bench. The step comes from the driver's break-before-make steering
(idle-steering-overlap.md), and a fix there lowers this figure with it. The bench prints
far_cm_deviation_mv so that the sequence shows how far the far end moves.
