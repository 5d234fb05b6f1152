# lane: a 3.5 ps step limit stopped at the slow corners

The lane's step limit was raised from 3 to 3.5 ps after a tt lane by hand came
1.58 mV from its 2 ps reference, inside the 2 mV bound, with about 12 % fewer
steps (lane-cost.md). In the clean-clone `bash .ci/run` at commit 37d4639 the
lanes at tt and ff_cold ran (0 errors, 142.5 and 182.7 mV), but the ss_hot
lane stopped at 34.1 ns with "Timestep too small", naming the driver's main
follower xslice.xdrv.xqfpp, and the ss_cold lane at 30.9 ns, naming the branch
of the pad-side sense source vsensen. The run ended SIGNOFF FAIL and is not
quoted anywhere else.

That commit also put the sense sources between the driver and the pads in the
slice (top/drive.spice). Two ss_cold lanes by hand told the two changes apart
(results/lane-max35-nosense-ss_cold.txt, results/lane-max3-ss_cold.txt):

| step limit | sense sources | result |
|---|---|---|
| 3.5 ps | none | stopped at 42.9 ns, "Timestep too small" at a pad's ESD diode |
| 3 ps | in the slice | 0 errors of 127, eye 136.3 mV and 0.792 UI, lane 1,371 CPU s |

The sources add a node and a branch current and change nothing in the
circuit's equations, and the slow corners stopped with or without them at
3.5 ps, each at a different device and time. Cause: the 3.5 ps step limit at
the slow corners; each stop came while data ran, after ngspice had cut the
step down to 4e-24 s, and why Newton's iteration failed at those
points was not traced further.
Fix: the step limit is back at 3 ps, at which the lane had run at all four
corners in two clean-clone runs, and the sense sources stay in the slice. An
ss_hot lane at 3 ps with the sources was run by hand before the next
clean-clone run (results/lane-max3-ss_hot.txt).
