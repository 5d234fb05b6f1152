# Bias line settling at power-up

## Failure

A tree bench that ramped vcc and the 100 uA bias currents from zero showed the div2 swing still growing after 6 ns. The nbl lines of the tree reach about 150 unit gates, roughly 5 pF, and 100 uA through one diode-connected unit charges that in about 20 ns.

## Fix

The data runs of the tree bench start from the operating point with the supplies and bias present. The operating point leaves both div2 at their balanced state, and one master load of each div2 is 3 % longer so that the divider leaves that state by itself on the first clock edges. The `--power-up` run ramps supplies and bias over 1 ns and reports when ck1g25 toggles steadily (3.0 ns at tt). Its swing is still 216 mV at 12 ns while the lines settle. A bias cell that drives its lines from a follower or a larger reference current would shorten this.

## Drift in the measured window

The tree bench feeds nbl_dp from a 100 uA source into one diode-connected unit, and the line carries the gates of about 120 tails. When the dividers leave their balanced state in the first nanosecond, the tails' drains kick the line up by about 4.6 mV at ss_hot (0.4857 V at the operating point, 0.4903 V at 0.5 ns), and it relaxes over several nanoseconds, so it is still 2 mV high at the end of the run. Every tail in the tree then carries about 1 % more current in the window than at its operating point, and the size of the kick depends on how the dividers start. At ss_hot, removing the div2 master buffers, which carry no nbl_dp tail, moved the line's mean in the window by 3 mV, every swing by about 2.5 % and the largest internal Vbc from 0.308 to 0.300 V in cells that were not changed. Figures that are compared across versions of the tree should be compared at the same corner and with this spread in mind.
