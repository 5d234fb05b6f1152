# div2 output buffer

## Failure

A first output buffer took its bases from emitter followers. Its emitters then sat two Vbe below vcc while its collectors were at collector level, so its Vce was 2 Vbe less the swing, 1.5 V or more.

## Fix

The buffer pairs take the latch collectors directly, as the data pairs do, and their emitters sit near 1.5 V. Their tails are HV units on nbh, which stand that voltage and stay biased with the clock chain. Each buffer carries 700 uA so that the second div2 can drive the 25 follower bases on ck1g25.
