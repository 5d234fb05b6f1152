Design review
=============

The plan was reviewed before design work by reading and arithmetic. Each
failing case below was fixed in the plan, and each fix is held by a run or a
test. A run marked as later comes with the part that it needs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - rst_n held the dividers and ring5 and the clock chain took bias only
       from the sequencer, which itself ran on wclk, so bring-up deadlocked.
     - serious
     - The clock chain is biased whenever ibias is present (``nbl_clk``,
       ``nbh_clk``) and ignores rst_n. rst_n clears only the word banks.
     - ``benches/r1_clock.py``: the transistor slice from power-up with
       every logic input at its reset value. At tt wclk toggles with a
       3.99 ns period once the bias lines have settled, about 19 ns after
       the supplies. The logic bench's power-on case comes with the logic.
   * - R2
     - A 5-bit main code held the tail total to 31 units, so post codes 14
       to 15 stepped 9.5 dB.
     - serious
     - main_code[5:0], long-mode total 50 units of 0.32 mA.
     - ``benches/driver.py`` runs all 16 post codes: 0 to 7.62 dB, largest
       step 0.74 dB at tt, 0.77 dB at ff_cold. The logic test of main_code
       comes with the logic.
   * - R3
     - An undegenerated idle pair against the kit's 10 % area mismatch gave
       40 to 57 mV of residual, and with the predrivers off the data pair kept
       the tail.
     - serious
     - Data-pair bases pulled at least 0.5 V below the idle-pair bases, idle
       pairs degenerated with rppd.
     - ``benches/idle.py``: the idle_residual_mismatch row with 20 samples
       (at most 19.27 mV over the 18 of 20 samples whose operating point
       converged). The planted broken idle pair
       is not built yet and is on the pending list.
   * - R4
     - With the pair bases at the predriver collectors the on device
       saturated and the off device passed 1.4 V.
     - serious
     - Common-base cascodes at the pads, base bias 0.2 to 0.35 V below vcc,
       pair bases through emitter followers.
     - ``benches/driver_op.py`` at every corner, one pad at vcc and the other
       at vcc - 0.6 V, both term extremes: largest Vce 1.197 V (ss_cold),
       largest internal Vbc 0.293 V, tail node 0.41 to 0.75 V. The lane
       prints its smallest Vce.
   * - R5
     - Single rank-1 latches were transparent while the selector data moved,
       and the 8:4 and 4:2 muxes read inputs that moved with their select.
     - serious
     - Master-slave rank 1 on the ck1g25 edge that advances ring5,
       half-period latches on the second mux inputs.
     - ``benches/tree.py`` at tt, ss_hot, ss_cold and ff_cold with a
       distinct bit per lane and the lanes moving 200 and 600 ps after the
       ck1g25 edge: no errors, at least 370 mV of opening. The lane itself.
   * - R6
     - One idle bench with whole wake bursts at every corner and sample cost
       more than the CI time.
     - serious
     - Idle rows from a short run, whole burst sequences as a make target.
     - The lane prints its cost per simulated bit (``cpu_s_per_bit``). One
       idle run of 241 bits costs 111 to 182 CPU seconds. The burst-sequence
       make target is not built yet.
   * - R7
     - A switched-off cell's nodes floated until an LV nMOS tail saw 1.45 to
       1.63 V.
     - moderate
     - Emitter followers stay biased from ``nbh_clk`` while their pair is
       off, which holds the pair bases and so the tail drain low. The driver's
       switched tails have an HV nMOS in series.
     - ``benches/offstate.py``: operating point of each switchable cell off
       at every corner and at vcc 2.625 V and 105 C (ff). Largest voltage
       across an LV device 1.30 V, on the cml_latch tail at the hot extra
       condition, after the fixes in doc/notes/tree-offstate-tail.md and
       doc/notes/bias-unpowered-clamp.md.
   * - R8
     - Bank A loading on ph3 left too little setup for a word settling 2.2 ns
       after wclk.
     - moderate
     - Bank A loads on the rise of ph4.
     - ``benches/ser40to8.py`` at every corner with d moving 2.2 ns and
       0.2 ns after wclk: no errors in 560 bits a corner.
   * - S1
     - One idle pin both powered the data path and steered the tail, so
       leaving idle could put an unsettled data path on the line.
     - serious
     - A separate data-path enable port ``dp_en`` powers the tree, the final
       main path and the predrivers. The logic raises it at least 20 ns before
       idle falls, and idle only steers the driver tails.
     - The lane raises dp_en at once and leaves idle about 17 ns later.
       ``benches/idle.py`` prints the largest differential at the pads
       between dp_en rising and idle falling (up to 20.3 mV at ff_cold).
   * - S2
     - A short idle run from a capacitor state set by idle reads about half
       of the settled common-mode shift, because the coupling capacitors
       hardly move in it.
     - serious
     - The common-mode shift is taken as the change in mean driver leg
       current, idle against active, times the calibrated termination
       resistance.
     - ``benches/idle.py`` computes it that way: 9.9 to 22.2 mV over the
       corners.
