# Driver bench at ff_passive_wcs: no operating point in the ladder

At the crossed corner ff_passive_wcs (ff MOS and HBTs, wcs resistors and capacitors, 27 degrees C,
nominal supplies) the driver bench's de-emphasis ladder stops in the operating point of its second
transition run: ngspice reports a time step too small at xpdpre.xq1, the pair of the pre predriver
(results/crossed/driver-ff_passive_wcs.txt). The swing, rout and the ladder hold at the three other
crossings and at the four locked corners.

The pre and post predrivers run at Nx 4 and 12 units since this landing, with a neutralizing
replica on each pair device, and the driver bench's deck sizes them as the slice does. An earlier
attempt at the driver's cascode base, fed from four nbl_drv units, stopped the tt ladder's operating
point in the same way with the replicas in (doc/notes/driver-bench-bias.md). Which part of the new
predriver makes the operating point fail was not found. The row stays pending as
crossed_driver_ff_passive_wcs.
