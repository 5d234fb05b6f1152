# tx_final at the crossed corners

benches/tx_final.py runs the final muxes, their latches and the 5 GHz clock buffer with the predrivers and driver followers as load, over DCC codes 32, 0 and 63, two data runs, the data path off and short mode.

## Results

Schematic, flat tx_final with its bleeders and the predriver's cascode gate follower, run by tools/crossed.py (results/crossed/tx_final-*.txt) at commit 13fd50b with uncommitted changes to the driver's output sense sources and the core-slot scheduler, which commit c731a94 holds:

| corner | errors / bits | mux edge, worst | duty over codes | largest internal Vbc | smallest Vce | CPU s |
|---|---|---|---|---|---|---|
| ss_cold_high | 0 / 369 | 20.7 ps | 43.3 to 56.0 % | 0.314 V (xprdmain.xq2) | 0.554 V | 276 |
| ff_hot_low | 0 / 369 | 18.6 ps | 42.1 to 57.1 % | 0.272 V (xprdpost.xq2) | 0.398 V | 266 |
| ff_passive_wcs | 0 / 369 | 17.9 ps | 41.3 to 57.9 % | 0.328 V (xprdpost.xq2) | 0.447 V | 230 |
| ss_passive_bcs | 0 / 369 | 20.6 ps | 43.6 to 55.7 % | 0.269 V (x1.xmux_post_q3) | 0.517 V | 257 |

In every run, idle and short mode included, the largest Vce is 0.99 to 1.14 V, the largest reverse Vbe 0.46 V and the largest LV device voltage 1.262 V (x1.xmj5 at ss_cold_high), within 1.4 V, 1.0 V and 1.32 V. Duty at code 32 is 49.86 to 49.88 %. The internal Vbc misses 0.3 V at ss_cold_high and ff_passive_wcs, on the predrivers (below).

## Predriver base-collector

All three predrivers reach the same internal Vbc within 1 mV: 0.314 V at ss_cold_high and 0.327 to 0.328 V at ff_passive_wcs, against 0.3 V while data runs. Before the cascode gate follower the worst was 0.299 V at ss_cold_high, in a final mux, and 0.306 V at ff_passive_wcs on the pre predriver. The base sits at vcc when its side is on (within 7 mV in the data runs), so the internal Vbc is the collector drop plus the drop in the collector resistance. The collector drop reaches 279 mV at ss_cold_high and 300 mV at ff_passive_wcs, where the 74 ohm load was sized for 245 mV at 3.3 mA.

The follower puts the cascode gate one Vbe under vcc, 1.77 V at ss_cold_high and 1.73 V at ff_passive_wcs, where the old divider put it at 0.6 vcc (1.58 and 1.50 V). The LV tail's drain rises with it. An operating point of one predriver with its input held (a_n at vcc, a_p 300 mV under it, bias units and follower load as in the bench, schematic), run once beside the predriver as it stood before commit f48b164 and not kept as a bench, gave at ff_passive_wcs a collector drop of 285 mV against 266 mV with the old divider, a tail drain of 0.587 V against 0.408 V, and a static internal Vbc of 0.317 V against 0.296 V. At ss_cold_high it gave 265 against 247 mV and 0.302 against 0.281 V. The higher tail drain gives the 33-unit LV tail about 7 % more current than with the old divider, and the added drop goes straight into Vbc. The remaining 11 to 12 mV up to the bench's figure comes from the transient runs.

Both failing corners have wcs rppd, which raises the drop for a given current. ff_passive_wcs adds ff MOS and the bcs HBT model at 27 C, a pairing that no locked corner makes, and the share of each was not separated. To clear 0.3 V, the collector drop at ff_passive_wcs must come down by 30 mV or more, for example with a tail whose current does not follow its drain voltage (a longer LV tail device, or a mirror reference at the same drain voltage), or with a lower load. Neither was run, and the predriver belongs to the driver's owner.

## ss_passive_bcs: operating point

At ss_passive_bcs (ss MOS, wcs HBT, bcs rppd and MIM at 27 C) the three duty runs reach their operating point only with `.options rshunt=1e9` (1 Gohm from every node to ground), which benches/tx_final.py tries after a failed operating point and reports on stderr. The data runs did not need it. Without the shunts the first deck stops with "timestep too small" at the initial time point, with the kit HBT's temperature limiting function receiving NaN on the diode-connected device that sets the amplifier cascode base (tx_final-idle-op.md describes the same failure at tt). The same deck, cut to an operating point, converges with the shunts, so the circuit has an operating point and the failure is in reaching it. A start from power-up at this corner, which the lane would show, was not run.
