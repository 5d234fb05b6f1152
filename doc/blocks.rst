Blocks and ports
================

Every leaf block is one ``.subckt`` in ``cells/NAME.spice``, named as its file.
The slice top level (``top/tx_slice.spice``) and the tree assembly
(``top/tree.spice``) only connect cells and are not cells themselves.

Conventions
-----------

CML nets are differential pairs named ``NAME_p`` and ``NAME_n``. Every CML net
of the tree, the clocks and the final muxes is at collector level: the high
side sits at vcc and the low side at vcc less the single-ended swing, which is
the tail current times the load resistor. Every CML input takes
collector-level signals, so a data pair on top takes its previous stage's
collectors directly and a clock pair is reached through one emitter follower
inside the receiving cell.

The tree's CML cells give the following at tt, from an operating point of the
schematic cells with static inputs on the bias cell's lines. Each load is the
rppd resistance with 0.2 V across it.

.. list-table::
   :header-rows: 1

   * - cell
     - load
     - tail current
     - single-ended swing
   * - ``cml_latch``
     - 494 ohm
     - 490 uA
     - 243 mV
   * - ``cml_mux2``
     - 322 ohm
     - 720 uA
     - 233 mV
   * - ``div2`` latches
     - 494 ohm
     - 475 uA
     - 234 mV
   * - ``div2`` output buffers
     - 294 ohm
     - 770 uA
     - 226 mV

CMOS nets swing from gnd to vdd.

Devices are the PDK's: ``npn13G2`` (``nx`` emitters of 0.07 x 0.9 um2),
``sg13_lv_nmos``/``sg13_lv_pmos``, ``sg13_hv_nmos``/``sg13_hv_pmos``, ``rppd``,
``cap_cmim``, ``diodevdd_2kv`` and ``diodevss_2kv``. Every MOS carries
``ad as pd ps``. Estimated wire loads are ``cparasitic`` instances of the PDK
(``xcw... NET gnd cparasitic c=5f``) on every net that leaves a cell's
local area.

Bias
----

The ``bias`` cell mirrors the 100 uA ``ibias`` input onto gate lines. Cells
take their tail currents from these lines with unit devices that match the
mirror, in multiples set by ``m``. A unit under a CML tail sits at a higher
drain voltage than the mirror's, so at tt it carries 110 to 120 uA in the
operating point above, and a cell's swing is its tail current at that level
times its load.

