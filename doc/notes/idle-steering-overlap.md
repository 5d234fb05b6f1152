# Common-mode step at idle entry and exit

The pad common mode, averaged over one UI, rises for about a nanosecond at every idle entry and exit,
by up to 54.9 mV at ff_cold, while the settled shift between idle and active is 1.5 mV at most
(`benches/idle.py`). The dp_en edges add no more than 3.5 mV (dp_off_cm_step_mv, dp_on_cm_step_mv),
so the step comes from the steering of the driver's tails between the data and idle pairs.

## Cause

The steering breaks before it makes. Every data-pair base is pulled down by its nbh_idle sink as soon
as idle turns on its lv switch (xmimp to xmiqn), and is released as soon as idle falls. The idle-pair
base vib starts to move only 140 to 160 ps after the entry edge and 220 to 370 ps after the exit edge,
because nib rises through 5.4 kohm into its 0.15 pF mim at entry and is pulled down by 100 uA at
exit. The outgoing and incoming bases therefore cross 190 to 245 mV below the outgoing base's level
on the main pair, and up to 330 mV below it on the pre and post pairs, and each tail node follows the
higher base down. The pairs keep carrying the whole switch current, but the tail nodes and the dac
drains fall by 0.13 to 0.31 V, and the dacs and tail switches lose current with their drain voltage.
At ss_cold the main dac drain falls from 0.381 to 0.211 V at entry.

Figures from the wake bench's saved driver nodes and pair currents (wake-logic-sequence.md), the tail
currents averaged over one UI:

| corner, edge | bases cross after the edge (ps) | below the outgoing level (mV) | main tail node (V) | main dac drain (V) | main tail (mA) | pre, post tail drop (%) | leg current, both sides (mA) | step (mV) |
|---|---|---|---|---|---|---|---|---|
| ff_cold, entry | 532 | 228 | 0.679 to 0.456 | 0.604 to 0.401 | 16.65 to 14.09 | 30, 21 | 20.80 to 17.09 | 54.9 |
| ff_cold, exit | 707 | 244 | 0.668 to 0.494 | 0.594 to 0.442 | 16.64 to 14.67 | 10, 10 | 20.81 to 18.18 | 38.9 |
| tt, entry | 590 | 216 | 0.656 to 0.449 | 0.555 to 0.374 | 14.51 to 12.65 | 28, 19 | 18.08 to 15.24 | 43.4 |
| tt, exit | 914 | 227 | 0.652 to 0.498 | 0.551 to 0.426 | 14.51 to 13.18 | 7, 7 | 18.11 to 16.27 | 28.3 |

At ff_cold entry the three tails lose 3.5 mA and the legs 3.7 mA, and half of that in each side
through the 25 ohm of the termination and the channel is 46 mV of the 54.9 mV step. The pre and post
pairs cross lower than the main pair (about 320 mV under at entry), because their smaller level-shift
mims let the pull-down move their bases faster.

## Fix

The steering must make before it breaks. In idle vib sits 74 to 86 mV above the data pairs' high
base, so once it is up the idle pair can take the tail from the data pairs without moving the tail
node far. One delayed copy of idle gives both orders:

| signal | logic | effect |
|---|---|---|
| idle_late | idle through about 26 kohm of rppd into 96 fF of mim and an inverter | idle, about 2 ns late |
| pd (gates of xmimp, xmimn, xmipp, xmipn, xmiqp, xmiqn, in place of idle) | idle and idle_late | the data bases are pulled down after the delay at entry and released at once at exit |
| ibg (gate of xmib, in place of idle_b) | not (idle or idle_late) | vib starts to rise at once at entry and falls after the delay at exit |

The delay must cover the time that vib takes to reach the data pairs' high base at entry (1.44 ns at
ff_cold, 1.65 ns at tt, 1.86 ns at ss_hot and 1.95 ns at ss_cold in the runs above) and the time that
a released data base takes to come within 40 mV of its high level at exit (1.35, 1.57, 1.79 and
1.73 ns). The delay and the nib rise are both rppd into mim, so they follow the same corners. The
lines below were added to the driver in the trial, with the seven gates moved as in the table, all
on vdd:

```
* delay
xrdl idle_b dly gnd rppd w=0.5u l=50u
xcdl dly gnd cap_cmim w=8u l=8u
xmdln idle_late dly gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xmdlp idle_late dly vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
* nand2 and inverter to pd
xmpa1 pd_b idle pd_s gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xmpa2 pd_s idle_late gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xmpa3 pd_b idle vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xmpa4 pd_b idle_late vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xmpdn pd pd_b gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xmpdp pd pd_b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.7u ps=8.7u
* nor2 to ibg
xmno1 ibg idle gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xmno2 ibg idle_late gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xmno3 ibg idle no_s vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xmno4 no_s idle_late vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
```

