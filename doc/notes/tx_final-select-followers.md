# tx_final: select followers in short mode

Each final mux takes its select from its own emitter-follower pair on the internal clock. All three pairs pulled down with HV units from nbh_clk, which never switches, so in short mode the pre and post followers kept drawing 0.4 mA a side (1.6 mA for the two segments) while their muxes, latches and predrivers were off.

The pre and post select followers are now a separate subcircuit (switched_follower) whose pull-downs are LV units on nbl_tap, the line that already turns off the tap latches, muxes and predrivers. Each LV unit sits under an HV nMOS whose gate is the clock buffer's `cascode` node. The HV device keeps the LV drain low while the line is off, since the follower emitter floats up toward the clock level, and a 100 kohm rhigh bleeder on each source pulls it further down. With the data path off, benches/tx_final.py finds no LV device above the vdd across the DCC inverters (1.262 V at ff_cold). The main select follower stays on nbh_clk.

The follower current is unchanged (four units, 0.4 mA a side), so the select edges and the segment skew are as before. nbl_tap carries eight more units.
