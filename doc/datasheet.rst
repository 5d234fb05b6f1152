INTREL datasheet
================

INTREL sends a 40-bit word at 250 MHz as 10 GBd NRZ on two pads. The 5 GHz
clock and a 100 uA bias current come from the board through 50 ohm. The
driver has pre-cursor, main and post-cursor segments, rppd terminations
calibrated to 50 ohm, and a Serial ATA style electrical idle in which every
tail current moves to a degenerated idle pair, so the line holds its common
mode.

Every transistor figure here is from simulation in ngspice with the PDK's
models and junction areas. tx_final is drawn, and every figure from a bench
that holds it comes from its extracted layout, beside the other blocks as
schematics with estimated wire loads. The figures of the benches without it
come from the schematics alone. Model figures come from the Python model on pulse
responses simulated at the same corner, and say so.
Unless a section says otherwise, the figures come from one
``signoff run signoff/intrel.toml`` in ``bash .ci/run`` on a clean clone of
commit 3abf9dc (the clean-clone run, results/ci-clean-clone.txt). The lane compares 127 PRBS7 bits a run,
and ngspice's devices are noiseless in transient, so a clean run shows the
eye but proves no error rate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - vcc (V)
     - temperature (C)
   * - tt
     - typical
     - 1.20
     - 2.500
     - 27
   * - ss_hot
     - slow, resistors, capacitors and HBTs worst case
     - 1.14
     - 2.375
     - 105
   * - ss_cold
     - slow, worst case
     - 1.14
     - 2.375
     - -40
   * - ff_cold
     - fast, best case
     - 1.26
     - 2.625
     - -40

The locked corners move supplies, temperature and every model section
together. The specification's ranges also allow the crossings of
``signoff/crossed.corners.toml`` (slow and cold with high supplies, fast and
hot with low supplies, and passives against transistors), at which each
block's short bench ran outside CI (``make crossed``, results/crossed/,
schematic), on this landing's circuits (commits c274b05 and 34a76dc).
tx_final sends 369 bits with no error at every crossing, the driver keeps its
swing (831.6 to 913.5 mVppd) and de-emphasis range at three of the four, and
idle holds 0.39 mV of residual at most. At ff_passive_wcs the tree and driver
benches find no operating point on the present circuits
(doc/notes/crossed-tree-div2-op.md, doc/notes/crossed-driver-ladder-op.md). Some HBTs leave the plan's device window by a few tens of
millivolts, and each stands in ``signoff/pending``:

- the tree's latches, 0.317 V of internal Vbc against 0.3 V at ss_cold_high,
  and the tree's largest Vce, 1.353 V on cmos2cml's Vbe multiplier there,
  47 mV under the device's 1.4 V;
- the driver, 1.226 V of Vce against 1.2 V (device 1.4 V) at ss_cold_high,
  and a tail node of 0.777 V against 0.75 V at ff_hot_low;
- the predrivers, 0.319 V (ss_cold_high) and 0.334 V (ff_passive_wcs) of
  internal Vbc against 0.3 V.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vcc, vdd, gnd
     -
     - 2.5 V HBT supply, 1.2 V CMOS supply, ground
   * - clk5_p, clk5_n
     - in
     - 5 GHz clock, 50 ohm to vcc on chip
   * - ibias
     - in
     - 100 uA bias current
   * - d[39:0]
     - in
     - word, d[0] sent first, settled 0.2 to 2.2 ns after wclk rises
   * - wclk
     - out
     - 250 MHz word clock
   * - rst_n
     - in
     - clears the word banks
   * - dp_en
     - in
     - powers the tree, the main final path and the predrivers
   * - idle
     - in
     - electrical idle
   * - mode_long
     - in
     - all three taps, else main only
   * - pre_code[2:0], main_code[5:0], post_code[3:0]
     - in
     - tail DAC codes, in units of 0.32 mA at the slow corners, 0.365 mA at
       tt and 0.42 mA at ff_cold (main tail current at 31 units, Channel
       modes)
   * - term_code[4:0]
     - in
     - termination code, both sides
   * - dcc_code[5:0]
     - in
     - clock duty offset, 32 is zero
   * - txp, txn
     - out
     - pads, 200 fF each with ESD

