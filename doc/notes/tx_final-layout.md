# tx_final: the drawing and what its extraction changed

## Drawing

`layout/tx_final.py` places the kit's PCells (npn13G2, nmos, nmosHV, pmos, rppd, rhigh, cmim, ptap1,
ntap1) in six rows. Each row stands on a substrate-tap strip tied to the ground track of the channel
below it, and every device terminal rises on its own Metal2 stub to a Metal3 track of its net in the
channel above its row. A net that reaches more than one channel runs on a Metal4 trunk whose x is
written in the script (`TRUNKS`), and `LAYOUT_PLAN=1` prints each net's span in each channel, from
which the trunks were placed.

| row, from the bottom | devices |
|---|---|
| dac | DCC DAC unit cells, steering switches, code inverters in their nwell |
| even | latches e1 to e4 |
| odd | latches o1 to o5 |
| input | ck5o driver, input terminations, input stage, DAC cascodes, cascode bias |
| clock | clock driver, the six followers with their sinks, the tap segments' unit sinks |
| mux | pre (drawn mirrored), post and main muxes |

The order follows the nets that set the mux edges. The input stage lies directly under the clock
driver, so the buffer nodes reach it on 49 and 52 um trunks. The clock driver stands among its six
followers, and the select followers stand directly under the select pairs of their muxes, one row
down, on trunks of 61 to 64 um across the mux row (72 to 81 um in the earlier drawing, two rows
away). The pre mux is drawn mirrored so that its select pair faces that of post. The muxes form the
top row, so that their outputs leave the block straight up. The latch outputs pay for this: they run
from the latch channels up across the input and clock rows to the muxes on trunks of 130 to 190 um,
where the earlier drawing had the latch rows around the mux row. The latch clocks run down from the
clock channel on trunks of 93 to 126 um (115 um in the earlier drawing).

The block is 313 by 259 um, from -7.0 to 306.0 um and from 0 to 258.6 um in build/layout/tx_final.gds
(80,952 um2 in signoff's area figure), with the three MIM capacitors inside it, over the input
channel. The earlier drawing was 353 by 247 um (87,191 um2) with its 10 um MIM outside the rows, and
this note gave 312 by 248 um, the rows alone. The rows are fuller than before, but the six channels
still take about 190 of the 259 um of height.

## Tracks and pairs

Each channel lists its nets from the bottom up, and the nets that load a fast edge come first, since
a track high in its channel gives every pin of its net a long stub: the mux outputs at the bottom of
the mux channel, the clock bus at the bottom of the clock channel and the buffer nodes at the bottom
of the input channel. Bias lines and supplies lie above them. The two sides of every pair lie on
neighbouring tracks, their order alternates between the channels that a pair crosses, and their trunks
stand side by side, 2.7 to 4 um apart. Where one side of a pair had a neighbour that the other lacked,
a bias line or a vcc track now lies on the other side (nbl_dp under e and o, vcc over even_master).
Pairs whose pins lie unevenly along a channel (`MATCHED`: clk5, ck5o, e, o, the first latch outputs
and the select sinks) get tracks of equal span. The script refuses stubs of two nets closer than
0.8 um, shared tracks whose pieces come within 1.2 um, and Metal4 of two nets that pass each other
closer than 2.6 um between signal lines.

## Ports

Every port lies on the block's edge.

| ports | edge | layer |
|---|---|---|
| pre_p, pre_n, post_p, post_n, main_p, main_n | top, rising from the bottom of the mux channel | Metal4 |
| clk5_p, clk5_n, ck5o_p, ck5o_n, nbh_clk, vcc | left, input channel | Metal3 |
| dcc0 to dcc5, nbl_clk, vdd, gnd | left, dac channel | Metal3 |
| e_p, e_n, nbl_dp | left, even channel | Metal3 |
| o_p, o_n | left, odd channel | Metal3 |
| nbl_tap | left, mux channel | Metal3 |

The vcc and gnd tracks of every channel run from edge to edge onto Metal4 supply trunks on both sides
of the block, gnd outermost.

## Checks and extraction

`signoff run -j 2 signoff/tx_final.toml --only drc,lvs,pex` on this drawing: DRC (the kit's deck and
the maximal deck) finds no violation, and LVS matches 214 devices and 27 ports. The capacitance-only
extraction (`make extract`) writes 563 devices, which `tools/merge_fingers.py` writes as 214, with
2456 fF of wiring in all against 2155 fF in the earlier drawing. With `tests/faults/missing_via.patch`
applied to a copy of the tree under build/, LVS fails with 128 nets in the layout against 125 in the
schematic.

## Wiring against the estimates

`tools/net_caps.py` sums the extraction's capacitors on each net (results/tx_final-net-caps.txt, this
drawing). A figure is a side, p and n.

