# Driver idle pull-down

In idle the data-pair bases must sit at least 0.5 V under the idle-pair base. The first pull-down put an HV nMOS switch, with its gate at vdd, above the 100 uA line units. At ss_cold the units then had too little drain voltage and the switch too little gate drive, so the bases were only 0.40 V under the idle-pair base at ss_cold and 0.45 V at tt. Moving the HV switch under the units did not help, because its 1.14 V gate could not pass 1.2 mA with a small drop. The switch is now an LV nMOS under the HV line units (the units hold its drain near 0.4 V when it is off), and the pull-down is 1.2 mA in 630 ohm. The bases then sit 0.58 V (ss_cold and tt) and 0.53 V (ff_cold) under the idle-pair base.

A 300 ohm rppd in the emitter of the idle-base follower also lowers the idle tails by about 0.1 V, so they stay near the active tails.

The pre and post idle pairs were made smaller (nx=1 and nx=2 per instance) to raise their current density at low codes. A pre segment at code 2 still puts its tail at 0.78 V in idle at ff_cold, above the 0.75 V bound, while the main tail stays between 0.40 V and 0.70 V.

## Own bias line

The 72 pull-down units (six switches of twelve units) first hung on nbh_clk, which also feeds the main followers, the cascode bias and the tx_final clock followers. Switching them at idle entry pulled 7.2 mA through the line in a few tens of ps, which moved nbh_clk by about -45 mV at entry and +40 mV at exit in the earlier idle runs, and the pad common mode followed within 0.6 ns. The units now hang on their own port, nbh_idle, the last port of the driver, and the bias cell provides that line. Every testbench that instantiates the driver feeds it: benches/driver.py (and through it benches/driver_op.py) from a bench line unit, and benches/idle.py from the bias cell, or from a bench line unit while the bias cell has no such output. benches/idle.py prints nbh_clk_entry_mv, the largest move of nbh_clk from its active mean between entry and wake, and cm_entry_excursion_mv (see idle-bias-load.md).

In the idle runs of the present cells (signoff sim of the idle bench, schematic, with the testbench feeding nbh_idle) the largest move of nbh_clk between entry and wake is 1.2 to 1.8 mV over the four corners.