Lane
----

The lane runs every block of the data path as transistors, the long channel
and the far-end receiver, with the codes that the logic found on the model at
the same corner (next section). It powers up with the supplies, holds the
clock 18 ns while the driver's and predrivers' bias settles, and lets idle
fall at the first word 20 ns after dp_en. The thermal nodes, the pads and the
channel start from a 40 ns settling run of the same bench. The window is the
first 127 aligned bits, which begin with the first PRBS word, right after the
zero word that the pipeline still holds when idle falls. The model's eye is
taken over the same stream with the bits before the window; the periodic
PRBS7 figure of the same bits is given beside it. Figures from the
clean-clone run (tx_final extracted, the other blocks schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - limit
   * - PRBS7 errors in 127 bits
     - 0
     - 0
     - 0
     - 0
     - 0
   * - far-end eye height (mV)
     - 147.1
     - 135.6
     - 129.5
     - 188.1
     - at least 60
   * - far-end eye width (UI)
     - 0.785
     - 0.820
     - 0.783
     - 0.791
     - at least 0.5
   * - model eye for the same stream (mV)
     - 153.5
     - 134.4
     - 134.1
     - 198.1
     -
   * - model eye, periodic pattern of the same bits (mV)
     - 182.8
     - 152.9
     - 160.0
     - 224.1
     -
   * - model against lane (%)
     - 4.3
     - 0.9
     - 3.6
     - 5.3
     - at most 20
   * - energy, long mode (pJ/bit)
     - 23.93
     - 20.45
     - 19.31
     - 28.34
     - at most 34 (tt)
   * - energy, short mode (pJ/bit)
     - 19.21
     - not run
     - not run
     - not run
     - at most 23 (tt)
   * - smallest Vce of a conducting HBT while data ran (V)
     - 0.338
     - 0.307
     - 0.509
     - 0.382
     -
   * - idle falls after power-up (ns)
     - 21.96
     - 22.98
     - 23.35
     - 21.81
     - at least 20

Short mode is the long-mode figure less the saving that the final-mux and
driver deck of ``benches/wake.py`` shows between modes; those runs are made
only at tt, where the energy rows read the figure. Against a 2 ps-step
reference of the same window at tt, the lane's far end is within 1.12 mV, with
the same bits and latency (results/lane-compare-tt.txt). The plots are the
far-end eyes at tt and at ss_cold, the corner with the smallest eye, from the
clean-clone run's lane waveforms (``tools/plot_eye.py`` on each slice.raw,
eye start 28.5156 and 29.72 ns, extracted tx_final).

.. image:: plots/eye_long_tt.png

.. image:: plots/eye_long_ss_cold.png

Codes
-----

At each corner the blocks bench runs the termination table, cal_cmp and
dcc_det, the duty of the buffered clock at three dcc codes and the driver's
pulse responses, lets the model choose the taps, and runs the logic's RTL in
Icarus around a slice model built from those figures. The lane bench does the
same before the transistor lane and drives exactly the codes that the logic
puts out. Codes from the lane bench and model figures from the blocks bench,
both in the clean-clone run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - 
   * - term_code
     - 13
     - 22
     - 18
     - 6
     -
   * - dcc_code
     - 32
     - 32
     - 32
     - 32
     -
   * - pre_code
     - 1
     - 2
     - 1
     - 2
     -
   * - main_code
     - 34
     - 33
     - 34
     - 33
     -
   * - post_code
     - 15
     - 15
     - 15
     - 15
     -
   * - model eye height, 127-bit PRBS7 (mV)
     - 182.8
     - 152.9
     - 160.0
     - 224.1
     - at least 60
   * - model eye height at 1e-12 (mV)
     - 150.8
     - 127.6
     - 131.6
     - 185.6
     -
   * - model eye width at 1e-12 (UI)
     - 0.680
     - 0.675
     - 0.680
     - 0.683
     - at least 0.3 (stretch)

