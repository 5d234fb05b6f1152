# ser40to8: selector settling

The first build took 306 ps at tt from a phase edge to the last s or sb crossing, and a version with larger output inverters still took 348 ps at ss_hot. Three things made it slow. The flop output was a NOR with two stacked pMOS, so a rising bit charged the selector node weakly. The inverter after the selector node was too small for the cmos2cml gate, its 5 fF wire and the s inverter, about 24 fF in all. A rising selector node also waits for the pMOS of its pass gate, which turns on one inverter after the phase.

The clear moved from the slave NOR to a pMOS that pulls the slave node high, so q comes from a plain inverter (1.2/2.4 um) that drives 1.2 um pass gates. The phase complements pull down with at least 3 um to turn the pass gate pMOS on early. The sb inverter is skewed low (1.5/2.2 um) so that it answers a rising selector node near 0.5 V, and the s inverter has a 5 um pMOS for its slow rising edge.

A three-inverter chain to s and sb, and a separate light inverter feeding s, were both slower, because the extra stage cost more than the load it removed. Other output sizes moved the worst case by less than 5 ps.

The settling is now 186 ps at tt, 258 ps at ss_hot, 259 ps at ss_cold and 138 ps at ff_cold. Phases 0 and 4 are about 10 ps slower than the others because their complements also clock the banks.
