# Driver idle pull-down

In idle the data-pair bases must sit at least 0.5 V under the idle-pair base. The first pull-down put an HV nMOS switch, with its gate at vdd, above the 100 uA line units. At ss_cold the units then had too little drain voltage and the switch too little gate drive, so the bases were only 0.40 V under the idle-pair base at ss_cold and 0.45 V at tt. Moving the HV switch under the units did not help, because its 1.14 V gate could not pass 1.2 mA with a small drop. The switch is now an LV nMOS under the HV line units (the units hold its drain near 0.4 V when it is off), and the pull-down is 1.2 mA in 630 ohm. The bases then sit 0.58 V (ss_cold and tt) and 0.53 V (ff_cold) under the idle-pair base.

A 300 ohm rppd in the emitter of the idle-base follower also lowers the idle tails by about 0.1 V, so they stay near the active tails.

The pre and post idle pairs were made smaller (nx=1 and nx=2 per instance) to raise their current density at low codes. A pre segment at code 2 still puts its tail at 0.78 V in idle at ff_cold, above the 0.75 V bound, while the main tail stays between 0.40 V and 0.70 V.
