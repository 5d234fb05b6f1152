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
