# Post tail switch

The post tail switch `xmtq` was 150 um for 15 units, where the main switch is 800 um for 50. At full code it dropped so much that the post DAC kept 45 mV of margin at ss_hot, the least of the three DACs. It is now 240 um in 24 fingers, the main switch's 16 um a unit. From operating points at ss_hot (pre 7, main 50, post 15) the post DAC margin is 90 mV at 240 um, 103 mV at 300 um and 111 mV at 360 um. 240 um was taken, because it brings the post DAC level with main (93 mV) for the least gate.

The 90 um added to the switch puts about 0.2 pF more on gm through the pass `xmgqp`. At 240 um with the 0.34 pF MIM on gm kept, the power-up of gm, which the 4 um pass of the gate buffer limits, grew from 15.7 to 16.6 ns at ss_hot, and the worst node (dq) from 17.3 to 18.3 ns, past the lane's 18 ns clock hold. The MIM on gm is therefore 0.15 pF (10 by 10 um), so that the node holds about the same capacitance as before, and the worst node settles in 17.4 ns.

## Results

`benches/drvbias.py` at commit 1484c32 as committed (before) and with the wider switch and the smaller MIM (after), schematic:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| post DAC margin, before (mV) | 160 | 45 | 79 | 257 |
| post DAC margin, after (mV) | 195 | 90 | 101 | 285 |
| pre / main DAC margin, before and after (mV) | 165 / 203 | 52 / 93 | 84 / 113 | 261 / 294 |
| gq after power-up, before (ns) | 12.5 | 16.2 | 14.6 | 9.9 |
| gq after power-up, after (ns) | 13.1 | 16.6 | 15.2 | 10.4 |
| worst node after power-up, before (ns) | 13.7 | 17.3 | 15.7 | 11.6 |
| worst node after power-up, after (ns) | 13.7 | 17.4 | 15.9 | 11.6 |
| gq after dp_en, before (ns) | 3.8 | 5.5 | 4.2 | 2.6 |
| gq after dp_en, after (ns) | 4.5 | 6.4 | 4.9 | 3.2 |
| worst node after dp_en, before (ns) | 5.0 | 7.8 | 5.2 | 3.9 |
| worst node after dp_en, after (ns) | 5.0 | 8.1 | 5.2 | 3.9 |
| largest LV drain left to an HV device, before and after (V) | 1.09 | 1.10 | 0.94 | 1.19 |

The pre DAC, at 52 mV at ss_hot, now keeps the least margin. The post tail at full code rises by 2 % (4.63 to 4.73 mA at ss_hot), and with it the de-emphasis at post 15 in `benches/driver.py`, from 7.74 to 7.86 dB at tt, with the largest step from 0.77 to 0.80 dB.

The before figures come from `python3 benches/drvbias.py --corner NAME` on an archive of commit 1484c32, the after figures from the same bench on that archive with this cell, both by hand. The width sweep came from operating points of the same deck at ss_hot. The recorded run is results/drvbias-post-NAME.txt.