The model figures assume RJ of 0.5 ps rms and DJ of 6 ps pp, and the
figures at 1e-12 are estimates. The post code sits at its top code of 15 at
every corner. The training trace at tt, from the logic's RTL around the slice
model, is below, and the model's eye against BER at ss_hot follows it (pulses
of an earlier driver at term code 22, by hand).

.. image:: plots/training_tt.png

.. image:: plots/stat_eye_ss_hot.png

Channel modes
-------------

Long mode runs all three taps into the long channel, with the codes that the
logic found (Codes). Short mode runs the main tap alone at main_code 31 from
SHORT_TAPS, pre and post at 0 with their tails off, into the short channel.
Model figures from the blocks bench and lane figures from the lane bench, both
in the clean-clone run. In short mode the lane's energy is measured at tt only,
and the swing is not measured as a transistor figure; the main tail current
is given instead.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - long: pre, main, post codes
     - 1, 34, 15
     - 2, 33, 15
     - 1, 34, 15
     - 2, 33, 15
   * - long: swing, de-emphasis off (mVppd)
     - 906.3
     - 778.2
     - 797.7
     - 1051.9
   * - long: far-end eye, lane (mV)
     - 147.1
     - 135.6
     - 129.5
     - 188.1
   * - long: energy (pJ/bit)
     - 23.93
     - 20.45
     - 19.31
     - 28.34
   * - short: main tail current, 31 units (mA)
     - 11.31
     - 9.92
     - 9.98
     - 12.99
   * - short: model eye, short channel (mV)
     - 324.4
     - 268.2
     - 281.0
     - 389.0
   * - short: model eye width at 1e-12 (UI)
     - 0.768
     - 0.765
     - 0.768
     - 0.770
   * - short: energy (pJ/bit)
     - 19.21
     - not run
     - not run
     - not run

Driver
------

From the blocks bench (schematic, tx_final extracted where it is held): the bias cell fed by the
lane's ibias source and switched by dp_en and mode_long, three predrivers sized as the slice
has them, the driver, both terminations and pads into 100 ohm, at the termination code that the logic
found, de-emphasis from the driver's tap levels at each post code with main
at 50 less post. The DAC margins and bias settling times come from
``benches/drvbias.py``, which the blocks bench runs: the tail-switch gates are
driven by a flipped pMOS follower and the predriver cascode gates by an npn
follower, both decoupled, so every bias node settles within a few ns of
dp_en.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - limit
   * - swing, de-emphasis off (mVppd)
     - 906.3
     - 778.2
     - 797.7
     - 1051.9
     - at least 700
   * - output impedance per side (ohm)
     - 51.63
     - 52.14
     - 51.85
     - 51.69
     - 45 to 55
   * - de-emphasis at post code 0 (dB)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - at most 0.1
   * - de-emphasis at post code 15 (dB)
     - 7.86
     - 7.84
     - 7.82
     - 7.87
     - at least 6
   * - largest step between codes (dB)
     - 0.796
     - 0.778
     - 0.785
     - 0.801
     - at most 1
   * - edge, 20 to 80 % (ps)
     - 19.8
     - 24.5
     - 20.2
     - 16.9
     - 35 (plan)
   * - smallest DAC margin at full code (mV)
     - 165
     - 52
     - 84
     - 261
     -
   * - bias nodes within 1 % after power-up (ns)
     - 13.6
     - 17.4
     - 15.9
     - 11.5
     -
   * - bias nodes within 1 % after dp_en (ns)
     - 4.9
     - 8.0
     - 4.8
     - 3.6
     -
   * - driver current from vcc (mA)
     - 24.70
     - 21.67
     - 21.43
     - 28.43
     -
   * - predriver current from vcc (mA)
     - 6.27
     - 5.53
     - 5.10
     - 7.22
     -
   * - pad capacitance at 5 GHz, driver active (fF)
     - 582.8
     - 652.9
     - 583.3
     - 533.6
     -
   * - differential return loss at 5 GHz against 100 ohm (dB)
     - 8.03
     - 7.36
     - 7.88
     - 8.59
     -

