# lane: the slice's operating point

The DC operating point of the whole slice failed at tt once every block was
in: gmin stepping, source stepping and ngspice's transient operating point
all gave up, naming an HBT of cml2cmos. With the clock stopped, the
trip-point-biased inverters of cml2cmos sit at mid-rail with a gain of
thousands, ring5's flip-flops see a mid-rail clock, and the CML latches of
the data path each have three solutions. Node sets for ring5 and cml2cmos
made the operating point converge at tt with the data path off, but it
failed again with dp_en high, and at ss_hot and ff_cold with 1 Gohm shunts.

The lane now finds its start state by a transient instead: the supplies and
ibias ramp from zero with the clock held still and every logic input at its
start value, and after 30 ns, when the bias lines have settled, the node
voltages become initial conditions of the lane. They pin the lane's own
operating point, which then converges at once. The settling run takes about
30 s at each corner.

A first lane from power-up used a 25 ps step limit so that the quiet settling
time would run fast. Its far-end and word-pin voltages reached tens to
hundreds of volts: the channel ladder's 3 ps sections rang numerically with
steps that long. The step limit is back at the 4 ps output step, and the
clock now starts 20 ns after the supplies.
