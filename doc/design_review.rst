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
     - main_code[5:0], long-mode total 50 units (0.32 mA each at the slow
       corners).
     - ``benches/driver.py`` runs all 16 post codes: 0 to 7.62 dB, largest
       step 0.74 dB at tt, 0.77 dB at ff_cold. The logic test of main_code
       comes with the logic.
   * - R3
     - An undegenerated idle pair against the kit's 10 % area mismatch gave
       40 to 57 mV of residual, and with the predrivers off the data pair kept
       the tail.
     - serious
     - Data-pair bases pulled at least 0.5 V below the idle-pair bases, idle
       pairs degenerated with rppd, and the main idle pair split into eight
       instances a side (doc/notes/driver-idle-mismatch.md).
     - ``benches/idle.py``, the short idle bench (V3): the
       idle_residual_mismatch row with 20 samples in the clean-clone
       ``signoff run`` that the README cites. The planted broken idle pair
       (tests/faults/idle_pair.patch) must fail idle_residual.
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
     - The lane prints its cost per simulated UI (``cpu_s_per_ui``) and the
       idle bench its ``cpu_s``: 47 to 62 CPU s a run at the four corners and
       48 to 60 s a mismatch sample by hand on commit 28a08bc (schematic,
       doc/notes/idle-short-bench.md), 67.9 to 97.6 CPU s a mismatch
       sample in the clean-clone run at commit 34531ff
       (results/signoff-clean-clone.txt), over the plan's 60 s, and 20.8 to
       29.9 CPU s a run in the clean-clone run at commit 3abf9dc with the
       redrawn tx_final (results/ci-clean-clone.txt). The burst-sequence make
       target is not built yet.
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
     - The lane raises dp_en with the supplies and leaves idle at the first
       word boundary 20 ns later (``idle_exit_ns``). ``benches/wake.py``
       prints the largest differential at the pads between dp_en rising and
       idle falling (``exit_glitch_mv``, row exit_glitch), about 1 mV at
       every corner with the data held (doc/notes/idle-short-bench.md).
   * - S2
     - A short idle run from a capacitor state set by idle reads about half
       of the settled common-mode shift, because the coupling capacitors
       hardly move in it.
     - serious
     - The common-mode shift is taken as the change in mean driver leg
       current, idle against active, times the calibrated termination
       resistance.
     - ``benches/idle.py`` computes it that way, against both idle states,
       with the active legs from the two static data states: 0.01 to 1.5 mV
       over the corners (by hand on commit 28a08bc, schematic,
       doc/notes/idle-short-bench.md).

Review of the first lane
------------------------

