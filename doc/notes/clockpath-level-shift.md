# cml2cmos: level shift

A DC-coupled converter, with the npn13G2 pair loaded by resistors to vdd, was ruled out by hand arithmetic before any run. The forward base-collector voltage of the on transistor is vcc less one Vbe less vdd, plus the swing, less any drop placed after the followers. Over the corners the first three terms give 0.27 to 0.49 V. Meanwhile the pair's tail node at ss_cold is only vcc less two Vbe, about 0.44 V, less the same drop. No drop keeps the junction under 0.3 V at ss_hot and leaves the LV tail in saturation at ss_cold.

The pair's loads therefore hang from a diode-connected npn13G2 one Vbe below vcc, so the collectors track the follower outputs. A 0.2 V rppd drop after each follower keeps the base-collector junction at 0.20 V at tt. The collectors reach the CMOS stages through 54 fF MIM capacitors, and the first inverters are biased at their trip point from a replica through 20 kohm.
