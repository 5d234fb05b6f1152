# Bias line settling at power-up

## Failure

A tree bench that ramped vcc and the 100 uA bias currents from zero showed the div2 swing still growing after 6 ns. The nbl lines of the tree reach about 150 unit gates, roughly 5 pF, and 100 uA through one diode-connected unit charges that in about 20 ns.

## Fix

The data runs of the tree bench start from the operating point with the supplies and bias present. The operating point leaves both div2 at their balanced state, and one master load of each div2 is 3 % longer so that the divider leaves that state by itself on the first clock edges. The `--power-up` run ramps supplies and bias over 1 ns and reports when ck1g25 toggles steadily (3.0 ns at tt). Its swing is still 216 mV at 12 ns while the lines settle. A bias cell that drives its lines from a follower or a larger reference current would shorten this.