In transient the first bit after a run reaches about 94 % of the settled
level at mid-UI, so the transition de-emphasis at post code 0 reads about
-0.5 dB (``deemph_transient_min_db``).

Electrical idle
---------------

From ``benches/idle.py`` (the clean-clone run, tx_final extracted, the rest schematic): the bias cell, fed
by the lane's ibias source, with the tree's 172 tail units as dummies,
tx_final, predrivers, driver, terminations and pads, each pad into 10 pF and
50 ohm. The deck powers up into idle, runs the clock a few cycles, and reads
the residual in both idle states that the logic uses: dp_en low, and dp_en
high with the data held. It then leaves idle and reads the leg currents in
the two static data states. The common-mode shift is the change in mean leg
current, idle against active, times the calibrated termination.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - limit
   * - residual, dp_en low (mV)
     - 0.004
     - 0.009
     - 0.004
     - 0.002
     -
   * - residual, dp_en high on held data (mV)
     - 0.311
     - 0.237
     - 0.289
     - 0.402
     -
   * - residual, the worse of the two (mV)
     - 0.311
     - 0.237
     - 0.289
     - 0.402
     - at most 25
   * - common-mode shift (mV)
     - 0.376
     - 0.039
     - 1.492
     - 1.261
     - at most 40
   * - bench CPU (s)
     - 25
     - 21
     - 28
     - 30
     -

With the PDK's mismatch sections at tt, all 20 of signoff's fixed-seed
samples ran, with a residual of at most 13.81 mV against 25 mV and a
common-mode shift of at most 0.93 mV against 40 mV, in 20.8 to 29.9 CPU s a
run.
The main idle pair is split into eight instances a side, because the PDK
draws each instance's area with its own spread (doc/notes/driver-idle-mismatch.md).

Entry, exit and wake come from ``benches/wake.py``: the same deck with the
long channel, running the logic's own sequence word by word. Active PRBS,
idle rising at a word boundary, dp_en falling a word later, dp_en rising
again 28 ns before idle falls, and exit, with the zero word held while idle
is high. The data path's wake is the time from dp_en rising until every
predriver output is within 1 % of its level; the common-mode step is the
UI-averaged common mode of the two pads against its settled value, its peak
and the time it stays above 10 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - limit
   * - data path wake, dp_en to predriver outputs within 1 % (ns)
     - 6.38
     - 8.47
     - 6.37
     - 5.07
     - at most 20
   * - idle falling to valid data at the pads (ns)
     - 0.89
     - 1.00
     - 0.99
     - 0.67
     -
   * - common-mode step at entry, peak (mV)
     - 43.8
     - 33.6
     - 47.6
     - 55.5
     -
   * - common-mode step at entry, time over 10 mV (ns)
     - 1.06
     - 1.08
     - 1.42
     - 1.01
     -
   * - common-mode step at exit, peak (mV)
     - 28.2
     - 19.3
     - 29.4
     - 38.8
     -
   * - common-mode step at exit, time over 10 mV (ns)
     - 0.80
     - 0.75
     - 1.08
     - 0.67
     -
   * - differential at the pads before an exit (mV)
     - 1.07
     - 0.90
     - 1.21
     - 1.26
     - at most 25
   * - pad common-mode excursion after entry (mV)
     - 41.5
     - 31.5
     - 45.2
     - 53.5
     -
   * - nbh_clk move at entry (mV)
     - 1.10
     - 0.95
     - 0.86
     - 1.19
     -

The step beside the settled shift comes from the steering order: the
data-pair bases are pulled down at once at entry while the idle-pair base
rises 140 to 160 ps later through its rc, so both bases briefly sit low and
the tails lose about 3.7 mA (doc/notes/idle-steering-overlap.md). It is
pending as finding_idle_cm_step. The whole OOB burst sequences on the
transistor drive end are not built yet as a make target.