| net | estimate (fF) | earlier drawing (fF) | this drawing (fF) |
|---|---|---|---|
| clk5 input | 10 | 9.8, 11.3 | 20.5, 20.3 |
| buffer (DCC stage output) | 5 | 28.2, 29.0 | 27.4, 27.7 |
| ck5o | 10 | 9.5, 10.4 | 10.1, 10.2 |
| clock bus | 20 | 32.6, 31.5 | 25.2, 26.1 |
| select_pre | 5 | 19.0, 22.1 | 12.7, 12.6 |
| select_main | 5 | 21.1, 19.4 | 16.9, 16.4 |
| select_post | 5 | 22.3, 22.2 | 13.6, 13.3 |
| latch clocks | 10 | 30.6 to 37.5 | 34.3 to 38.1 |
| latch outputs to the muxes | 5 | 21.4 to 33.8 | 35.7 to 47.9 |
| mux outputs | 5 | 11.4 to 13.2 | 8.6 to 9.4 |

The earlier drawing is that of commit 6a7b4ec, unchanged up to this one, with the figures of its
extraction. The clock
bus, the select lines and the mux outputs, which the mux edges see, went down by 17 to 43 %. The
latch clocks changed by -7 to +25 %, the latch outputs rose by 19 to 75 % on their long trunks, and
clk5 doubled, because its port now runs across the ck5o driver to the left edge, where the earlier
drawing left it inside the channel.

## Balance of the pairs

The second table of results/tx_final-net-caps.txt lists every pair of the extraction, with the
difference between its sides in percent of the smaller side. In the earlier drawing nine pairs
differed by more than 10 %, clk5 by 16.3 % and select_pre by 15.9 % the most. In this drawing the
largest difference is 8.9 % (0.77 fF on post), and the clock bus differs by 3.4 %.

## The final muxes and the DCC range at the four corners

`benches/final.py` holds tx_final alone with the predrivers' measured input capacitance on the mux
outputs. Before: the earlier drawing's extraction, made from layout/tx_final.py as it stood at commit
1484c32 and run from a copy of the tree that holds it (results/final-committed-*.txt). After: this drawing's
extraction (results/final-drawn-*.txt). The mux edge is the largest of the three muxes, and the
segment skew is the spread of the mean edge times of the three select clocks.

| figure | drawing | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| largest mux edge, 20 to 80 % (ps) | earlier | 20.8 | 26.3 | 22.0 | 17.8 |
|  | this | 20.5 | 25.8 | 21.5 | 17.5 |
| main mux edge, mean (ps) | earlier | 20.50 | 25.62 | 21.34 | 17.50 |
|  | this | 19.94 | 25.00 | 20.72 | 16.98 |
| duty at the mux select, DAC low end (%) | earlier | 41.20 | 39.84 | 42.54 | 42.29 |
|  | this | 41.45 | 40.12 | 42.76 | 42.49 |
| duty at the mux select, DAC high end (%) | earlier | 58.09 | 59.52 | 56.91 | 56.95 |
|  | this | 57.55 | 58.95 | 56.38 | 56.47 |
| segment skew (ps) | earlier | 0.54 | 0.88 | 0.95 | 0.38 |
|  | this | 0.45 | 0.35 | 0.15 | 0.48 |
| bit errors | earlier | 0 | 0 | 0 | 0 |
|  | this | 0 | 0 | 0 | 0 |
| bits compared | earlier | 231 | 231 | 231 | 225 |
|  | this | 225 | 231 | 231 | 225 |
| current from vcc (mA) | earlier | 22.44 | 21.72 | 20.31 | 23.39 |
|  | this | 22.43 | 21.72 | 20.31 | 23.38 |

The largest edge came down by 0.3 to 0.5 ps and the mean by 0.5 to 0.6 ps at every corner, and the
segment skew fell to 0.35 ps at ss_hot and 0.15 ps at ss_cold. The DCC range narrowed by about 0.5 %
at each end and still passes 45 to 55 % at every corner. final_mux_edge (at most 25 ps) still fails at
ss_hot, at 25.8 ps, where the mux output pole into the predrivers' 127 fF is most of the edge, and
the row stays in `signoff/pending`.

## Drawings tried

Select followers drawn in the mux row beside their select pairs, with the clock bus run along the mux
channel to reach them, more than doubled the clock bus and slowed every mux edge; the followers now
stand under the select pairs and the bus stays in the clock channel. A first version of this floorplan
listed each channel's nets in schematic order, which left the clock bus in the middle of its channel
with long stubs to its sixteen pins, and it came out above the earlier drawing's; putting the nets
that load fast edges at the bottom of their channels brought it below. Tracks left in the mux and
even channels from an earlier row order had no pins, but the trunks of their nets still ran to them,
which lengthened the odd latch outputs and the latch clocks until they were removed; the script now
refuses a track with no pin below it. Two pins of one net 0.11 um apart gave two overlapping Via2
cuts (V2.a), so close pins of one net now share one stub. With the input stage beside the DAC, a
ground strap landed on the end of the input stage's tap strip and made a Metal1 notch (M1.b), which a
strip starting 1 um further on removed; that arrangement was not kept.

