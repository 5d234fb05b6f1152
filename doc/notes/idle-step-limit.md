# Idle bench run time

With the slice deck's settings (2 ps step, interpolated output) one idle run of 26 ns cost 213 s of CPU at tt, against about 60 s in the budget. Most of the time is device evaluation, and the long channel adds about a third. A 4 ps step limit without interpolation halves the cost, and moves the data edges by up to 35 mV against the 2 ps run, which does not change the idle and common-mode figures. A 12 ps limit failed with a time step too small in a tx_final latch. KLU saved under 10 % and was not kept, because an HBT operating point can fail under it.