The landed first lane was read again, and short runs of its decks were made
outside the project. The serious findings and what holds each now:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - L1
     - ``measure.eye`` labelled slot k with bits[k] and never followed the
       eye past the slot's edge, and the lane dropped the phase that the
       alignment found. A PRBS7 record through a 0.5 UI first-order lag
       read 9.6 mV and 0.016 UI, or 290 mV and 0.77 UI with the start moved
       by 0.75 UI.
     - serious
     - The eye is scanned over -0.5 to 1.5 UI about the slot against the
       sent bits, sliced at 0 V, and the lane starts it half a UI before the
       matched phase.
     - ``tests/test_measure.py``: linear edges and the first-order lag each
       read the hand-worked figures with the start moved by -0.45, 0 and
       +0.45 UI (0.5105 V and 0.9273 UI through the lag), and a record with
       levels of +300 and +100 mV reads closed.
   * - L2
     - The driver swing (factor 2), the worst rout, the de-emphasis ladder,
       the idle peak and mean, the lane's alignment and the energy's supply
       list were computed in the benches, and a mutation of each passed
       every test.
     - serious
     - Each is a function of ``intrel/measure.py`` with known-answer tests.
       Energy refuses a supply that delivers negative mean power, and every
       current is averaged with the trapezoid rule.
     - ``tests/test_measure.py``. Twenty-three mutations of copies of the
       code, among them each factor, swap and worst pick named here, each
       failed a test.
   * - L3
     - ``make corners`` and ``make reviews`` exited 0 with 15 of 20 runs
       failing, and stderr was lost.
     - serious
     - ``tools/runs.py`` runs each command, keeps stdout and stderr, writes
       ``results/NAME.txt`` with the commit and command, and fails the target
       if any run failed.
     - ``make corners CORNERS=nokit`` exits 2 and records the failure with
       its stderr. The recorded runs are under ``results/``.
   * - L4
     - nbl_dp fed 263 tail units from one 400 uA feed and reached 99 % only
       18.6 ns after dp_en at ss_cold, and the idle bench loaded it with 91
       units.
     - serious
     - A 1.6 mA feed into 16 diode units on nbl_dp (0.8 mA into 8 on
       nbl_tap), steered into matched dummies while a line is off. The idle
       bench carries the tree's 172 units as dummy tails.
     - ``benches/bias.py`` with all 263 units: nbl_dp at 99 % 7.1, 9.5,
       7.1 and 5.8 ns after dp_en at tt, ss_hot, ss_cold and ff_cold.
       ``benches/wake.py`` prints ``wake_ns``, dp_en to valid data at the
       pads: 4.9, 5.6, 5.1 and 4.6 ns.
   * - L5
     - At ss_cold the clock chain gave 2 wclk edges in 40 ns from power-up,
       and rank 1 saw the lanes move from 24 ps before to 13 ps after the
       capturing ck1g25 edge, because the clock-path bench loaded each phase
       with 12 um of gate against ser40to8's 22.6 um.
     - serious
     - Own mirror gates and 800 uA feeds on the clock lines, a faster
       cml2cmos first stage, and ring5 clocked from the divider's quadrature
       output, 206 to 210 ps ahead of ck1g25.
     - ``benches/r1_clock.py`` from the lane's start state: first wclk edge
       2.9, 4.3 and 2.7 ns after the clock starts at tt, ss_cold and
       ff_cold with a 4.0 ns period. Rank 1 with the real phase loads: hold
       and setup margins of 291 and 487 ps at tt, 492 and 266 ps at ss_hot,
       524 and 225 ps at ss_cold, and 153 and 633 ps at ff_cold, which
       misses the plan's 200 ps and is listed in ``signoff/pending``. The
       lane prints ``first_wclk_ns`` and ``wclk_period_ns`` at every corner.
   * - L6
     - The tx_final final-mux input pairs reached 0.41 V of internal Vbc at
       every corner, and the smallest Vce in the ss_hot lane was 0.31 V.
     - serious
     - Smaller swings and more emitters in tx_final (mux loads 105 ohm, mux
       pairs nx=3, select pairs nx=2) and predriver loads of 74 ohm.
     - ``benches/tx_final.py`` with the real predrivers as load prints the
       worst device: internal Vbc 0.283, 0.286, 0.274 and 0.278 V and
       smallest Vce 0.48, 0.40, 0.57 and 0.56 V at tt, ss_hot, ss_cold and
       ff_cold. The lane prints its smallest Vce and the device.

Review of the bias-line and clock-input changes
-----------------------------------------------

The changes to the bias lines (nbh_idle, own mirror gates, the data-path
feed), the clock-input convention and the ibias source were reviewed by
reading and arithmetic, with no simulation, by a reviewer who had no part in
them. The review read the first cut while it was being built, so its
findings went into the build. It read the bias cell, the slice top level, the
lane deck and the driver's idle pull-downs, and did not read ring5, div2,
the tree beyond its ports, the solver options or tx_final's resized stages.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - C1
     - An AC-coupled clock from a 50 ohm source puts each clk5 pad at vcc
       +-0.2 V, so tx_final's input pair sees 0.41 to 0.45 V of terminal Vbc.
     - moderate
     - The clock stays DC-coupled, a 50 ohm source between vcc and
       vcc - 0.8 V returned to ground, in every bench. Its 8 mA through the
       on-chip terminations is counted in the lane's energy.
     - doc/notes/lane-clock-input.md. An AC-coupled lane run put the input
       pair at 0.49 V of forward Vbc at tt, which is why it was dropped.
   * - C2
     - The tap select followers of tx_final sink through LV units under HV
       cascodes, reported at about 1.43 V when nbl_tap is off at vcc 2.625 V
       and 105 C. Run at that condition, those units read 1.05 V and the LV
       tail units of the pre and post muxes 1.346 V (1.348 V with the clock
       running). The followers were never moved to nbh_tap, because that
       failed tx_final's operating point at tt.
     - moderate
     - The followers keep LV units on nbl_tap under HV cascodes. 26 kohm
       bleeders under the follower cascodes and on every mux tail keep tens
       of microamps in the off devices (V7).
     - ``benches/offstate.py`` at ff_hot_high and the locked corners: the
       tap mux tail 1.252 V and the follower units 0.946 V at ff_hot_high;
       ``benches/tx_final.py`` prints ``idle_max_lv_mos_v`` and
       ``short_max_lv_mos_v``, at most 1.262 V (by hand on the work tree of
       commit 0d67015, schematic, doc/notes/tx_final-select-followers.md).
   * - C3
     - With ring5 on the quadrature clock, rank 1 keeps only about 25 to
       75 ps of hold at ff_cold.
     - moderate
     - Centre the window between ss_cold setup and ff_cold hold. The 425 ps
       spread of the lane delay leaves less than the plan's 200 ps a side.
     - ``benches/r1_clock.py`` rank-1 margins: 153 ps of hold at ff_cold,
       listed in ``signoff/pending``.
   * - C4
     - The nbh_idle ports of bias and driver and the slice top level were
       changed on separate branches, so neither landed alone.
     - moderate
     - One change, and the idle bench's stand-in feed removed.
     - ``tests/test_netlists.py`` checks every instance in the cells and the
       top level against its subcircuit's port count.
   * - C5
     - The lane's resistor-fed ibias gives 97.5 to 103 uA over the corners
       while the block benches use 100 uA, which biases the model comparison
       by up to 3 %.
     - minor
     - The lane prints ``ibias_ua``. Since commit 2832485 the pulse and
       idle decks, which feed the model and the idle rows, take the lane's
       own source (``slicedeck.bias_input``), and since W1 the driver bench,
       which gives the swing, rout and de-emphasis rows, takes the bias cell
       fed from that source. The tree, tx_final, clock-path and ser40to8
       benches keep an ideal 100 uA into unit diodes for their own lines.
     - The lane's ``ibias_ua`` at every corner, and the model's eye at
       ss_hot, 145.24 mV against 146.80 mV with the ideal source (blocks
       bench by hand at commit 2832485, schematic).
   * - C6
     - The dummy loads draw the full dp and tap feeds in idle and short mode,
       so the bias cell takes about 10 mW against 2.3 mW before.
     - minor
     - The figure is entered in the datasheet's power table.
     - The lane's energy figures.

