# tx_final: clock buffer stage breakdown

In the first draft of the clock buffer the pair bases were driven through emitter followers and the loads were tied to vcc. The pair emitters would then sit two Vbe below vcc, so the transistor that is off would see its collector at vcc and a Vce of about 1.75 V at tt and nearly 2 V at ss_cold, well past the 1.4 V limit of npn13G2.

The buffer stages instead take collector-level inputs directly on the top pair. Under the pair is a common-base npn13G2 whose base sits one Vbe below vcc (the `cascode` node), and the LV tail is below that. The largest Vce in the cell is 1.19 V (ss_cold), and the buffer tail nodes sit near 0.8 V at tt.