Idle power comes from ``benches/power.py --idle`` (schematic, tx_final
extracted): the power bench's slice held in idle, with dp_en dropped at the
word where the active run leaves idle, as the logic does with power_down set.
The window holds three words from the first wclk rise 6 ns after dp_en falls,
and the vcc current moved less than 0.05 % across it
(results/power-idle-tt.txt and results/power-idle-ff_cold.txt, beside the
active runs results/power-tt.txt and results/power-ff_cold.txt).

.. list-table::
   :header-rows: 1

   * - block (mW)
     - tt, active
     - tt, idle
     - ff_cold, active
     - ff_cold, idle
   * - tx_final, clock input terminations included
     - 78.39
     - 41.47
     - 91.00
     - 47.51
   * - terminations
     - 46.41
     - 46.41
     - 55.92
     - 55.86
   * - driver
     - 16.35
     - 24.21
     - 19.83
     - 29.00
   * - predrivers, pre, main and post
     - 3.37, 8.94, 3.37
     - 0.16, 0.18, 0.16
     - 4.08, 10.80, 4.08
     - 0.21, 0.22, 0.21
   * - latches at 2.5 GHz (cml_latch)
     - 10.65
     - 3.55
     - 12.57
     - 4.28
   * - latches at 1.25 GHz (cml_latch_slow)
     - 23.74
     - 11.84
     - 28.15
     - 14.25
   * - tree muxes (cml_mux2)
     - 14.13
     - 3.56
     - 16.67
     - 4.28
   * - div2, both
     - 9.72
     - 9.72
     - 11.55
     - 11.55
   * - cmos2cml
     - 9.23
     - 1.92
     - 11.18
     - 2.35
   * - cml2cmos, ser40to8 and ring5
     - 3.79
     - 3.35
     - 4.43
     - 3.96
   * - bias
     - 10.42
     - 9.91
     - 12.07
     - 11.47
   * - cal_cmp and dcc_det
     - 0.75
     - 0.75
     - 1.00
     - 0.99
   * - total
     - 239.3
     - 157.2
     - 283.3
     - 186.1

In idle the tree's tails are off, but its per-cell followers sit on the
always-on nbh_clk line, so its latches and muxes keep 19.0 mW at tt. The
terminations carry the same current as in active, since every tail moves to
its idle pair. The driver draws 7.9 mW more than in active, about what the
idle pull-downs of the six data-pair bases (cells/driver.spice) draw from vcc
through the followers; that split was not measured.

Calibration and duty detection
------------------------------

From ``benches/comparators.py`` (schematic). The reference resistor is
4.99 kohm to ground, and the p side's replica leg carries the same current,
so the calibration target is 49.9 ohm a side.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - 20 samples at tt
   * - termination after SAR with cal_cmp (ohm)
     - 50.03
     - 49.96
     - 50.12
     - 50.82
     - 49.97 to 51.15
   * - cal_cmp offset (% of resistance)
     - -0.002
     - 0.007
     - -0.001
     - 0.005
     - -0.63 to 0.83
   * - dcc_det offset (% of duty)
     - -0.02
     - -0.02
     - -0.02
     - -0.02
     - -0.49 to 0.35

The dcc_det offset at the corners is the resolution of the bench's search
(0.05 % of duty).