Review of the corners landing
-----------------------------

The landed slice was read again as a design review, and its own decks were
run outside the project at ss_hot and tt. One more reviewer read the fixes
and the work order by reading and arithmetic. The findings and what holds
each now:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - V1
     - The driver's tail-switch gates (gm, gp, gq) hung on rppd dividers of
       about 22 kohm with no decoupling, into an 800 um HV gate, and the
       predriver cascode gates on a 12.5 kohm divider that dp_en kicked by
       0.23 V. gm took about 70 ns to settle after power-up, and at ss_hot
       the DAC drains sat 30 to 36 mV inside saturation at full code.
     - serious
     - A flipped pMOS follower with MIM decoupling drives gm, and gp and gq
       through pMOS passes that a vcc-level mode switch opens, with the
       pull-downs still turning the pre and post tails off in short mode.
       Each predriver's cascode gate comes from an npn follower on its nbh
       port, decoupled by 1 pF (doc/notes/driver-bias-gates.md).
     - ``benches/drvbias.py``, printed by the blocks bench at every corner
       (``drvbias_*``): DAC margins at full code 52, 93 and 45 mV (pre, main,
       post) at ss_hot and 160 to 294 mV elsewhere; every driver and
       predriver bias node within 1 % 17.3 ns after power-up and 7.8 ns after
       dp_en at the worst corner (ss_hot), and the short-mode pre and post
       tails under 1 nA (by hand on the work tree of commit f48b164,
       schematic). ``tests/test_drvbias.py`` checks the arithmetic.
   * - V2
     - The lane read its window while gm was still settling, so at ss_hot
       the far end was 0.92 to 0.93 of the model's pulses, and it paid 56 ns
       of simulation for a 12.7 ns window.
     - serious
     - The power-up start with V1's bias, the thermal nodes warmed from a
       40 ns settling run in the same bench run, an 18 ns clock hold, idle
       falling at the first word 20 ns after dp_en and the window 3 ns after
       the exit. The lane lists the data-path nodes of the settling run that
       are not within 1 % when its window opens (``unsettled_nodes``). The
       model's eye for the window is taken over the stream that the pads
       sent, since the pipeline's held zero word reaches into it.
     - The lane at the four corners (``make lane``, README), its 2 ps-step
       reference at tt (``make lane-reference``, results/), model_agreement
       at every corner, and ``tests/test_slicedeck.py``,
       ``tests/test_lane.py`` and the stream-eye tests of
       ``tests/test_model.py``.
   * - V3
     - Every idle mismatch sample ran entry and exit with the clock and
       data, 224 to 339 CPU s each, and the rows read an idle state in which
       the logic's running data coupled 10.9 to 25.6 mV to the pads.
     - serious
     - The logic holds d at the zero word while idle is high. The idle bench
       powers up into idle, reads the residual with dp_en low and with dp_en
       high on held data, and the active legs in the two static data
       states. Entry, exit and wake moved to ``benches/wake.py``
       (doc/notes/idle-short-bench.md, doc/notes/logic-idle-data-hold.md).
     - The idle rows with 20 samples, ``cpu_s`` of every run (48 to 62 CPU
       s by hand at commit 28a08bc, 67.9 to 97.6 CPU s a sample in the
       clean-clone run at commit 34531ff and 20.8 to 29.9 CPU s at commit
       3abf9dc), the wake rows wake_time and exit_glitch at every corner, and the
       logic bench's check that d never changes while idle is high.
   * - V4
     - CI took about 70 minutes on 8 cores at the last three landings.
     - serious
     - V2 and V3, one thread a process (threaded NumPy made the unit tests
       thirty times slower under load), the short idle bench under the
       idle_pair fault, and core slots that let a bench's independent runs
       fill idle cores without crowding busy ones (doc/notes/lane-cost.md).
     - ``.ci/run`` prints its wall time and the CPU time of every process
       that it started; the clean-clone run at commit 34531ff, with the
       extracted tx_final and its own configuration beside the slice's, took
       41.7 minutes and 4.79 CPU hours (README), and ``tests/test_sim.py``
       checks the core sharing.
   * - V5
     - Waking with power_down still set left the line in idle for ever, with
       no time-out and no fault.
     - serious
     - dp_en follows the request, and the wake has a 128 ns time-out that
       faults the sequencer (doc/notes/logic-wake-power-down.md).
     - ``benches/logic.py`` cases wake_power_down (exit 38 ns after the
       request) and wake_timeout (fault 138 ns after it), and two
       calibration cases with the comparator settling of the slow crossed
       corner and twice that.
   * - V6
     - The drive end's instance lines were typed again in the benches' deck
       strings.
     - moderate
     - ``top/drive.spice`` holds them, with the zero-volt sources between
       the driver and the pads that the benches read the leg currents from.
       The slice top level, the pulse, idle and wake decks include it, and
       ``benches/drvbias.py`` picks its instance lines out of it.
     - ``tests/test_slice_instances.py``: no bench deck types a cell of the
       drive end outside that cell's own bench; the blocks bench at ss_hot
       and the idle bench at tt gave the same figures to the last printed
       digit before and after the move (doc/notes/lane-cost.md). By hand as
       under signoff, every bench takes the drawn tx_final from its
       extraction (``sim.cell_netlist``, ``tests/test_layout.py``).
   * - V7
     - The tap select followers of tx_final were reported to overstress LV
       units with nbl_tap off, and tx_final held six subcircuits.
     - moderate
     - See C2. tx_final is one flat subcircuit, as it will be drawn
       (doc/notes/tx_final-flat.md).
     - ``benches/offstate.py`` at ff_hot_high, and
       ``tests/test_tx_final.py`` checks that the cell is flat.
   * - V8
     - No test pinned the BER level of the statistical eye (a tenfold error
       passed), and the model takes one pulse for both phases of the final
       mux.
     - moderate
     - Known-answer tests: RJ only on a single cursor (0.3063 UI at 1e-12
       and 0.3396 UI at 1e-11), and the post code that cancels a known
       first-order tail (doc/notes/model-ber-level.md). Even and odd pulses
       and a DJ from the measured duty are not built, since model_agreement
       holds without them.
     - ``tests/test_model.py``: a tenfold BER error, a search that keeps the
       worst candidate and a post tap of the wrong sign each fail a test.

