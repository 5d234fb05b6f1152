# Tree bench start

## Failure

At ff_passive_wcs (ff MOS, bcs HBTs, wcs resistors and capacitors, 27 C, nominal supplies) the tree bench's clock run found no operating point: direct Newton, dynamic and true gmin stepping, source stepping and ngspice's transient operating point all failed, the last with a time step too small at xtree.xdiv5.xqf1 (results/crossed/tree-ff_passive_wcs.txt).

## Cause

The operating point is marginal at every corner, not only at this one. From the all-zero guess, the first Newton iterations give NaN in the HBTs' self-heating ("the temperature limiting function received NaN"), and dynamic gmin stepping fails in the clock run at tt, ss_hot, ss_cold, ff_cold and all four crossed corners. At the locked corners true gmin stepping or source stepping then finds a point, and that point has both dividers in their balanced state (ck2g5 17 mV and ck1g25 6 mV apart at ff_passive_wcs, where a settled divider gives 240 mV). At ff_passive_wcs every method fails.

Decks cut down from the clock run at ff_passive_wcs, 5 ps long, each one ngspice run (schematic, build/run-treefind/opdiag):

| deck | operating point |
|---|---|
| one div2 alone | found at once |
| both div2, the second clocked by the first | NaN, then found by true gmin stepping, balanced |
| the tree with only its dividers | none |
| the whole bench, as run | none |
| the whole bench, `.option noopiter`, `gminsteps=100`, `srcsteps=100` or `gmin=1e-10` | none |
| the whole bench, `optran 0 0 0 1p 2n 1n` (transient operating point with supply ramp) | none |
| the whole bench, the clock source started in its other phase | found by true gmin stepping, balanced |
| the whole bench, `.nodeset` on the four latch outputs of each divider | none |
| the whole bench, `.nodeset` on every node from a 6 ns run started with `uic` | found by direct Newton, in 1.7 s, dividers settled |
| the whole bench, `.nodeset` on the divider and bias nodes only | found after NaN, balanced |

Self-heating is not the cause: with selft=0 on every tree HBT the dividers-only deck still fails every step before the transient operating point. The dividers' two latch loops give the circuit a balanced solution beside its two stable ones, and from zero Newton either wanders into NaN or lands on the balanced one. The wcs resistors raise each latch's loop gain, which is where it fails first. One divider alone converges at once, and the failure starts once the second divider is clocked from the first. Whether the q buffers that left the divider at the energy cuts had kept the point within reach was not run.

## Fix

A complete nodeset from a settled state gets the point at every corner tried. The bench's start can do this without any change to the circuit: a first run of 6 ns from `uic` with every node saved, the state of every node 5.98 ns in, late in a ck5 high phase where the clock stands as it does at the operating point, written as `.nodeset` lines into the clock run and both data runs. The diff on benches/tree.py is build/run-treefind/start-tree.diff. This also removes the drift of the nbl lines that the dividers' start from their balanced state used to cause in the measured window (tree-bias-settling.md), so figures from the two starts differ by a few millivolts.

| run (schematic, copy of the tree with the new start) | result |
|---|---|
| ff_passive_wcs, results/treefind-start-ff_passive_wcs.txt | 0 errors in 96 bits, 446.0 mV opening, largest internal Vbc 0.314 V (xback26.xqd1) |
