# Driver cascode base at -40 C

With one pad at vcc and the other at vcc - 0.6 V, the conducting cascode sets two limits. With its pad at vcc its Vce is d + Vbe, where d is the cascode base's distance below vcc. With its pad at vcc - 0.6 V its internal Vbc is 0.6 - d + Ic Rc. At -40 C the sum of the two was 1.51 V with five nx=8 cascodes a side, against 1.2 V + 0.3 V allowed, so no d met both.

The cascodes are now ten nx=10 devices a side, which lowers both Vbe and the collector drop at 16 mA. An rppd divider from vcc alone moved d by 31 mV between ss_cold and ff_cold, in the wrong sense. One 100 uA line unit now draws extra current through the top resistor, so part of d follows the rppd corner instead of vcc. The operating-point bench then gives Vce 1.197 V and internal Vbc 0.293 V at ss_cold and 1.196 V and 0.281 V at ff_cold, so the margin on both limits is a few millivolts.

Note that d does not track Vbe. Both limits above depend on d alone and not on Vbe, and a d that grew with Vbe at -40 C would break the Vce limit.

## Why a Vbe-tracking base does not widen the window

The two limits add up to a fixed sum: Vce (pad at vcc) plus internal Vbc (pad at vcc - 0.6 V) is 0.6 V + Vbe + Ic Rc, whatever d is. At ss_cold that sum is about 1.49 V against the 1.5 V that the two limits allow together, so any bias leaves a window for d of about 10 mV there. A base that follows Vbe so that the cascode emitter sits at a fixed depth under vcc would hold Vce constant over temperature, but at -40 C it would raise Vbc by the same amount that Vbe rises, and a base at a fixed fraction of a Vbe under vcc would raise Vce at -40 C instead. The window can only be widened by lowering Vbe + Ic Rc (larger cascodes, with more pad capacitance) or by a smaller pad excursion in the operating-point case, so the divider stays. After the changes of this branch (rfcmim level shifts and the idle line, neither of which moves the DC point), benches/driver_op.py gives at ss_cold a largest Vce of 1.197 V and a largest internal Vbc of 0.293 V (xqcp1).

## With the bias cell

The figures above came from the driver bench's former bias lines. With the bias cell behind that bench, the nbh_clk unit in the top resistor drew 98 uA at ss_cold and 134 uA at ff_cold, d moved from 317 to 345 mV between them, and benches/driver_op.py gave an internal Vbc of 0.301 V at ss_cold and a Vce of 1.209 V at ff_cold. Four nbl_drv units in one resistor with no divider met both bounds, but they are left out until their operating point converges with the present predrivers (driver-bench-bias.md).
