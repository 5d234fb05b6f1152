# cal_cmp: trip point of the output stage

In the first version the mirror stage's output drove an HV pMOS into an HV nMOS diode, whose mirror pulled the vdd-side node against a weak LV pMOS pull-up of a few uA. The node flipped only once the HV pMOS current fell to that of the pull-up, which needed the mirror output about 0.4 V above its balanced level. In a 32-code operating point at tt the output flipped with the divider tap 1 to 5 mV above the bridge node, a systematic offset of about 0.8 of a code step.

The HV pMOS now works against an HV nMOS sink on nbh_clk carrying half the mirror stage's tail, so its drain flips where the mirror output sits at the mirror's own gate voltage. That drain swings from ground to vcc and drives the gate of the HV nMOS that pulls the vdd-side node. The systematic offset at every corner is now under 0.01 % of the replica (schematic, benches/comparators.py).
