INTREL datasheet
================

INTREL sends a 40-bit word at 250 MHz as 10 GBd NRZ on two pads. The 5 GHz
clock and a 100 uA bias current come from the board through 50 ohm. The
driver has pre-cursor, main and post-cursor segments, rppd terminations
calibrated to 50 ohm, and a Serial ATA style electrical idle in which every
tail current moves to a degenerated idle pair, so the line holds its common
mode.

Every figure here is from schematic simulation in ngspice with the PDK's
models, junction areas and estimated wire loads. No block is drawn yet, so no
figure comes from an extracted layout, and the Python model that will choose
the taps is not built yet. Each table names the bench that printed it. The
lane compares 127 PRBS7 bits a run, and ngspice's devices are noiseless in
transient, so a clean run shows the eye but proves no error rate.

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

From ``benches/lane.py`` in one ``signoff run`` on a clean clone
(schematic, every block as transistors, the long channel and the far-end
receiver), with fixed codes pre 2, main 40, post 8, term 13 and dcc 32.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ff_cold
     - limit
   * - PRBS7 errors in 127 bits
     - 0
     - 0
     - 0
   * - far-end eye height (mV)
     - 100.5
     - 120.6
     - at least 60
   * - far-end eye width (UI)
     - 0.375
     - 0.609
     - at least 0.5
   * - energy, long mode (pJ/bit)
     - 23.08
     - 27.70
     - at most 34 (tt)
   * - energy, short mode (pJ/bit)
     - 18.07
     - 21.73
     - at most 23 (tt)
   * - smallest HBT Vce while data ran (V)
     - 0.39
     - 0.42
     -

Short mode is the long-mode figure less the saving that the final-mux and
driver deck of ``benches/idle.py`` shows between modes (50.1 mW at tt). The
slow corners did not reach their comparison window within the lane's run
limit. The plot is the tt eye of the same run.

.. image:: plots/eye_long_tt.png

Driver
------

From ``benches/driver.py`` (schematic): three predrivers, the driver, both
terminations and pads into 100 ohm, the termination code chosen by a search
at the corner, de-emphasis from the driver's tap levels at each post code
with main at 50 less post.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - limit
   * - swing, de-emphasis off (mVppd)
     - 855.2
     - 769.5
     - 818.4
     - 924.8
     - at least 700
   * - output impedance per side (ohm)
     - 51.47
     - 52.08
     - 51.96
     - 50.42
     - 45 to 55
   * - termination code chosen
     - 13
     - 22
     - 18
     - 7
     -
   * - de-emphasis at post code 0 (dB)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - at most 0.1
   * - de-emphasis at post code 15 (dB)
     - 7.616
     - 7.264
     - 7.516
     - 7.716
     - at least 6
   * - largest step between codes (dB)
     - 0.742
     - 0.635
     - 0.713
     - 0.768
     - at most 1

In transient the first bit after a run reaches about 94 % of the settled
level at mid-UI, so the transition de-emphasis at post code 0 reads -0.55 dB
at tt (``deemph_transient_min_db``).

Electrical idle
---------------

From ``benches/idle.py`` (schematic): tx_final, predrivers, driver,
terminations, pads and the long channel with its far-end receiver, 241 bits
with idle entry and exit at word boundaries. The common-mode shift is the
change in mean leg current, idle against active, times the calibrated
termination, because the coupling capacitors do not settle in a short run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - limit
   * - residual differential (mV)
     - 0.39
     - 0.42
     - 0.38
     - 0.49
     - at most 25
   * - common-mode shift (mV)
     - 16.07
     - 9.88
     - 14.32
     - 22.15
     - at most 40
   * - peak during exit, dp_en high (mV)
     - 11.2
     - 0.8
     - 4.8
     - 20.3
     -

With the PDK's mismatch sections at tt, signoff's 20 fixed-seed samples of
``benches/idle.py`` gave a residual of at most 19.27 mV and a common-mode
shift of at most 17.59 mV over the 18 samples that ran. Samples 15 and 20
failed the idle deck's operating point, so both mismatch rows stay on the
pending list. Most of the
common-mode shift is a recovery of the bias mirror after dp_en switches
(doc/notes/idle-bias-kick.md), not the idle pairs.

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
     - recovers from any forced state in 4 cycles, ck1g25 to phase 322 to
       343 ps (517 to 554 ps at ss_cold)
   * - tree (cmos2cml, rank 1, 8:4, 4:2, both div2)
     - ``benches/tree.py``
     - no errors with a distinct bit per lane at every corner, opening
       413 mV differential, 32.5 mA from vcc
   * - tx_final
     - ``benches/tx_final.py``
     - no errors, final mux edge 10.7 ps (20 to 80 %), duty 49.6 % at code
       32 and 42.0 to 56.6 % over the code range, 21.0 mA from vcc
   * - predrivers
     - ``benches/driver.py``
     - 9.6 mA from vcc
   * - driver and terminations
     - ``benches/driver.py``
     - 23.5 mA from vcc, edge 21 ps into 100 ohm
   * - bias
     - ``benches/bias.py``
     - 0.41 mA from vcc, 1.15 mA from vdd, 108 uA a unit device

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
