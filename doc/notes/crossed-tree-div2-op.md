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
