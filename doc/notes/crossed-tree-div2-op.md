# Tree bench at ff_passive_wcs: no operating point

At the crossed corner ff_passive_wcs (ff MOS and HBTs, wcs resistors and capacitors, 27 degrees C,
nominal supplies) the tree bench's clock run stops before its first time point: ngspice reports a
time step too small in the operating point, at xtree.xdiv5.xqf1, the clock follower of the first
div2 (results/crossed/tree-ff_passive_wcs.txt, commit c274b05). The same corner ran at the landing
before, with 0.324 V of latch internal Vbc, and the three other crossed corners and the four locked
corners run on the present tree.

The divider lost its q buffers at this landing, and the 20 latches at 1.25 GHz moved to
cml_latch_slow, which changes the load on the clock lines and the bias currents at power-up. Which
of the two stops the operating point was not found. The locked corners, the lanes and the other
crossed corners are clean, so the row stays pending as crossed_tree_ff_passive_wcs until the
operating point is found, for example from the settled state of another corner.

## Cause

The operating point of the tree bench is marginal at every corner: from the all-zero guess the first Newton iterations give NaN, dynamic gmin stepping fails at every corner, and where a point is found it has both dividers in their balanced state. At ff_passive_wcs every method that ngspice has fails, with or without self-heating, with the clock source in either phase only by luck. A nodeset on every node from a short run started with `uic` gives the point by direct Newton, with the dividers in a settled state, and the bench's start can be changed to make one without touching the circuit (tree-bench-start.md). With that start the corner runs with 0 errors in 96 bits and 446.0 mV of opening, and fails only on latch internal Vbc, 0.314 V on xback26.xqd1 against 0.3 V (results/treefind-start-ff_passive_wcs.txt, schematic, on a copy of the tree).
