# Shared clock followers in the tree

Every cml_latch and cml_mux2 takes its clock or select through its own follower pair at one nbh unit a side, 64 followers in all, and with the 32 tail keepers they draw 7.3 mA at tt from the always-on nbh_clk line, in idle too. A version with one follower pair on each clock was simulated and is not in the tree.

## Design that was tried

The cells took their clock and select pairs straight from a line one Vbe below vcc. A follower pair with eight HV sink units a side drove the ck1g25 line (24 pairs and 60 fF of wire a side), and one with four units drove the ck2g5 line (eight pairs and 30 fF). The keepers stayed on the tails. ck1g25 then carried one follower pair in place of 24, and its wire estimate fell from 40 to 10 fF a side.

In benches/tree.py (schematic, on top of the two other cuts of tree-power.md) it held every figure of the tree:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tree_vcc_ma (without the change) | 21.90 (26.31) | 21.03 (25.38) | 20.45 (24.87) | 22.91 (27.42) |
| tree_errors / tree_bits | 0 / 96 | 0 / 96 | 0 / 96 | 0 / 96 |
| eo_delay_ps (without the change) | 60.0 (54.7) | 79.7 (72.9) | 65.9 (59.6) | 44.4 (40.3) |
| max_vbc_v (without the change) | 0.294 (0.291) | 0.306 (0.303) | 0.299 (0.295) | 0.285 (0.279) |
| ck1g25 line edge, 20 to 80 % (ps) | 37 | 48 | 42 | 29 |

benches/r1_clock.py `--only rank1`, with the masters closing on the line after the follower, gave 158.4 ps of hold and 629.6 ps of setup at ff_cold and 531.6 and 217.2 ps at ss_cold, within 2 ps of the version without the change.

## Failure

`python3 benches/lane.py --corner ss_cold` with this version stopped in its 40 ns settling run at 8.24 ns (timestep too small at xslice.xdrv.xqiqn2, after "The temperature limiting function received NaN", results/lane-tree-power-ss_cold.txt). The same settling deck with the tree cells and tree.spice of commit 1484c32, and with the two other cuts alone, ran to 40 ns. The settling run powers up from zero with uic, and in the deck with the two other cuts alone nbh_clk swings down to -0.85 V and ck1g25_p up to 2.67 V (vcc 2.375 V) in the first 1.3 ns. The shared followers take 40 of the 64 unit gates off nbh_clk, which changes that start, and the driver's post idle pair is where the run then fails. That cause is not proven. The tree's wire loads scaled to the tx_final extraction stopped the same settling run at ss_cold (doc/notes/tx_final-layout.md), so this start is sensitive to the tree's loads in general.

## Open

The line sizes above need the slice's power-up to be made robust first, for example with the bias cell holding nbh_clk through the ramp. benches/offstate.py ties every `_p` and `_n` port to vcc, so for cells without their own followers it would read the clock pair bases a Vbe higher than the line holds them (1.995 V across the LV tail at ff_hot_high in that tie), and it needs a case with the line in front of the cell before this version can be judged there.