Review of the drawn tx_final landing
------------------------------------

The landing with the drawn tx_final was run again from a clean clone, its
pending rows and figures traced to their records, and the slice's current
added up by block from the netlists. The findings and what holds each now:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - The driver bench fed every bias line from an ideal 100 uA source
       into a diode, and the swing, rout and de-emphasis rows were read
       there.
     - serious
     - ``benches/driver.py`` takes the bias cell from the drive end, fed by
       the lane's ibias source and switched by dp_en and mode_long, with
       the rest of the slice's gate load on the lines, and fails when a
       line drifts more than 1 % in the window
       (doc/notes/driver-bench-bias.md).
     - The swing, rout and de-emphasis rows at every corner from that deck
       (results/driver-bench-*.txt: swing 906.3, 778.2, 797.7 and 1040.4
       mVppd at tt, ss_hot, ss_cold and ff_cold, schematic). With the bias
       cell, ``benches/driver_op.py`` finds Vce 1.209 V at ff_cold and
       internal Vbc 0.301 V at ss_cold, over the plan's bounds, pending as
       finding_cascode_bias.
   * - W2
     - The final mux edge into the real predrivers was 26.9 ps at ss_hot
       against 25 ps. The predriver's input pair Miller-multiplied its
       base-collector capacitance, the three predrivers were sized for the
       main tap, and the drawing had long select and clock trunks and p and
       n sides up to 16 % apart.
     - serious
     - A neutralizing replica on each predriver pair device, the tap
       predrivers at Nx 4 and 12 units (doc/notes/predrv-miller.md), and
       tx_final redrawn with each select follower under its mux, p and n
       trunks side by side and alternated, and every port on the edge
       (doc/notes/tx_final-layout.md).
     - final_edge_predrv (blocks bench) and final_mux_edge (tx_final's
       configuration) at every corner: 23.1 ps at ss_hot into the real
       predrivers (results/blocks-predrv-ss_hot.txt, drawn before the
       redraw) and 21.6 ps into the measured loads with the redraw
       (results/final-ss_hot.txt, extracted); the extraction's p and n
       capacitance of every pair in results/tx_final-net-caps.txt, the
       worst 8.9 % apart.
   * - W3
     - 26.59 pJ/bit long and 20.77 short at tt, with current spent for
       nothing in the tree, the tap predrivers, the bias lines, level
       shifters, the replica leg and the tail.
     - serious
     - The div2 q buffers removed, the 1.25 GHz latches on 235 uA
       (``cml_latch_slow``), the tap predrivers at 1.3 mA. Shared tree
       followers were tried and left out (doc/notes/tree-clock-lines.md);
       the bias mirror ratio, level shifters, replica leg and tail trim are
       not changed.
     - The lane's energy rows at tt before and after, and each block's
       power from ``benches/power.py`` (``make power``).
   * - W4
     - The post tail switch dropped 0.18 V at tt and left the post DAC 45 mV
       of margin at ss_hot.
     - moderate
     - The post switch is 240 um, as main's width a unit
       (doc/notes/driver-post-switch.md).
     - ``benches/drvbias.py`` at every corner: post DAC margin 195, 90, 101
       and 285 mV at tt, ss_hot, ss_cold and ff_cold
       (results/drvbias-post-*.txt).
   * - W5
     - The wake bench dropped dp_en on the word at which idle rose, where
       the logic drops it a word later, and the pad common mode stepped
       51.7 mV for under a nanosecond at idle entry at ff_cold.
     - moderate
     - ``benches/wake.py`` runs the logic's sequence word by word (idle up,
       dp_en down a word later, dp_en up 28 ns before idle falls) and
       prints the peak and duration of the common-mode step at entry and
       exit (doc/notes/wake-logic-sequence.md). The step comes from the
       idle-pair base following the data-pair bases late, not from a tail
       left without a path; a make-before-break order was tried on a copy
       of the driver and is not in the cell (doc/notes/idle-steering-overlap.md).
     - The wake bench at four corners (results/wake-*.txt): entry step 54.9
       mV for 1.0 ns at ff_cold, pending as finding_idle_cm_step; the
       wake_time row reads the data path's own wake time, 5.6 to 9.2 ns.
   * - W6
     - Several figures cited runs with no record, two benches printed one
       name for two model eyes, the idle sample cost row was gone, and the
       finger merge wrote its MOS groups only at .ends.
     - moderate
     - Every make target records its runs under results/, and the README
       and datasheet cite them; the lane prints model_stream_eye_height_mv
       and the agreement against the periodic eye too; finding_idle_cost is
       back in signoff/pending; the merge flushes at the end of input and
       checks every net's junctions and every group's width.
     - ``tests/test_merge_fingers.py`` (a netlist without .ends, totals by
       hand), and results/ci-clean-clone.txt for the clean-clone run that the
       README and datasheet cite. ``make crossed`` ran again on this landing's
       circuits (results/crossed/, commits c274b05 and 34a76dc), and
       ``make reviews`` was not run.
   * - W7
     - The README said that side runs never crowd busy cores, while 12 bench
       processes ran on 8 cores.
     - minor
     - The README and ``intrel/sim.py`` say that bench processes are not held
       back and that side runs take only cores that no process keeps.
     - The CI run's process count is not recorded.
   * - W8
     - tx_final's ports were labels inside its channels.
     - minor
     - Every port is on the block's edge in the redraw.
     - LVS through ``signoff run signoff/tx_final.toml``, 214 devices and 27
       ports matched.
