INTREL datasheet
================

INTREL sends a 40-bit word at 250 MHz as 10 GBd NRZ on two pads. The 5 GHz
clock and a 100 uA bias current come from the board through 50 ohm. The
driver has pre-cursor, main and post-cursor segments, rppd terminations
calibrated to 50 ohm, and a Serial ATA style electrical idle in which every
tail current moves to a degenerated idle pair, so the line holds its common
mode.

Every transistor figure here is from schematic simulation in ngspice with the
PDK's models, junction areas and estimated wire loads. No block is drawn yet,
so no figure comes from an extracted layout. Model figures come from the
Python model on pulse responses simulated at the same corner, and say so.
Unless a section says otherwise, the figures come from one
``signoff run signoff/intrel.toml`` in ``bash .ci/run`` on a clean clone of
commit 0b21362 (the clean-clone run). The lane compares 127 PRBS7 bits a run,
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
     - tail DAC codes in 0.32 mA units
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
and the far-end receiver, from power-up with the clock held 20 ns, with the
codes that the logic found on the model at the same corner (next section).
The figures below come from the clean-clone run (schematic). Bits, eyes,
energy and Vce are the same to the last digit as those of
``make lane CORNER=...`` run by hand for the four corners at commit ec1118a
(records in results/lane-*.txt); the model's eye moved with the pulse decks'
ibias source.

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
     - 169.6
     - 120.2
     - 149.4
     - 211.8
     - at least 60
   * - far-end eye width (UI)
     - 0.886
     - 0.849
     - 0.875
     - 0.880
     - at least 0.5
   * - model eye for the same bits (mV)
     - 176.9
     - 145.2
     - 157.5
     - 219.3
     - 
   * - model against lane (%)
     - 4.3
     - 20.8
     - 5.4
     - 3.6
     - at most 20
   * - energy, long mode (pJ/bit)
     - 25.93
     - 22.01
     - 20.90
     - 30.79
     - at most 34 (tt)
   * - energy, short mode (pJ/bit)
     - 20.51
     - not run
     - not run
     - not run
     - at most 23 (tt)
   * - smallest HBT Vce while data ran (V)
     - 0.342
     - 0.321
     - 0.512
     - 0.397
     - 

Short mode is the long-mode figure less the saving that the final-mux and
driver deck of ``benches/idle.py`` shows between modes (54.3 mW at tt); those
runs are made only at tt, where the energy rows read the figure. At
ss_hot the model and the lane are 20.8 % apart, over the 20 % of the
specification's agreement row, which is listed as unmet in signoff/pending
(doc/notes/model-lane-agreement.md). The plot is the tt eye of the same run.

.. image:: plots/eye_long_tt.png

Codes
-----

At each corner the blocks bench runs the termination table, cal_cmp and
dcc_det, the duty of the buffered clock at three dcc codes and the driver's
pulse responses, lets the model choose the taps, and runs the logic's RTL in
Icarus around a slice model built from those figures. The lane bench does the
same before the transistor lane and drives exactly the codes that the logic
puts out.

.. list-table::
   :header-rows: 1

   * - code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - term_code
     - 13
     - 22
     - 18
     - 6
   * - dcc_code
     - 32
     - 32
     - 32
     - 32
   * - pre, main, post
     - 1, 34, 15
     - 4, 31, 15
     - 2, 33, 15
     - 2, 33, 15
   * - model eye height, 127-bit PRBS7 (mV)
     - 176.9
     - 145.2
     - 157.5
     - 219.3
   * - model eye height and width at 1e-12 (mV, UI)
     - 140.8, 0.680
     - 118.4, 0.670
     - 131.2, 0.678
     - 182.0, 0.678

The model figures assume RJ of 0.5 ps rms and DJ of 6 ps pp, and the
figures at 1e-12 are estimates. The post code sits at its top code of 15 at
every corner. The training trace at tt, from the logic's RTL around the slice
model, is below, and the model's eye against BER at ss_hot follows it. That
plot was made before the pulse decks took the lane's ibias source, with the
ideal 100 uA (model eye 146.8 mV), and was not made again.

