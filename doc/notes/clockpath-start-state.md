# clockpath: forced start states

In the first clockpath runs the operating point put ck and ckb both at vdd. The AC-coupled inverters of cml2cmos start at their trip point, and the chain behind them settles either way. With both clocks high every latch in ring5 was transparent at time zero, so the forced start states were lost before the first edge. The start with ph0 and ph1 high recovered in three cycles instead of the four that the logic needs.

The bench now also sets the coupled inputs of cml2cmos with .ic to the levels of a low clock, so the forced ring state holds until the first edge. In silicon the start state is arbitrary, so this only changes how the bench applies its start states.
