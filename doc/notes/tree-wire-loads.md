# Tree wire loads

## Failure

The tree's wire loads are estimates: 5 to 10 fF a side on some CML pairs between cells, none on the others, and 10, 20 and 40 fF on ck5, ck2g5 and ck1g25. The drawn tx_final's extraction gives 21 to 38 fF on pairs and clocks of the same kind (tx_final-layout.md). Scaled loads in top/tree.spice at commit bdc02a8 kept the tree bench error-free, but the ss_cold lane's settling run stopped at 8.157 ns with a time step too small at one of the driver's idle pairs (results/attempts/tree_wire_loads-1.txt).

## Trials on the present tree

The same loads, 20 fF a side on every CML pair between neighbouring cells and 130, 55 and 15 fF on ck1g25, ck2g5 and ck5, were put on a copy of the present tree, which has cml_latch_slow at 1.25 GHz and no div2 q buffers, and the lane was run with the committed extraction of tx_final (schematic tree, results/treefind-wl2-lane-*.txt).

| figure | ss_cold, clean-clone run at 3abf9dc | ss_cold with the loads |
|---|---|---|
| bit errors of 127 | 0 | 0 |
| far-end eye height (mV) | 129.5 | 129.2 |
| far-end eye width (UI) | 0.783 | 0.782 |
| energy, long mode (pJ/bit) | 19.31 | 19.30 |
| data-path nodes not settled when the window opens | 4 | 4 |

The settling run ran to its end. The stop at bdc02a8 was at the driver's idle pair, which the tree's loads do not reach, and its cause was not found.

## Open

The tree bench with these loads and the lane at tt and ff_cold were not run on the present tree. The loads stay out of top/tree.spice until they are.
