# Driver cascode base at -40 C

With one pad at vcc and the other at vcc - 0.6 V, the conducting cascode sets two limits. With its pad at vcc its Vce is d + Vbe, where d is the cascode base's distance below vcc. With its pad at vcc - 0.6 V its internal Vbc is 0.6 - d + Ic Rc. At -40 C the sum of the two was 1.51 V with five nx=8 cascodes a side, against 1.2 V + 0.3 V allowed, so no d met both.

The cascodes are now ten nx=10 devices a side, which lowers both Vbe and the collector drop at 16 mA. An rppd divider from vcc alone moved d by 31 mV between ss_cold and ff_cold, in the wrong sense. One 100 uA line unit now draws extra current through the top resistor, so part of d follows the rppd corner instead of vcc. The operating-point bench then gives Vce 1.197 V and internal Vbc 0.293 V at ss_cold and 1.196 V and 0.281 V at ff_cold, so the margin on both limits is a few millivolts.

Note that d does not track Vbe. Both limits above depend on d alone and not on Vbe, and a d that grew with Vbe at -40 C would break the Vce limit.
