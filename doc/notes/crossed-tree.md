# Tree: latch base-collector forward bias at the wcs resistor corners

benches/tree.py runs the tree from the selector lanes to the 4:2 outputs, with the lanes moving 200 and 600 ps after the ck1g25 edge, and prints the largest internal Vbc that the VBIC model reports for any tree HBT while data runs.

## Failure

At ss_cold_high (ss MOS, wcs rppd, MIM and HBT, -40 C, vdd 1.26 V, vcc 2.625 V) the bench gives max_vbc_v = 0.321 V, against the device limit of 0.3 V while data runs. Bits, openings and Vce pass (results/crossed/tree-ss_cold_high.txt, schematic, 738 CPU s):

| figure | value |
|---|---|
| tree_errors / tree_bits | 0 / 96 |
| e_open_mv, o_open_mv | 444.7, 439.2 |
| max_vce_v | 1.353 |
| max_vbc_v | 0.321 |
| max_lv_mos_v | 1.263 |

ff_passive_wcs (ff MOS, bcs HBT, wcs rppd and MIM, 27 C, nominal supplies) fails the same way, with max_vbc_v = 0.324 V, no errors and 453.7 mV of opening (results/crossed/tree-ff_passive_wcs.txt, 630 CPU s). There 67 to 70 HBTs pass 0.3 V, and the back37 output reaches 48 mV above vcc.

The raw files of the ss_cold_high run show 49 (600 ps launch) to 65 (200 ps launch) HBTs over 0.3 V. All are data and hold pairs of cml_latch, the worst in the 4:2 back latches (xback37.xqd2, xback26.xqd1) and the rank 1 masters (xmaster2.xqh1). The back37 output swings 357 mV peak to peak and rises 47 mV above vcc on the clock edges.

## Cause

The latch swing is a mirrored tail current times an rppd load, so it follows the wcs sheet resistance, as tree-vbc.md describes for ss_hot. Both failing corners have wcs rppd. ff_passive_wcs fails at 27 C and nominal supplies, so neither the cold Vbe nor the high supplies are needed. The locked corners pair wcs rppd only with ss MOS and wcs HBT, and their max_vbc_v was not rerun here, so the share that the fast tail mirror and the high vcc add is not measured.

## Proposed fix

The fix given in tree-vbc.md closes this too: a tail current that tracks the rppd value holds the swing, and with it Vbc, over the resistor corners. One more emitter on the latch data and hold pairs would take part of the collector drop out of Vbc. The cell is the clock and tree owner's and was not changed.

## Trials

With the bench start of tree-bench-start.md, the tree as committed gives 0.314 V at ff_passive_wcs, on xback26.xqd1, and the row becomes a Vbc row like ss_cold_high. Three changes were run on copies at both crossings and at ss_hot (tree-vbc.md gives the table). Three emitters on the latch pairs gave 0.301 and 0.307 V. Latch tails 8.75 % lower gave 0.2981 V at ss_cold_high and 0.2998 V at ff_passive_wcs, where the 4:2 mux inputs and the first divider's master hold pair set the figure. Three emitters with every CML tail trimmed by 4 to 5 % gave 0.290 V at ss_cold_high but 0.3036 V at ff_passive_wcs on the rank 1 masters' hold pairs.

The Vbe multiplier of cmos2cml carries 1.6 Vbe across its collector and emitter, 1.353 V at ss_cold_high. A 6.3 kohm rppd between base_low and its collector takes about 0.2 V off that, and the largest tree Vce at ss_cold_high fell to 1.281 V, on an upper cascode (xin0.xqu1) (results/treefind-v3tc-ss_cold_high.txt). It ran only at that corner.
