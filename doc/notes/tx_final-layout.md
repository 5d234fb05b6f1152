# tx_final: the drawing and what its extraction changed

## Drawing

`layout/tx_final.py` places the kit's PCells (npn13G2, nmos, nmosHV, pmos, rppd, rhigh, cmim, ptap1,
ntap1) in six rows, from the bottom: the DCC DAC and its code inverters, the input stage with its
terminations, bias, cascodes and the ck5o driver, the clock driver with the select and latch-clock
followers, the even latches, the final muxes and the odd latches. The muxes sit between the two latch
chains that feed them, and the clock row sits directly below the even latches. Each row stands on a substrate-tap strip that is tied to the ground track of the
channel below it, and the inverters' pMOS stand in an nwell with its own well-tap strip on vdd.

Every device terminal rises on its own Metal2 stub to a Metal3 track of its net in the channel above
its row. A net that reaches more than one channel runs on a Metal4 trunk whose x is written in the
script (`TRUNKS`), chosen next to the net's pins in both channels. The track order of each channel is
written in the script too, with the two sides of every pair on neighbouring tracks; nets of the same
kind that lie apart along a row share one track. The script refuses stubs of two nets closer than
0.8 um and shared tracks whose pieces come within 1.2 um, and `LAYOUT_PLAN=1` prints each net's span in
each channel, from which the trunks were placed. The three MIM capacitors sit over the input row's
channel and reach their tracks on Metal4 drops. The latch bleeders and loads and the mux bleeders
and loads lie in a lane above their row's devices, where the stubs below pass over them. The block is
312 by 248 um (87,120 um2 in `signoff run signoff/tx_final.toml`).

One npn13G2 at Nx=3 and one at Nx=4, with each other device kind, were drawn and checked through
signoff's LVS before the block: both matched. Every tail is drawn in 8 um fingers, as many as the
schematic's m, because a first drawing in 4 um fingers ran 13 % low (tx_final-tail-fingers.md).

## Checks and extraction

signoff's DRC (the kit's deck and the maximal deck) finds no violation, and its LVS matches 214
devices and 27 ports. The capacitance-only extraction (`make extract`) writes each MOS finger as a
device, 563 in all, against 214 in the schematic. With the first drawing (715 devices), a bench of
tx_final alone spent 881 CPU s at tt against 176 s on the schematic, and a lane's training ran about
seven times slower.
`tools/merge_fingers.py` writes fingers with the same terminals, width and length as one device with
m, which is the netlist that signoff and the benches simulate (`extracted` in both configurations).
With the first drawing, the merged and unmerged netlists gave the same figures at tt to 0.1 ps and
0.02 % of duty, in 279 against 881 CPU s (results/final-merge-check-*.txt).

## Wiring against the estimates

`tools/net_caps.py` sums the extraction's capacitors on each net (results/tx_final-net-caps.txt, the
drawing of commit 6a7b4ec). The figure is a side; the differential column adds the coupling within the
pair once more, as a differential swing sees it twice.

| net | schematic estimate (fF) | extracted (fF) | differential (fF) |
|---|---|---|---|
| clk5 input | 10 | 9.8 to 11.3 | 12.7 |
| buffer (DCC stage output) | 5 | 28.2 to 29.0 | 33.4 |
| ck5o | 10 | 9.5 to 10.4 | 12.0 |
| clock bus | 20 | 31.5 to 32.6 | 38.1 |
| select lines | 5 | 19.0 to 22.3 | 22.8 to 24.8 |
| latch clocks | 10 | 30.6 to 37.5 | 37.3 to 43.8 |
| latch outputs to the muxes | 5 | 21.4 to 33.8 | 26.4 to 37.9 |
| mux outputs | 5 | 11.4 to 13.2 | 12.9 to 13.8 |

Every estimate inside the block was low except those of the nets at its edge (clk5, ck5o, e and o).
The largest nets are those that leave their row: the clock bus to fourteen follower bases, the latch
clocks to three latches each, and the latch outputs that reach a mux in the next row. The drawing was
changed three times to shorten them. The follower bases moved beside the clock driver (the clock bus
went from 55 to 37 fF), the mux loads moved over their collectors (mux outputs from 17 to 11 fF), and
the track pitch went from 1.0 to 1.4 um, which took 10 to 16 % off the clock pairs.

## Edges into the predrivers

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

## Before and after, at the four corners

Schematic with estimated wire loads against the extracted block as it now stands. The mux edge into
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
