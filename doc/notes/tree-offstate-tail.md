# cml_latch and cml_mux2: LV tail over 1.32 V when switched off

The off-state run (`benches/offstate.py`) at the ff process with vcc 2.625 V
and 105 C put 1.387 V across the LV nMOS tail of cml_latch and 1.374 V across
cml_mux2's, with nbl_dp off and the followers still biased. With the clock
input's high side at vcc, the follower sits at vcc less one Vbe, and the pair
emitters float a leakage Vbe below that. A small HV nMOS sink on the tail
node, gated by the always-on nbh line, gives the pair about 19 uA to hold the
node. The tail now sees 1.30 V at that condition. An 8 uA sink gave 1.327 V
and was not enough. The sink adds about 4 % to a running latch's tail.