.. image:: plots/training_tt.png

.. image:: plots/stat_eye_ss_hot.png

Driver
------

From the blocks bench (schematic): three predrivers, the driver, both
terminations and pads into 100 ohm, at the termination code that the logic
found, de-emphasis from the driver's tap levels at each post code with main
at 50 less post.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - limit
   * - swing, de-emphasis off (mVppd)
     - 853.7
     - 762.4
     - 818.0
     - 934.8
     - at least 700
   * - output impedance per side (ohm)
     - 51.46
     - 52.06
     - 51.96
     - 51.52
     - 45 to 55
   * - de-emphasis at post code 0 (dB)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - at most 0.1
   * - de-emphasis at post code 15 (dB)
     - 7.613
     - 7.263
     - 7.515
     - 7.716
     - at least 6
   * - largest step between codes (dB)
     - 0.740
     - 0.630
     - 0.713
     - 0.768
     - at most 1
   * - edge, 20 to 80 % (ps)
     - 21.3
     - 25.7
     - 21.1
     - 18.4
     - 35 (plan)

In transient the first bit after a run reaches about 94 % of the settled
level at mid-UI, so the transition de-emphasis at post code 0 reads -0.55 dB
at tt (``deemph_transient_min_db``).

Electrical idle
---------------

From ``benches/idle.py`` (schematic, the clean-clone run): the bias cell, fed
by the lane's ibias source, with the tree's 172 tail units as dummies,
tx_final, predrivers, driver, terminations, pads and the long channel with
its far-end receiver, with idle entry and exit at word boundaries. The common-mode shift is the change in mean leg current, idle
against active, times the calibrated termination, because the coupling
capacitors do not settle in a short run. The entry excursion is the largest
pad common-mode move after the entry instant, averaged over one UI.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - limit
   * - residual differential (mV)
     - 0.41
     - 0.51
     - 0.46
     - 0.46
     - at most 25
   * - common-mode shift (mV)
     - 0.06
     - 0.93
     - 0.81
     - 1.32
     - at most 40
   * - pad common-mode excursion after entry (mV)
     - 39.7
     - 31.3
     - 48.5
     - 50.4
     -
   * - wake, dp_en to valid data at the pads (ns)
     - 4.78
     - 5.20
     - 4.99
     - 4.67
     - 20 (plan)

With the PDK's mismatch sections at tt, all 20 of signoff's fixed-seed
samples ran in the clean-clone run and gave a residual of at most 23.31 mV
(sample 4) against 25 mV and a common-mode shift of at most 1.12 mV
(sample 9) against 40 mV; with the ideal 100 uA source, in the clean-clone
run at commit 8e4a235, they gave 23.27 and 1.08 mV. Samples 11
and 19 had failed the idle deck's operating point before the deck's clock was
started at its mean (doc/notes/idle-mismatch-op.md). A mismatch sample stops
when the idle window closes, so it gives no wake or exit figures. The driver's idle pull-downs have a bias line of their own
(nbh_idle), and the always-on lines have their own mirror gates, so the
common-mode shift no longer carries the bias kick of the first lane.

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

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - bench (schematic)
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
       413 mV differential, 32.5 mA from vcc
   * - tx_final
     - ``benches/tx_final.py``
     - no errors with the real predrivers as load, final mux edge 17.9 ps
       (24.5 ps at ss_hot), worst internal Vbc 0.283 V, by hand. Buffered
       clock duty 49.8 % at code 32 and 42.6 to 56.5 % over the code range
       (clean-clone run, blocks bench)
   * - predrivers
     - ``benches/driver.py``
     - 9.6 mA from vcc
   * - driver and terminations
     - ``benches/driver.py``
     - 23.5 mA from vcc, edge 21 ps into 100 ohm
   * - bias
     - ``benches/bias.py``
     - 1.86 mA from vcc, 4.79 mA from vdd, nbl_dp at 99 % 7.1 ns after
       dp_en with all 263 units (9.5 ns at ss_hot), by hand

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
