# tx_final: select followers in short mode

Each final mux takes its select from its own emitter-follower pair on the internal clock. The main select follower sinks from HV units on nbh_clk, which never switches. In the cell as it stands, the pre and post select followers sink through LV units on nbl_tap under HV cascodes (switched_follower), which leaves an LV device over its limit while the tap line is off (see Failure). The version described here, with the pre and post followers on four HV units a side from nbh_tap as the driver's tap followers do, was built and measured but is not in the cell, because its operating point failed in the tx_final testbench at tt (see Operating point). The follower current is 0.4 mA a side in every segment, so the select edges and the segment skew do not depend on which line feeds them.

In that version the pre and post muxes (tap_mux) are the main mux with its tail on sixteen HV units from nbh_tap in place of sixteen LV units from nbl_tap. The tail current is 1.6 mA in both versions.

It gives tx_final an nbh_tap port, which must be wired to the bias cell's nbh_tap in every deck that instantiates the cell. The line would carry 48 more HV units from tx_final (16 in the select followers, 32 in the tap mux tails) besides the driver's 16, and nbl_tap 32 fewer LV units. The extra gate area is estimated at about 0.4 pF, which the 200 uA of the line's feed would charge in about 2 ns. The line's settling in the bias cell was not simulated with this load.

## Failure

The first switched version sank the pre and post select followers through LV units on nbl_tap under 16 um HV cascodes whose gate was the clock buffer's `cascode` node. With nbl_tap at 0 the source of each cascode floated to that gate less a leakage Vgs, so at vcc 2.625 V and 105 C the LV unit saw about 1.43 V from drain to gate and from drain to source. The limit for an LV device is 1.32 V.

Moving only the followers to nbh_tap was not enough. With nothing sinking the follower emitters, the select nodes rose to a leakage Vbe under the clock, and the post mux tail followed them to 1.559 V on its LV unit (benches/offstate.py at ff_hot_high, schematic). The HV tail in tap_mux takes that voltage instead.

## Results

benches/offstate.py at ff_hot_high (ff_cold models, 105 C, vcc 2.625 V), schematic, nbl_dp, nbl_tap and nbh_tap at 0:

| version | largest LV terminal difference | device |
|---|---|---|
| followers on nbh_tap, LV tails in the tap muxes | 1.559 V | xm3.xm1 |
| followers on nbh_tap, tap_mux with HV tails | 1.260 V | xmp6 (DCC switch at vdd) |

With that version the largest LV terminal difference is 1.20 V at tt, 1.14 V at ss_hot and ss_cold, and 1.26 V at ff_cold, each at the DCC switch whose gate is at vdd.

## Operating point

With the nbh_tap followers and tap_mux, benches/tx_final.py ran through at ss_hot, ss_cold and ff_cold (no bit errors, internal Vbc at most 0.2765 V over DCC codes 0, 32 and 63), but at tt its operating point at DCC code 63 failed with the NaN in the self-heating node of the cascode bias diode xqb1 (see idle-mismatch-op.md). An operating point alone of the same deck converged in 4.6 s with the earlier cell and failed with this one. The change was therefore taken out of the cell, and it can return once that diode starts reliably.
