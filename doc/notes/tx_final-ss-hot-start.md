# tx_final: clock start at ss_hot

The clock-chain start run (benches/r1_clock.py, clock_start) powers the slice up with the 5 GHz clock held for 20 ns and then lets it run. On earlier cells the time step collapsed at ss_hot about 50 ps after the clock started, first on the post predriver pair (xprdpost.xq2) and, with the predrivers replaced by their loads, on the post mux select pair (xfinal.xm3.xq6).

On the cells merged before the changes in tx_final-select-followers.md and idle-mismatch-op.md, the stall did not come back. `benches/r1_clock.py --corner ss_hot --only start` (gear, sparse, dp_en high) ran to 30 ns in 215.5 s of CPU and gave a first wclk edge 3.088 ns after the clock started, a wclk period of 3.965 ns and a ck1g25 swing of 448 mV. No circuit change was made for the stall itself, and its cause on the earlier cells was not found.

A shorter deck holds tx_final with its real predrivers, the driver's followers on the predriver outputs, the two div2 follower bases on ck5o and the bias cell from power-up in the same way (clock held, then started). At ss_hot it ran 1 ns past the clock start without a stall, in 6.7 s of CPU with a 20 ns hold on the merged cells and in 8.6 s with the select followers and tap muxes on nbh_tap and a base resistor in the bias diode (since taken out again, see idle-mismatch-op.md). The deck is not committed.

The whole `benches/r1_clock.py --corner ss_hot` run on those cells, with a build copy of top/tx_slice.spice that passes nbh_tap to tx_final, also ran through: first wclk edge 3.088 ns after the clock, wclk period 3.966 ns, ck1g25 swing 448 mV, 228.7 s of CPU for the start and 191.2 s for rank 1. It was not repeated after the base resistor was removed.
