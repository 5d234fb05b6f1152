# Idle bench: short run from a settled idle state

The idle rows (residual and common-mode shift, with and without mismatch) come from `benches/idle.py`, a deck of tx_final, the three predrivers, the driver, both terminations and pads, and the bias cell, with the tree's tail units on nbl_dp and the div2 follower bases on ck5o as before. The channel is replaced by its ports, 50 ohm to ground through 10 pF on each pad, because it carries no DC and 10 pF is 3 ohm at 5 GHz. Idle entry, exit and wake moved to `benches/wake.py`, which keeps the long channel.

The run holds the data at its idle level (e and o both low, as the logic holds d at zero while idle is high) and steps through these states:

| from (ns) | state | read |
|---|---|---|
| 0 | power-up in idle, dp_en high, clock held | |
| 16.0 | 4 clock cycles load the held data into every latch | |
| 30.0 | 4 clock cycles, dp_en high | residual over the last 3 cycles, idle leg current |
| 30.8 | dp_en low, clock held | idle leg current over the last ns |
| 36.8 | 4 clock cycles, dp_en low | residual over the last 3 cycles |
| 37.6 | dp_en high, clock held | |
| 49.6 | idle low, data low | leg current over the last ns |
| 60.6 | data high, 4 clock cycles, then clock held | leg current over the last ns |

residual_mv is the larger of residual_dp_on_mv and residual_dp_off_mv, the largest differential pad voltage in each window, so it includes the clock feedthrough of both idle states that the logic uses. The common-mode shift is the change of the mean leg current from idle to the mean of the two static data states, times the calibrated termination, taken against both idle states; cm_shift_mv is the larger. leg_drift_ua is the largest change of the leg current between the last two nanoseconds of any settled state.

## Failures on the way

**Time step in quiet stretches.** With the clock stopped outside its windows the run takes steps of up to 100 ps. With ngspice's default trtol of 7, the steps with the clock running grew to 20 to 28 ps and the run stopped with a time step too small at xfinal.xqb1, after the clock restarted or the data changed (tt, schematic, also with a 20 ps step limit, trapezoidal integration or itl4=100). With trtol=1 the steps follow the clock and the run completed.

**Clock held at its mean.** Held at its mean between windows, the clock left the tx_final latches balanced, and mismatch sample 6 stopped with a time step too small at a div2 follower base 230 ps after the data changed. The clock is now held with clk5_p high, as the lane holds it, and every window opens and shuts at a peak of the cosine, where the running and held levels meet.

**Operating point.** A DC operating point of this deck, with the clock at its mean, failed on the cells of commit 28a08bc's parents: with dp_en low for samples 1, 3, 4, 6, 8, 9 and 10 of the first 13, with dp_en high for samples 3 and 4 (about 200 CPU s each, with and without the 1 Gohm shunts) and for tt without the shunts. The previous idle deck, with the same header of sample 3, failed too. The run therefore starts from power-up with `uic`, the supplies ramped over 1 ns and ibias from 1.5 ns, as the lane does. At tt the leg current was within 1 uA of its settled value 18 ns after power-up, and the residual of sample 3 moved 0.02 mV between 25 and 30 ns. The 10 pF port capacitors charge within that time.

**First clock cycles after power-up.** The latches power up holding any state, and the first clock cycles then moved the data path: sample 6 read 28.3 mV with dp_en high, a ringing that ended within two cycles, against 5.1 mV once settled. Four clock cycles at 16 ns now load the held data before anything is read.

## Results

From `signoff sim signoff/intrel.toml idle --samples 20 -j 3` on the cells of commit 28a08bc, schematic. CPU s is the bench's cpu_s (all its ngspice runs), on a machine loaded with other simulations.

