# Tree base-collector forward bias

## Failure

With a 310 mV swing and single-emitter pairs, the tree bench showed 0.39 V across the base-collector junction of the data and hold pairs. A top pair whose base is at vcc has its collector at vcc less the swing, so its external Vbc equals the swing. The collector resistance of one emitter adds about 40 mV at 400 uA, and the clock edges add 20 to 30 mV of glitch.

## Fix

The data and hold pairs of cml_latch and div2 use two emitters, the cml_mux2 input pairs and the div2 output pairs three. The loads are sized for about 240 mV at tt. The bench now reads the internal Vbc that the VBIC model reports (`@q.<instance>.qnpn13g2[vbc]`) and prints the largest as `max_vbc_v`.

## Open point

The swing follows the rppd sheet resistance (234 to 286 ohm per square) because the tails carry a fixed current. A 240 mV swing at tt becomes about 267 mV at ss_hot and 214 mV at ff_cold, so the 250 to 300 mV range cannot be held at every corner while internal Vbc stays under 0.3 V. A tail current that tracks the rppd value would close this.

## ss_hot

At ss_hot the 2.5 GHz latches of the 4:2 rank sit at the limit. benches/tree.py (schematic) gave 0.308 V on xback37.xqd2 at commit 1484c32, and 0.300 and 0.303 V on the back latches with the div2 master buffers removed and then the 1.25 GHz latches on cml_latch_slow (0.306 V with the shared clock lines of tree-clock-lines.md). The 1.25 GHz latches stay at or under 0.298 V in every one of those runs. Part of the spread between runs is the bias line drift of the tree bench (tree-bias-settling.md).

Three emitters on the data and hold pairs of cml_latch take about 8 mV out of the collector drop at 490 uA, by the model's rcx and rci. With that change, tried on the version with shared clock lines, the first operating point of the tree bench failed at ss_hot (timestep too small at the first divider's clock follower), so the cell keeps two emitters and this point is open.

## Trials at the three failing corners

Every tree figure below comes from benches/tree.py on copies of the tree (schematic), with the bench start of tree-bench-start.md, whose nodesets let the three-emitter latch run at ss_hot. The worst device is given with each figure, read from the raw files to four places where the printed value sits on the bound.

| change | ss_hot | ss_cold_high | ff_passive_wcs | e opening at ss_hot (mV) |
|---|---|---|---|---|
| none | 0.303, xback37.xqd2 (old start) | 0.317, xback37.xqd2 (old start) | 0.314, xback26.xqd1 | 429.2 |
| three emitters on the latch data and hold pairs | 0.298, xlate6.xqd2 | 0.301, xmaster2.xqh1 | 0.307, xmaster2.xqh1 | 403.2 |
| latch tails 8.75 % lower (429 and 214 uA) | 0.2961, xmuxo.xqa2 | 0.2981, xmuxe.xqb2 | 0.2998, xdiv5.xqmh2 | 430.1 |
| three emitters, latch tails 4 % lower, mux and div2 tails 4 to 5 % lower | 0.288, xlate6.xqd2 | 0.290, xdiv5.xqi2 | 0.3036, xmaster3.xqh2 | 379.1 |

The results are in results/treefind-*.txt and the attempts in results/attempts/tree_vbc-*.txt, crossed_tree_ss_cold_high-*.txt and crossed_tree_ff_passive_wcs-*.txt.

Three emitters take out less than the collector resistance suggests. The rank 1 masters' hold pairs are then the worst in the 200 ps launch, where the lanes move while the masters hold, so their figure follows the latch swing and the glitch on the held outputs rather than the collector drop. The lower tails alone bring every latch under the 4:2 mux inputs and the first divider, at all three corners, and they keep the openings. That change meets the bound where it failed, with 0.2 mV to spare at ff_passive_wcs on the divider, which it leaves as it is. The tree bench also ran error-free with it at tt, ss_cold, ff_cold, ff_hot_low and ss_passive_bcs, with the largest internal Vbc 0.251 to 0.284 V and 365 to 405 mV of opening (results/treefind-vtail-CORNER.txt). It is not in the cells, since the lane and the off-state bench were not run on it.
