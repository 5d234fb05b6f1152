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
     - ``benches/r1_clock.py``: transistor clock path from power-up with
       every logic input at its reset value, printing wclk edges. The logic
       bench's power-on case comes with the logic.
   * - R2
     - A 5-bit main code held the tail total to 31 units, so post codes 14
       to 15 stepped 9.5 dB.
     - serious
     - main_code[5:0], long-mode total 50 units of 0.32 mA.
     - ``benches/driver.py`` runs all 16 post codes and prints the largest
       step. The logic test of main_code comes with the logic.
   * - R3
     - An undegenerated idle pair against the kit's 10 % area mismatch gave
       40 to 57 mV of residual, and with the predrivers off the data pair kept
       the tail.
     - serious
     - Data-pair bases pulled at least 0.5 V below the idle-pair bases, idle
       pairs degenerated with rppd.
     - idle bench with 20 mismatch samples and the planted broken idle pair
       (later, with the idle bench).
   * - R4
     - With the pair bases at the predriver collectors the on device
       saturated and the off device passed 1.4 V.
     - serious
     - Common-base cascodes at the pads, base bias 0.2 to 0.35 V below vcc,
       pair bases through emitter followers.
     - ``benches/driver_op.py`` at every corner, one pad at vcc and the other
       at vcc - 0.6 V, both term extremes, printing Vce and internal Vbc of
       every HBT. The lane prints its smallest Vce.
   * - R5
     - Single rank-1 latches were transparent while the selector data moved,
       and the 8:4 and 4:2 muxes read inputs that moved with their select.
     - serious
     - Master-slave rank 1 on the ck1g25 edge that advances ring5,
       half-period latches on the second mux inputs.
     - ``benches/tree.py`` at ss_hot, ss_cold and ff_cold with a distinct bit
       per lane, and the lane itself.
   * - R6
     - One idle bench with whole wake bursts at every corner and sample cost
       more than the CI time.
     - serious
     - Idle rows from a short run, whole burst sequences as a make target.
     - Cost per bit measured on the lane (``cpu_s_per_bit``). The idle bench
       comes later.
   * - R7
     - A switched-off cell's nodes floated until an LV nMOS tail saw 1.45 to
       1.63 V.
     - moderate
     - Emitter followers stay biased from ``nbh_clk`` while their pair is
       off, which holds the pair bases and so the tail drain low. The driver's
       switched tails have an HV nMOS in series.
     - ``benches/offstate.py``: operating point of each switchable cell off
       at every corner and at vcc 2.625 V and 105 C, printing the largest
       voltage across any LV device.
   * - R8
     - Bank A loading on ph3 left too little setup for a word settling 2.2 ns
       after wclk.
     - moderate
     - Bank A loads on the rise of ph4.
     - ``benches/ser40to8.py`` at ss_hot and ff_cold with d moving 2.2 ns and
       0.2 ns after wclk.
   * - S1
     - One idle pin both powered the data path and steered the tail, so
       leaving idle could put an unsettled data path on the line.
     - serious
     - A separate data-path enable port ``dp_en`` powers the tree, the final
       main path and the predrivers. The logic raises it at least 20 ns before
       idle falls, and idle only steers the driver tails.
     - The lane raises dp_en before idle falls. A check of the pads through
       idle exit comes with the idle bench.
   * - S2
     - A short idle run from a capacitor state set by idle reads about half
       of the settled common-mode shift, because the coupling capacitors
       hardly move in it.
     - serious
     - The common-mode shift is taken as the change in mean driver leg
       current, idle against active, times the calibrated termination
       resistance.
     - The idle bench (later) computes it that way.