| corner | term code | residual_dp_on_mv | residual_dp_off_mv | cm_shift_mv | leg_drift_ua | CPU s |
|---|---|---|---|---|---|---|
| tt | 13 | 0.242 | 0.003 | 0.336 | 0.40 | 61.6 |
| ss_hot | 22 | 0.249 | 0.008 | 0.013 | 1.63 | 46.9 |
| ss_cold | 18 | 0.195 | 0.004 | 1.454 | 0.68 | 59.8 |
| ff_cold | 7 | 0.266 | 0.002 | 1.224 | 0.26 | 60.4 |

On the cells of commit 28a08bc, over the 20 mismatch samples at tt every run completed on its first try, in 48.4 to 60.1 CPU s. residual_mv ran from 0.88 mV (sample 17) to 26.06 mV (sample 1), and cm_shift_mv from 0.015 to 1.077 mV (sample 20). In every sample the residual with dp_en high was 0.19 to 0.33 mV above the one with dp_en low, the clock feedthrough of the running data path on constant data.

The planted idle_pair fault (one main idle-pair emitter resistor ten times too long), applied to a copy of the tree, gave 83.16 mV of residual at tt (`benches/idle.py --corner tt`) on those cells, and 39.38 mV once the main idle pair was split (driver-idle-mismatch.md).

## Residual of sample 1

Sample 1 reads 26.06 mV with dp_en high and 25.76 mV with dp_en low, over the 25 mV of the specification, so idle_residual_mismatch fails on these cells. The residual is static, since it is 25.76 mV with the data path off and the clock feedthrough adds 0.3 mV, so it is set by the mismatch of the idle pairs, their degeneration, the tails or the terminations. The previous idle bench gave 22.26 mV at most over 17 samples on earlier cells (idle-bias-load.md). The main idle pair set it, and splitting that pair into eight instances a side brought every sample to 14.60 mV or less (driver-idle-mismatch.md).

## The drive end in one netlist

The instance lines of the bias cell, tx_final, the predrivers, the driver, the terminations and the pads, with the wire loads between them, are in `top/drive.spice`, which `top/tx_slice.spice` includes, so the lane keeps its instance paths (xslice.xbias, xslice.xfinal, xslice.xdrv and so on) and net names. `intrel/netlist.py` reads a relative include in place, so the lane's HBT list is unchanged (495 devices, the same collector and emitter nets). The pulse bench includes the same file at its top level, where ngspice takes gnd as ground.

The idle and wake decks need the driver's leg currents, which they read from zero-volt sources between the driver and the pads. Those sources now sit in `top/drive.spice` (vsensep and vsensen, the driver's outputs on dtxp and dtxn), `benches/drvbias.py` takes them with the driver's instance line, and the idle and wake decks include the file in place of the lines that `intrel/drivedeck.py` had repeated. The reference resistor of the p-side replica leg now loads rref as in the slice, where the repeated lines had left the replica open. `benches/idle.py --corner tt` gave the same figures as before, 0.242 mV of residual and 0.339 mV of common-mode shift, and the blocks bench at ss_hot the same pulses, swing, rout, ladder and DAC headroom (commit 13fd50b with the change, schematic).

## Wake bench

`benches/wake.py` runs the previous idle deck (long channel, PRBS7, idle entry at a word boundary, exit after dp_en has led it by a word), now holding e and o at their last value from idle entry to idle exit, as the logic holds d. Run by hand on the cells of commit 28a08bc, schematic:

| corner | wake_ns | cm_entry_excursion_mv | exit_glitch_mv | nbh_clk_entry_mv | CPU s |
|---|---|---|---|---|---|
| tt | 4.781 | 39.91 | 1.16 | 1.19 | 326.1 |
| ss_hot | 5.197 | 29.50 | 0.96 | 1.04 | 319.6 |
| ss_cold | 4.987 | 44.75 | 1.20 | 0.94 | 342.1 |
| ff_cold | 4.568 | 51.59 | 1.25 | 1.33 | 424.6 |

With the data running through idle, the previous deck gave exit_glitch_mv of 10.9 to 25.6 mV (idle-step-limit.md). Holding the data leaves about 1 mV.
