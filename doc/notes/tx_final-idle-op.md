# tx_final: operating point with the data path off

With nbl_dp and nbl_tap at gnd, the emitter and tail nodes of every latch and mux are held only by junction leakage. At tt the operating point failed with a timestep-too-small error after the kit HBT's self-heating node received a NaN. It failed with the outputs unloaded and in one run with predrv cells on the outputs, and it converged at the other three corners and with follower loads.

Each latch and mux tail was then given a rhigh bleeder of about 100 kohm to gnd, which passes a few uA through the cell while its line is off and a few uA of extra tail current while it is on. The failing case converges again. The mux tail bleeders are now about 26 kohm, for the off-state limit (see the note on the select followers and mux tails with the tap line off). Note that even the active deck reaches its operating point only through gmin stepping, so a convergence failure in a larger deck need not point at this cell.