The logic finds term_code once, at bring-up, and then holds it. The
termination figures above and the output impedance in the Driver section are
for a code found at the corner where they are read. The rppd legs move the
code by about four steps over temperature (18 at ss_cold, 22 at ss_hot in the
Codes table), so a code found cold and held while the die heats leaves the
termination above its calibrated value. Once the die temperature has moved far
from its value at bring-up, a restart (CONTROL bit 1) runs the calibration
again.

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - bench (schematic unless marked)
     - figure at tt
   * - ser40to8
     - ``benches/ser40to8.py``
     - no errors with d moving 2.2 ns and 0.2 ns after wclk at every corner,
       selector settles in 186 ps (259 ps at ss_cold), 0.40 mA from vdd
   * - ring5 and cml2cmos
     - ``benches/clockpath.py``
     - recovers from any forced state in 4 cycles, ring clock to phase 283
       to 309 ps (439 to 474 ps at ss_cold), with the real phase loads, by
       hand on the schematic before the lane's start change
   * - tree (cmos2cml, rank 1, 8:4, 4:2, both div2)
     - ``benches/tree.py``
     - no errors with a distinct bit per lane at every corner, opening
       409 mV differential, 26.31 mA from vcc (32.52 mA before the div2 q
       buffers were removed and the 1.25 GHz latches moved to 235 uA), by
       hand (results/tree-tt.txt)
   * - tx_final
     - ``benches/final.py`` (extracted)
     - no errors through the latches and muxes, largest final mux edge
       16.0 ps (21.6 ps at ss_hot) into the predrivers' measured input
       capacitance, 22.43 mA from vcc, duty at the mux select 41.5 to
       57.6 % over the code range (clean-clone run, signoff/tx_final.toml);
       into the real predrivers 15.9 ps (22.3 ps at ss_hot) (clean-clone
       run, blocks bench)
   * - predrivers
     - ``benches/driver.py``
     - 6.27 mA from vcc for the three, the pre and post ones at 1.30 mA
       each, input 76.8 fF a side on main and 30.6 fF on the taps
       (clean-clone run, results/input-cap-tt.txt)
   * - driver and terminations
     - ``benches/driver.py``
     - 24.70 mA from vcc, edge 19.8 ps into 100 ohm, pad 582.8 fF
       (clean-clone run)
   * - bias
     - ``benches/bias.py``
     - 1.86 mA from vcc, 4.80 mA from vdd (power bench before this change
       set, results/power-24f1675-tt.txt)

Power
-----

From ``benches/power.py`` (``make power``, ``make power-corners``): the slice
as the lane runs it, without the channel, in long mode with the logic's codes,
data and clock running, and a 0 V meter in the vcc and vdd pins of every block
instance. Power is the mean current at a block's supply pins over three whole
words, from 2.5 ns after idle falls, times the corner's supply voltage. The
clock input's 50 ohm terminations sit inside tx_final and count with it (20.0
mW at tt); the bench's own sources and resistors are not counted. tx_final is
one extracted block with one vcc pin, so its clock buffer, latches and muxes
are not separated, and all of it counts as clocking. ff_cold is the corner of
most power. The earlier column is the same bench on the netlists before this
landing's changes (results/power-24f1675-CORNER.txt); the others are
results/power-tt.txt and results/power-ff_cold.txt (schematic, tx_final
extracted).

.. list-table::
   :header-rows: 1

   * - block (mW)
     - tt, earlier
     - tt
     - ff_cold
   * - tx_final, clock input terminations included
     - 78.40
     - 78.39
     - 91.00
   * - terminations
     - 46.24
     - 46.41
     - 55.92
   * - driver
     - 16.36
     - 16.35
     - 19.83
   * - predrivers, pre, main and post
     - 8.93, 8.94, 8.93
     - 3.37, 8.94, 3.37
     - 4.08, 10.80, 4.08
   * - latches at 2.5 GHz (cml_latch)
     - 46.12 (all 26)
     - 10.65
     - 12.57
   * - latches at 1.25 GHz (cml_latch_slow)
     -
     - 23.74
     - 28.15
   * - tree muxes (cml_mux2)
     - 14.13
     - 14.13
     - 16.67
   * - div2, both
     - 13.58
     - 9.72
     - 11.55
   * - cmos2cml
     - 9.23
     - 9.23
     - 11.18
   * - cml2cmos
     - 2.94
     - 2.94
     - 3.50
   * - ser40to8
     - 0.56
     - 0.56
     - 0.61
   * - ring5
     - 0.29
     - 0.29
     - 0.32
   * - bias
     - 10.42
     - 10.42
     - 12.07
   * - cal_cmp and dcc_det
     - 0.75
     - 0.75
     - 1.00
   * - total
     - 265.8
     - 239.3
     - 283.3

