# Driver bench at ff_passive_wcs: no operating point in the ladder

At the crossed corner ff_passive_wcs (ff MOS and HBTs, wcs resistors and capacitors, 27 degrees C,
nominal supplies) the driver bench's de-emphasis ladder stopped in the operating point of its second
transition run: ngspice reported a time step too small at xpdpre.xq1, the pair of the pre predriver
(results/crossed/driver-ff_passive_wcs.txt at commit 34a76dc). The swing, rout and the ladder held at
the three other crossings and at the four locked corners.

## Cause

The ladder holds pre_code at 0, and its first state of each run holds post_code at 0 as well. With a
tap DAC at code 0, the tap tail (tpre, tpost) and the DAC drain (dp, dq) are held by junction leakage
and gmin alone, and they settle near 1.0 V, about a threshold under the switch gate. Newton starts
them from zero, and at this corner the first operating point of the transition run with main high
(pre bit high, post bit low, post code 0) ran away: dynamic and true gmin stepping, source stepping
and the transient start all failed, and every node came back as NaN. The next fifteen operating
points of the same run, at post codes 1 to 15, converged, because the post tail then carries
current. Every operating point of the ladder needs dynamic gmin stepping at this corner, so the
first state is marginal rather than absent.

The run was repeated on a copy of the deck with one operating point. As committed it failed after
52 CPU s. With the post code 0 state moved to the end of the run, after post code 15, it failed in
the same way, so the order of the states does not help: each op in a run starts again from the
junction limits, whatever the state before it. With `.nodeset` on the four floating nodes (tails at
0.7 V, drains at 0.4 V) it converged in 1.4 s to 489.556 mV, equal to 10 digits to the mirrored state
that the other transition run finds (-489.556 mV). The solution itself is unchanged: at that point
tpre and tpost are at 0.997 and 0.996 V, and dp and dq within 0.1 mV of them.

## Mend

The ladder's deck in `benches/driver.py` gets one line ahead of its control block:

```
.nodeset v(xdrv.tpre)=0.7 v(xdrv.tpost)=0.7 v(xdrv.dp)=0.4 v(xdrv.dq)=0.4
```

The cell is not changed. A copy of the bench with this line passes at ff_passive_wcs. At tt every
figure that it prints equals that of the same bench without the line, except the de-emphasis at post
code 0 (5.732e-6 against 5.729e-6 dB, both zero to the solver's tolerance). Schematic, the committed
cells:

| figure | ff_passive_wcs, mended | tt, as committed | tt, mended |
|---|---|---|---|
| swing (mVppd) | 977.3 | 906.3 | 906.3 |
| rout per side (ohm) | 51.94 | 51.63 | 51.63 |
| de-emphasis at post 15 (dB) | 7.854 | 7.864 | 7.864 |
| largest de-emphasis step (dB) | 0.793 | 0.796 | 0.796 |
| pad capacitance (fF) | 577.7 | 582.8 | 582.8 |

The runs are recorded in results/drvfind-ladder-ff_passive_wcs.txt, results/drvfind-ladder-tt.txt
and results/drvfind-ladder-before-tt.txt (`build/run-drvfind/run.sh`, which runs the bench on a copy
of the tree under build/run-drvfind with one ngspice process at a time). The row
crossed_driver_ff_passive_wcs stays pending until the bench carries the line.
