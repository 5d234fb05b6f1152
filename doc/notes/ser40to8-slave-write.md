# ser40to8: slave write and hold at ss_cold

After the selector was sped up, ss_cold gave 487 ps of settling on phase 0 while the other phases took about 250 ps. A bank A bit loaded on the ph4 rise had not finished when phase 0 began 800 ps later, and its q stood at 0.75 V. The slave node rose only through the 0.3 um pMOS of its pass gate, because the nMOS passes little of a high level at -40 C and 1.14 V, and it had to charge the 3.6 um gate of the larger q inverter. Each bank also had its own two-inverter clock buffer, which took about 200 ps from the phase edge to ck.

The slave pass gate pMOS is now 0.6 um, the master NAND pull-up 0.8 um and the master input pMOS 0.5 um. At ss_cold the bank A slave settles about 450 ps after the ph4 rise, well before the bit is read.

The slow buffer also limited hold. With d moving 100 ps after ph0 at ss_cold, a bank B master node fell from 1.14 V to 0.82 V before it recovered, and at 50 ps bits were lost. The complements of ph4 and ph0, which the selectors already need, now act as the inverted bank clocks, followed by one 3/6 um inverter for ck. These two complement inverters grew to 7/6 um. Bank B now passes with d moving 50 ps after the wclk edge at ss_cold and ss_hot and fails only at 0 ps at ff_cold, so about 150 ps of the 200 ps hold allowance is left. Bank A passes with d moving 150 ps before the ph4 rise at ss_cold. The cost is about 10 ps of settling on phases 0 and 4.
