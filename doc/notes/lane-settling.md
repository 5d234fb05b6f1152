# lane: settling after power-up

The lane starts from power-up with the clock held (lane-operating-point.md), and a separate settling run without the channel gives the pads' levels, to which the channel's 100 nF coupling capacitors are charged by `.ic`.

## What settles, and how long it takes

One settling run at ss_hot was carried on to 400 ns (the lane's settling deck with the ss_hot codes 22 and 4-31-15, clock held, data path enabled, schematic, run outside the project):

| node | 10 ns | 20 ns | 40 ns | 80 ns | 160 to 400 ns |
|---|---|---|---|---|---|
| txp | 2.2835 V | 2.1260 V | 2.0076 V | 1.9962 V | 1.9953 V |
| driver main tail (xdrv.tm) | 0.8718 V | 0.7502 V | 0.6823 V | 0.6762 V | 0.6757 V |
| temperature rise, hottest driver follower | 1.53 K | 6.44 K | 9.68 K | 10.31 K | 10.33 K |
| temperature rise, tx_final mux pair | 0.98 K | 6.34 K | 8.12 K | 8.19 K | 8.19 K |

118 mV of txp's 131 mV of error is gone between 20 and 40 ns, and the rest by 80 ns. This was first put down to the HBT temperatures following the bias lines, but the kit's thermal network (rth times cth) is about 5 ns, so the temperatures follow the driver's currents and do not set the pace.

Runs of the lane's settling deck at ss_hot with every node saved, made for the design review (section Review of the corners landing), put the slow node on the gate of the driver's main tail switch (gm). The tail-switch gates (gm, gp, gq) are fed from rppd dividers of about 22 kohm with no decoupling, and gm drives the 800 um HV gate of the main switch, which gives about 17 ns. In those runs gm was 1.303 V at idle exit and 1.463 V at the end of the lane's window, against 1.578 V settled, the main DAC drain 0.26 to 0.37 V against 0.44 V, and the main tail 8.95 to 9.56 mA against 9.745 mA. The pads settle with that tail current.

## The coupling capacitors

With a 20 ns settling run the coupling capacitors were charged from pads 131 mV above their final level at ss_hot. Through 50 ohm at each end their charge moves with a 10 us time constant, so for the whole lane the pads sat about 65 mV high and the far end about 65 mV low: the far-end common mode read 1.19 to 1.20 V in the ss_hot lanes against the receiver's 1.25 V. The settling run is now 80 ns (SETTLE_NS); it steps at up to 100 ps with the clock held, and cost 87 to 94 CPU s in the four lanes at commit ec1118a (36 to 39 s for 20 ns).

## The hold

A 12 ns hold (commit 77ea01b) moved the comparison window 8 ns nearer power-up, and at ss_hot and ss_cold the eye read lower (model-lane-agreement.md). The hold is back at 20 ns (CLOCK_HOLD_NS), which is also the clock-start bench's.
