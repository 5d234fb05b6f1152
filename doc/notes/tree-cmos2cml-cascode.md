# cmos2cml cascode stack

## Failure

A single HBT cascode over the LV nMOS pair had 1.9 V from its collector to its emitter, past the 1.4 V BVceo. With two cascode levels, the emitters on the off side were left wherever the last switch put them, so during each switch one of the two HBTs briefly saw 1.40 V at tt.

## Fix

Each side carries a 20 uA rppd bleed from the lower emitter to gnd, so the off cascodes keep conducting and their emitters sit one Vbe below their bases. The upper base is about 0.3 V below vcc and the lower one is 1.6 Vbe from a Vbe multiplier. The largest cascode Vce is then 1.13 V at ss_hot and 1.24 V at tt, and the off drain stays well under 1.32 V.
