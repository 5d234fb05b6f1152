# lane: the slice's start state

The DC operating point of the whole slice failed at tt once every block was
in: gmin stepping, source stepping and ngspice's transient operating point
all gave up, naming an HBT of cml2cmos. With the clock stopped, the
trip-point-biased inverters of cml2cmos sit at mid-rail with a gain of
thousands, ring5's flip-flops see a mid-rail clock, and the CML latches of
the data path each have three solutions. Node sets for ring5 and cml2cmos
made the operating point converge at tt with the data path off, but it
failed again with dp_en high, and at ss_hot and ff_cold with 1 Gohm shunts.

The lane bench therefore makes two ngspice runs. The settling run starts from
zero with the supplies (uic), ramps ibias after them, holds the clock source
at its mean and every logic input at its start value, and leaves the channel
out. It runs 20 ns at a 100 ps step limit and saves every node voltage. The
lane then takes the last point of that run as `.ic` of every node and starts
without uic, so its own operating point is solved with every slice node held
and converges at once. The channel's nodes are not held: they follow from the
same operating point, which charges the coupling capacitors to the pads'
idle level and leaves the lines at the receiver's bias. Both runs are made
in the same bench run, and nothing is kept from one bench run to the next.

## Earlier attempts

The first lane from power-up used a 25 ps step limit so that the quiet
settling time would run fast. Its far-end and word-pin voltages reached tens
to hundreds of volts: the channel ladder's 3 ps sections rang numerically
with steps that long under the gear method.

The lane that followed ran the 20 ns of power-up inside the lane deck, with
the pads precharged by `.ic` and only the coupling capacitors set. vcc
ramped from zero while the pads were held, so about 1.4 V of common mode
entered the channel, and its ringing in the lossless lines kept the step
near 1 ps. The power-up was 38 % of the tt run, and ss_cold ran about 0.3 ns
a minute and never reached its comparison window.

## Start from the settling run's node state, after the cell changes

Once the clock-chain, bias and driver cells had changed, the lane started from the settling run's whole node state failed its first time point at every corner in the clean-clone signoff run ("Timestep too small; initial timepoint: trouble with xslice.xc2c.xqfp", with "The temperature limiting function received NaN" under Sparse). The same failure came with gear integration, with Sparse in place of KLU, with itl4=100, without the .ic lines on the thermal and substrate nodes, without those of cml2cmos, the dividers and ring5, and with uic and every node given (one short deck of the ss_cold lane each). Without any .ic the operating point itself failed. The clock-start bench, which runs from power-up with the clock held in one transient, started at every corner on the same cells.

The lane therefore starts from power-up again, with the clock held for 20 ns, the pads at the levels of a short settling run without the channel, and every channel node at the receiver's bias. At tt it passed its start and ran at about 3 ns of simulated time a minute on a loaded machine. The power-up adds 20 ns of small steps. By hand on the final tree (`benches/lane.py --corner tt`), the whole bench took 2,354 CPU s (training 278, settle 30, lane 1,713, mode runs 333) with 0 errors in 127 bits, so the lane's limit is 90 minutes, to leave room for the slower corners under CI's load.

Before that, an .ic on dcc_det's inner nodes had asked KLU for a matrix element that it could not create ("out of memory" before the first step), so the comparators' nodes were left out of the .ic set. The power-up start gives .ic only to the pads and the channel, so that filter went with it.

## Node sets from the settling run (failed)

The lane from the 80 ns settling run's whole node state was tried once more at tt on the present cells (outside the project, commit 99d9ecf, clock starting 0.3 ns into the lane), the comparators' inner nodes left out for KLU as before:

- With `.ic` on the 5,964 nodes and no uic, the operating point went to dynamic gmin stepping and had not finished after about 18 CPU minutes, when it was stopped.
- With `.nodeset` on the same nodes in place of `.ic`, the same: gmin stepping, stopped after 9 CPU minutes.

So the whole-slice operating point stays out of reach even from the settled state, and the lane keeps its power-up start.

## Warm thermal nodes, and a gear settling run

The lane still powers up, and now also gives every thermal node of the slice (HBTs and resistors) its settling run's final value by `.ic`, beside the pads and the channel. Electrical nodes get none, since a node held above a supply that starts from zero forward-biases its junctions. With the driver's bias gates buffered, the lane ran at all four corners that way with an 18 ns clock hold (results/lane-*.txt). The settling run itself is integrated with gear: under the trapezoidal rule, the power-up of the present driver rang at ff_cold until an idle pair's self-heating took a NaN at 5.4 ns ("timestep too small" at xslice.xdrv.xqiqn2), while gear ran at all four corners in 39 to 48 CPU s for 40 ns. Only its last point is used.
