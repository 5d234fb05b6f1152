# energy: tap level shifts in short mode

In short mode the pre and post predrivers have no tail, so their outputs sit at vcc. The driver's four tap followers then still pass about 0.21 mA each through their 597 ohm shift resistors and 7.1 kohm pull-downs to ground, 0.87 mA of vcc in all, or 0.21 pJ/bit of the short-mode figure at tt. The follower tails on nbh_tap are already off in short mode.

## Failure

Two ways of stopping that current were tried on copies of the driver (schematic, results/attempts/energy-1.txt and energy-2.txt).

With HV nMOS switches on long_on under the four pull-downs, the drive end's short-mode power fell from 121.30 to 119.13 mW at tt in the lane's mode runs, and the long-mode figures did not move (168.52 and 168.48 mW, tap bases 3 mV higher). With no current through the pull-downs, the followers lift the off tap-pair bases to about 1.98 V. The pairs' collectors are the output cascode emitters at 1.38 and 1.59 V, so the pre and post pairs hold 0.40 to 0.60 V of forward internal Vbc while main data runs, against the 0.3 V that the plan allows an npn13G2.

An HV pMOS pass on long_off between each follower emitter and its shift resistor keeps the pull-downs and holds the bases at ground in short mode. The follower emitters sit at 1.40 to 1.64 V, where a 20 um pass with its body at vcc has little gate drive. It dropped 0.17 to 0.58 V at 0.2 mA and pulled the long-mode tap tails down by 0.17 V.

## Cause

A tap base can only be held low against its follower by current through the shift resistor, because the follower's own base stays at vcc. Any switch that removes the current either leaves the base to the follower or sits at mid-supply in the shift path.

## Fix

None is in the cell. By hand, a pull-down that keeps about 0.1 mA a base would hold it near 1.64 V at tt, an internal Vbc of about 0.27 V, and keep half of the saving. That split was not simulated.
