# dcc_det: settling after a larger input pair

The first detector had a 40 x 2 um preamplifier pair, 16 x 2 um mirror-stage pair and 16 x 1 um HV pMOS mirror, behind a 25 kohm and 0.2 pF low-pass. Over 20 mismatch samples at tt its input-referred offset was -0.68 to 0.54 % duty (sigma 0.35 %), and dcc_out followed a 2 % duty step in 35 ns.

To cut the offset the pairs were doubled (80 x 2 um and 32 x 2 um) and the mirror lengthened to 2 um. The same 20 seeds then gave -0.49 to 0.35 % duty (sigma 0.25 %), but the preamplifier's gates added about 0.5 pF to each filter node. With the same low-pass the filter took about 40 ns to settle and dcc_out did not flip within the 48 ns that the testbench allows after a step from +1 to -1 % duty (benches/comparators.py at tt failed with "no crossing of the level").

The filter resistor is now 12 kohm and its MIM capacitor 0.1 pF, so the gates make most of the filter capacitance and tau is about 7 ns. dcc_out then follows the same step in 36 ns at tt and ss_cold. All runs were schematic.