.. list-table::
   :header-rows: 1

   * - energy per bit at 10 Gb/s (pJ/bit)
     - tt, earlier
     - tt
     - ff_cold
   * - clocking: div2, cml2cmos, ring5 and tx_final
     - 9.52
     - 9.13
     - 10.64
   * - serialisation: ser40to8, cmos2cml, tree latches and muxes
     - 7.01
     - 5.83
     - 6.92
   * - predrivers
     - 2.68
     - 1.57
     - 1.90
   * - driver and terminations
     - 6.26
     - 6.28
     - 7.57
   * - bias and comparators
     - 1.12
     - 1.12
     - 1.31
   * - total
     - 26.58
     - 23.93
     - 28.33

The lane's own energy figures agree within 0.01 pJ/bit: 23.93 pJ/bit at tt
and 28.34 at ff_cold in the clean-clone run. In short mode the lane gives
19.21 pJ/bit at tt (20.77 before).

Layout of tx_final
------------------

tx_final, the clock buffer with its DCC DAC, the retiming latches and the
three final muxes, is the one drawn block. ``layout/tx_final.py`` places the
kit's PCells in six rows, DAC, even latches, odd latches, input stage, clock
driver among its followers, and final muxes with each select follower under
its mux. It routes them on Metal2 stubs, Metal3 channel tracks and Metal4
trunks whose places are written in the script, with the p and n trunks of
every pair side by side, and brings every port to the block's edge. ``make
layout`` builds the GDS and ``make extract`` its capacitance-only extraction,
in which parallel MOS fingers are merged (``tools/merge_fingers.py``). Both
configurations simulate that netlist wherever a bench holds tx_final.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - size
     - 313 by 259 um, 80,952 um2, MIM capacitors inside
   * - DRC, the kit's deck and the maximal deck
     - no violation
   * - LVS
     - 214 devices and 27 ports match
   * - extracted wiring
     - 2,456 fF in all; 25 to 26 fF a side on the clock bus, 13 to 17 fF on
       the select lines and 36 to 48 fF on the latch outputs, where the
       schematic estimated 5 to 20 fF; p and n within 8.9 % on every pair
       (results/tx_final-net-caps.txt, doc/notes/tx_final-layout.md)
   * - planted missing via (``tests/faults/missing_via.patch``)
     - caught by LVS

.. image:: plots/tx_final-layout.png

Routed logic
------------

The logic runs through the kit's stock OpenROAD flow with its own SDC
(``benches/flow.py``, logic/README.md). d[39:0] and the controls to the slice
are held to change no earlier than 0.2 ns and settle by 2.2 ns after wclk
rises, with a 5 % derate early and late on cells and nets. From ``make flow``
(results/flow.txt, routed layout with the flow's extracted RC):

.. list-table::
   :header-rows: 1

   * - figure
     - slow, 1.08 V, 125 C
     - fast, 1.32 V, -40 C
   * - worst setup slack (ns)
     - 0.324
     - 1.160
   * - worst hold slack (ns)
     - 0.087
     - 0.064
   * - setup slack on d[39:0] (ns)
     - 1.004
     - 1.625
   * - hold slack on d[39:0] (ns)
     - 0.650
     - 0.114

No routing violation is left, and the kit's KLayout LVS matches the routed
GDS to the flow's netlist. The logic is 2,516 cells without fill on a die of
109,445 um2.

.. image:: plots/logic-routed.png

Channels
--------

From ``benches/channel.py`` (channel model, no corners): insertion loss at
5 GHz between 50 ohm ports, AC coupling included.

.. list-table::
   :header-rows: 1

   * - channel
     - loss (dB)
     - flight delay (ps)
   * - long: board trace, connector and riser cable
     - 14.27
     - 2002
   * - short: package and trace
     - 4.26
     - 399

.. image:: plots/channel_loss.png
