# div2 output buffer

## Failure

A first output buffer took its bases from emitter followers. Its emitters then sat two Vbe below vcc while its collectors were at collector level, so its Vce was 2 Vbe less the swing, 1.5 V or more.

## Fix

The buffer pairs take the latch collectors directly, as the data pairs do, and their emitters sit near 1.5 V. Their tails are HV units on nbh, which stand that voltage and stay biased with the clock chain. Each buffer carries 700 uA so that the second div2 can drive the 25 follower bases on ck1g25.

## Master output

The master buffers of both dividers carried 770 uA each. The first divider's master output drives nothing, and the second one's (ck1g25q) drives only the two follower bases of cml2cmos and about 40 fF of wire. Both master buffers are removed, and ck1g25q is taken from the master collectors of the second divider, which then carry about twice the load of the slave's. In benches/tree.py (schematic) the tree's current from vcc fell from 32.52 to 31.04 mA at tt, every run stayed free of errors, and the worst internal Vbc and Vce did not rise at tt, ss_hot or ss_cold. In benches/r1_clock.py the slower master edge delays the ring5 phases by 8 ps at ff_cold and 13 ps at ss_cold, and the ring clock's lead over ck1g25 grows from 206.0 to 208.6 ps and from 208.8 to 211.5 ps (both changes to the 1.25 GHz latches included, tree-power.md).