.. list-table::
   :header-rows: 1

   * - line
     - unit device (100 uA)
     - on when
     - serves
   * - ``nbl_clk``
     - ``sg13_lv_nmos w=8u l=0.5u``
     - ibias present
     - clock chain tails (tx_final buffer and fan-out, div2, cml2cmos)
   * - ``nbh_clk``
     - ``sg13_hv_nmos w=4u l=0.5u``
     - ibias present
     - every emitter-follower tail, the div2 output buffers, the small
       sinks that hold a switched-off cml_latch or cml_mux2 tail node, and
       the sink of each predriver's cascode-gate follower
   * - ``nbl_dp``
     - ``sg13_lv_nmos w=8u l=0.5u``
     - ``dp_en``
     - tree data path, cmos2cml, main retiming latches and final mux, main predriver
   * - ``nbl_tap``
     - ``sg13_lv_nmos w=8u l=0.5u``
     - ``dp_en`` and ``mode_long``
     - pre and post retiming latches, final muxes and predrivers
   * - ``nbh_tap``
     - ``sg13_hv_nmos w=4u l=0.5u``
     - ``dp_en`` and ``mode_long``
     - pre and post driver followers
   * - ``nbl_drv``
     - ``sg13_lv_nmos w=8u l=0.5u``
     - ibias present
     - driver tail DACs (units of 0.32 mA at the slow corners, 0.365 mA at
       tt and 0.42 mA at ff_cold, from the main tail current at 31 units in
       the datasheet's Channel modes table)
   * - ``nbh_idle``
     - ``sg13_hv_nmos w=4u l=0.5u``
     - ibias present
     - the driver's 72 idle pull-down units, kept off ``nbh_clk`` so that idle
       entry does not move the clock chain's followers

nbl_clk, nbh_clk and nbl_drv each have their own mirror gate, and every
switched line's feed is steered into a matched dummy while the line is off,
so dp_en switching does not kick the always-on lines. nbl_dp takes a 1.6 mA
feed into 16 diode units, so the 263 tail units on it settle within the
20 ns wake bound (``benches/bias.py``). A line that is off is pulled to gnd. Emitter followers stay biased from
``nbh_clk`` while the pair below them is off, and cml_latch and cml_mux2
keep about 19 uA on their tail node from the same line, so the LV nMOS tail
under a switched-off pair stays under 1.32 V. The off-state run
(``benches/offstate.py``) checks this for every switchable cell at every
corner and at vcc 2.625 V and 105 C. The predriver's ``nbh`` port sinks the
npn follower that sets its cascode gate, which a 1 pF MIM decouples, so the
gate barely moves when the tail turns on at dp_en.

Cells
-----

Port order is as listed.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - function
   * - ``ser40to8``
     - ``d0 .. d39 ph0 .. ph4 rst_n s0 .. s7 sb0 .. sb7 vdd gnd``
     - bank A (bits of phases 0 to 2) loads on the rise of ph4, bank B (phases
       3 and 4) on the rise of ph0, both cleared while rst_n is low. During
       phase p, ``s[k]`` is ``d[8p+k]`` and ``sb[k]`` its complement
   * - ``ring5``
     - ``ck ckb ph0 .. ph4 wclk vdd gnd``
     - one-hot divide by 5 on the rise of ck, correcting itself, each phase
       high for one ck period. wclk is ph0 or ph1. The tree clocks it from
       the second divider's quadrature output (``ck1g25q``), about 208 ps
       ahead of ck1g25, to centre rank 1's capture window
   * - ``cml2cmos``
     - ``a_p a_n y yb vcc vdd gnd nbl nbh``
     - 1.25 GHz CML clock to CMOS for ring5
   * - ``cmos2cml``
     - ``a ab y_p y_n vcc vdd gnd nbl nbh``
     - CMOS pair to CML, LV nMOS under HBT cascodes
   * - ``cml_latch``
     - ``d_p d_n ck_p ck_n q_p q_n vcc gnd nbl nbh``
     - transparent while ck_p is high
   * - ``cml_mux2``
     - ``a_p a_n b_p b_n s_p s_n y_p y_n vcc gnd nbl nbh``
     - y follows a while s_p is high, else b
   * - ``div2``
     - ``ck_p ck_n i_p i_n q_p q_n vcc gnd nbl nbh``
     - divide by 2 on the rise of ck_p, quadrature outputs, no reset
   * - ``tx_final``
     - ``clk5_p clk5_n ck5o_p ck5o_n e_p e_n o_p o_n pre_p pre_n main_p main_n
       post_p post_n dcc0 .. dcc5 vcc vdd gnd nbl_clk nbh_clk nbl_dp nbl_tap``
     - 5 GHz input buffer with 50 ohm rppd terminations to vcc and the DCC
       offset DAC, clock fan-out (ck5o to div2 and dcc_det), retiming
       latches and the final 2:1 muxes. main carries e and o interleaved, pre
       is main one UI early and post is main one UI late. One flat
       subcircuit of kit devices, as it will be drawn
   * - ``predrv``
     - ``a_p a_n y_p y_n vcc gnd nbl nbh``
     - CML predriver of one segment
   * - ``driver``
     - ``pre_p pre_n main_p main_n post_p post_n txp txn idle mode_long
       pre0 .. pre2 main0 .. main5 post0 .. post3 vcc vdd gnd nbl_drv nbh_clk
       nbh_tap nbh_idle``
     - three segments with followers, cascodes, idle pairs, tail switches and
       tail DACs in units of 0.32 mA at the slow corners, 0.365 mA at tt
       and 0.42 mA at ff_cold (datasheet, Channel modes). pre and post
       subtract from main. The tail
       switches' gates come from one flipped pMOS follower decoupled by a MIM,
       and the pre and post gates through pMOS passes that mode_long opens,
       so the gates settle within a few ns and short mode turns those tails
       off
   * - ``term``
     - ``pad rep t0 .. t4 vcc vdd gnd``
     - rppd termination of one side to vcc with 5-bit calibration legs
       and a scaled replica leg at rep
   * - ``pad``
     - ``pad vcc gnd``
     - ESD diodes and a MIM capacitor, 200 fF at the output common mode
   * - ``bias``
     - ``ibias dp_en mode_long nbl_clk nbh_clk nbl_dp nbl_tap nbh_tap nbl_drv
       nbh_idle vcc vdd gnd``
     - mirrors and line switches
   * - ``cal_cmp``
     - ``rref cal_out vcc vdd gnd nbh_clk``
     - compares the p-side termination replica, which carries the same current
       as the 4.99 kohm reference resistor at ``rref``, against a 1:10 rppd
       divider. cal_out is high while the replica is above its 49.9 ohm
       target
   * - ``dcc_det``
     - ``ck5o_p ck5o_n dcc_out vcc vdd gnd nbh_clk``
     - 12 kohm and 0.1 pF low-pass on each side of the buffered 5 GHz clock
       and a comparator. dcc_out is high while the duty of ck5o_p is above
       50 %

Bit order
---------

The word's ``d[0]`` leaves first. Within each ring phase the eight lanes carry
serial bits 8p to 8p+7, lane k carrying bit 8p+k. The tree sends the even
serial bits (lanes 0, 2, 4, 6) on ``e`` and the odd ones on ``o``, and the
final mux sends each e bit just ahead of the o bit that follows it.

Clocks
------

``clk5`` enters tx_final. Its buffered copy ``ck5o`` feeds the first div2
(2.5 GHz, ``ck2g5``), whose output feeds the second (1.25 GHz, ``ck1g25``).
ck1g25 clocks rank 1 and the 8:4 rank and, through cml2cmos, ring5. ck2g5
clocks the 4:2 rank. The e and o streams change a short delay after a rising
edge of ck5o, set by the div2 and the 4:2 mux, and tx_final retimes them on
the 5 GHz clock.