## Trial

The wake bench was run with this change on a copy of the driver in its run folder, through
`build/run-wake/trial.py`, which is not part of the tree (results/wake-overlap-trial-CORNER.txt). The
present driver's figures are those of results/wake-CORNER.txt, on the same cells of commit 24f1675.

Each cell gives the present driver and then the trial.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| common-mode step at entry (mV) | 43.39 to 6.35 | 33.23 to 6.94 | 47.92 to 7.72 | 54.86 to 9.77 |
| time over 10 mV at entry (ns) | 1.060 to 0.000 | 1.085 to 0.000 | 1.419 to 0.000 | 1.013 to 0.000 |
| common-mode step at exit (mV) | 28.26 to 5.98 | 19.35 to 4.55 | 29.57 to 6.98 | 38.87 to 5.78 |
| time over 10 mV at exit (ns) | 0.791 to 0.000 | 0.746 to 0.000 | 0.999 to 0.000 | 0.670 to 0.000 |
| common-mode step at dp_en falling (mV) | 2.58 to 0.62 | 2.48 to 0.32 | 3.45 to 2.22 | 2.27 to 0.54 |
| idle falling to valid data at the pads (ns) | 0.886 to 1.586 | 1.002 to 1.803 | 0.991 to 1.792 | 0.673 to 1.573 |
| wake_ns (ns) | 28.886 to 29.586 | 29.002 to 29.803 | 28.991 to 29.792 | 28.673 to 29.573 |
| exit_glitch_mv (mV) | 1.35 to 2.05 | 1.07 to 1.74 | 1.34 to 2.25 | 1.51 to 2.20 |
| differential peak 2 to 4 ns after the exit (mV) | 489.6 to 470.3 | 406.9 to 260.6 | 429.9 to 230.4 | 572.6 to 552.9 |
| active pad common mode (V) | 2.0450 to 2.0461 | 1.9789 to 1.9799 | 1.9741 to 1.9751 | 2.1059 to 2.1071 |
| CPU (s) | 263.2 to 228.7 | 216.2 to 232.9 | 372.1 to 363.9 | 387.1 to 482.7 |

The step stays under the 10 mV threshold at every corner, at 6.4 to 9.8 mV at entry and 4.6 to
7.0 mV at exit. At ff_cold entry the main tail node falls only to 0.633 V and its dac drain to
0.569 V, against 0.456 and 0.401 V with the present driver. Most of what remains at entry comes when
the data bases go down: vib is then only about 30 mV over them at ff_cold, and the idle pair's 0.1 V
of degeneration holds the idle tail node about 25 mV under the active one.

The delay is longer than it needs to be at the slow corners. The data bases went down 2.13, 2.63,
3.23 and 3.50 ns after the entry edge (ff_cold, tt, ss_hot, ss_cold), where vib had reached their high
level after 1.42 to 1.87 ns, and vib fell 2.22 to 3.85 ns after the exit edge, where 1.35 to 1.79 ns
would do. From ff_cold to ss_cold the delay grows 1.64 times where the need grows 1.32 times, so
the lv gates at 1.14 V add to what the rc gives. Until vib falls the data pairs share the tail with the idle
pair, so at ss_hot and ss_cold the pads carry only 230 to 261 mV between 2 and 4 ns after the exit,
against 407 to 430 mV, although the bits meet the bench's validity test (half the smallest active
level) 1.57 to 1.80 ns after the exit. The active window, 2 ns after the opening exit, also
starts before vib has fallen, which moves pad_cm_active_v by 1.1 mV. A shorter rc alone does not
serve. With l=36u (results/wake-overlap-trial36-CORNER.txt) the delay was 1.73 ns at ff_cold, where
the entry step came back to 12.98 mV for 0.23 ns, and 3.00 ns at entry and 3.08 ns at exit at
ss_cold, where the step stayed at 7.90 and 5.81 mV and the pads carried 411.5 mV between 2 and 4 ns
after the exit. Before the change goes into the cell the delay needs a second pass that takes most
of it out of the lv gates at 1.14 V, so that it spreads over the corners no more than the need does,
checked at all four corners. The bench's SETTLE would then be set from the exit delay.

The change has not been made in cells/driver.spice. Once it is, the idle bench's residual and
common-mode rows, the wake rows and the blocks bench's swing and rout rows must be run again, since
the data-pair pull-downs and the idle-base sink are the devices that set the idle residual.