## Edges into the predrivers, earlier drawing

The mux edge into the real predrivers (`benches/final.py --predrivers`) grew with extraction. At
ss_hot the schematic gave 25.6 ps at most (24.71 ps mean), and the drawing 29.1 ps with the mux loads
of the schematic (105 ohm at 1.79 mA). The muxes now run at 2.24 mA into 84 ohm, the same 190 mV,
which gives 26.8 ps at ss_hot. Faster clock and select edges and a 70 ohm mux, tried together in the
extracted netlist for 2.1 mA more, still gave 25.6 ps, since the predriver's Nx=10 input pair, whose
base-collector capacitance its gain multiplies, is most of the load. The row stays pending with these
attempts (results/attempts/final_edge-1.txt to -3.txt).

The DCC range at the mux select widened with the extra wiring on the buffer nodes, from 41.3 to 57.9 %
on the schematic at ss_hot to 39.8 to 59.5 % extracted (`benches/final.py`), and it still passes 45
to 55 % at every corner.

## Schematic against the earlier drawing, at the four corners

Schematic with estimated wire loads against the earlier drawing's extraction. The mux edge into
the real predrivers is largest of the three muxes over transitions after two equal bits (schematic:
`benches/tx_final.py` by hand, main mux only, doc/notes/final-bench.md; extracted: the blocks bench of
the clean-clone run at commit 34531ff). The duty is that of ck5o at DCC codes 0, 32 and 63 in the blocks
bench, and the lane's far-end eye that of the clean-clone runs at commits b62a1bf (schematic) and 34531ff.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| mux edge into the predrivers, schematic (ps) | 19.1 | 25.6 | 21.0 | 14.4 |
| the same, extracted (ps) | 19.7 | 26.9 | 21.0 | 15.0 |
| ck5o duty at codes 0, 32, 63, schematic (%) | 42.6, 49.8, 56.5 | 41.5, 49.8, 57.6 | 43.4, 49.8, 55.7 | 43.5, 49.8, 55.6 |
| the same, extracted (%) | 41.6, 49.9, 57.5 | 40.5, 49.9, 58.7 | 42.7, 49.9, 56.6 | 42.5, 49.8, 56.6 |
| lane far-end eye, schematic (mV, UI) | 142.9, 0.778 | 131.3, 0.817 | 136.3, 0.792 | 183.1, 0.787 |
| the same, extracted (mV, UI) | 156.2, 0.793 | 133.6, 0.822 | 138.0, 0.793 | 185.1, 0.790 |
| lane energy, long mode, extracted (pJ/bit) | 26.59 | 22.70 | 21.38 | 31.51 |

The lanes keep 0 errors in 127 bits at every corner. Their eyes grew a little: the muxes now run at
2.24 mA, and at tt the logic chose pre_code 2 and main_code 33 where it chose 1 and 34 on the
schematic. The long-mode energy rose by 0.3 to 0.4 pJ/bit, most of it the muxes' 1.35 mA.

## Estimates of the blocks that stay schematic

The tree's estimates are of the same kind and as low: 5 to 10 fF a side on its CML pairs between
cells, none on the pairs inside its 4:2 and 8:4 ranks, and 20 and 40 fF on ck2g5 and ck1g25, which
clock 9 and 24 cells. Scaled from the nets above, 20 fF a side on every CML pair between neighbouring
cells and 10 fF plus 5 fF a cell on each clock (ck5 15, ck2g5 55 and ck1g25 130 fF) were tried in
`top/tree.spice` (commit bdc02a8). By hand the tree bench kept 0 errors and 385 to 422 mV of opening at
ss_cold and ff_cold, but in the clean-clone run of that commit the ss_cold lane's 40 ns settling run
stopped at 8.2 ns with a time step too small on one of the driver's idle pairs, while the lanes at the
other corners passed (results/attempts/tree_wire_loads-1.txt). The tree keeps its old estimates, and
the scaled ones stand in `signoff/pending` as finding_tree_wire_loads.

## Operating point at code 0

In the first clean-clone run with the drawn block, the blocks and lane benches' duty run at DCC code
0 found no operating point at tt, even with the 1 Gohm shunts of `tx_final.simulate`: the HBT
self-heating of a retiming latch went to NaN in the first Newton steps. Code 32 converges, and the
code-0 run converged from a `.nodeset` of its operating point. `tx_final.simulate_started` now makes
that start when a run's own operating point fails, in the blocks, lane and tx_final-alone benches.
