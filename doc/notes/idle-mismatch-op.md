# Idle bench operating point

With the kit's mismatch sections the operating point of the idle deck failed for two of the first four seeds. The self-heating node of an HBT in the tx_final clock buffer received a NaN, and gmin and source stepping then ran for up to 3 CPU minutes before giving up. The nominal deck also passes through a NaN on its way, but recovers.

A 1 Gohm shunt from every node (rshunt) made all six seeds tried converge in 5 to 7 s, and the shunts move the pad voltages by well under 1 uV. The same shunts made ff_cold fail, which converges without them. The bench therefore runs with the shunts first and repeats the run without them when the operating point fails, which costs about 30 s at ff_cold. A robust fix belongs in tx_final, whose operating point was already found fragile with the data path off.

## Samples 15 and 20

With the shunts tried first, samples 15 and 20 of the 20-sample mismatch run still failed, with and without the shunts. An operating point alone of the idle deck with the header of sample 15 reproduced the failure on the earlier cells: the self-heating limiter received a NaN on the first iteration, dynamic and true gmin stepping and source stepping failed, and ngspice went on to a transient operating point. The same deck with only tx_final.spice replaced by the present cell (the clock buffer with its cascode base 50 mV lower, a two-emitter cascode and four- and three-emitter pairs, see tx_final-vbc.md) converged directly in 16 s. With those cells, operating points of all 20 sample headers converged without the shunts, in 7 to 47 s each. The bench now tries the deck without shunts first and keeps the shunts as the second try.

The clock buffer was then changed once more (input stage nx=4 with 140 ohm loads, clock drivers nx=3 with 150 ohm, for the base-collector limit at DCC codes 0 and 63). In the full sample run on those cells (`signoff sim signoff/intrel.toml idle --samples 20 -j 2`), samples 2, 14 and 18 failed both tries, with the same NaN in the limiter and ngspice reporting trouble at xfinal.xqb1, the diode of the cascode bias. An operating point of sample 2 alone also failed with .nodeset values on the two cascode bias nodes. No sample was dropped, and the 17 that ran are in idle-bias-load.md.

## Diode start, still open

The nominal idle deck at tt fails in the same way once KLU is selected (`.options klu`): an operating point alone of that deck failed after 16 s of CPU with the NaN in the limiter and trouble at xfinal.xqb1. That device is the only HBT whose base is tied straight to a supply, so on the first iteration its junction sees the whole of vcc.

Three rearrangements of the diode were tried, each in operating points alone (schematic, tt):

| diode | idle deck, KLU | tx_final testbench, DCC code 0 |
|---|---|---|
| base and collector on vcc (present) | fails | converges |
| base fed through about 1 kohm, collector on vcc | converges, 7.6 s | fails |
| the 50 mV resistor moved above the diode | converges, 8.8 s | fails (32 and 63 converge) |
| base and collector fed together through about 1 kohm | not run | converges |

None of them converged in every deck, so the diode is unchanged and the idle bench stays on the sparse solver. The last arrangement drops about 0.2 V, which would have to be taken back out of the 50 mV resistor and checked against the base-collector window before it could be used.

With the second arrangement and KLU, operating points alone of the idle deck with the mismatch headers of samples 2, 14 and 18 (tt mismatch sections with `.option seed` set to the sample number, as signoff writes them) converged on the first try in 3.9 to 6.7 s. With the present diode and the sparse solver they converged too (5.0 to 20.0 s), so these decks did not reproduce the earlier failures. The bench had changed in between (the bias cell now drives its own nbh_idle line), and whether that or the seeds explain the difference was not checked. The full 20-sample run was not repeated on the present cell.

## Sample 11, and the diode fed through 60 ohm

The clean-clone signoff run at commit a5f24cb failed sample 11 of 20 in the same way (trouble at xfinal.xqb1, NaN in the limiter). An operating point alone of the idle deck with the header of sample 11 (tt mismatch sections, `.option seed=11`, no shunts) reproduced it, failing after 470 s of CPU. Four variants of that deck, each an operating point alone:

| variant | sample 11 idle deck |
|---|---|
| diode base and collector fed together from vcc through 50 ohm | converges |
| diode base through 1 kohm, collector on vcc | converges |
| .nodeset on cascode_top and cascode | fails |
| gminsteps=100 srcsteps=100 | fails |

The first was put into the cell as rppd resistors (60 ohm above the diode, 190 ohm below it, the same 50 mV in all). The tx_final bench at tt (`benches/tx_final.py --corner tt`) then failed its operating point at DCC code 32 at the same diode, with and without a .nodeset on the diode, cascode_top and cascode nodes.

On the first Newton iterate every device is at zero bias, so the cascode node has only junction leakage and the off sink to hold it. A 100 kohm rhigh from the cascode node to ground (16 uA, the idiom of the mux tails) was tried next, as operating points alone: the sample-11 idle deck converged, and the tx_final testbench at DCC code 32, which converges without it, then failed (NaN in the limiter, gmin stepping failed). Each change to the bias network so far has mended one deck and broken another, so the fault looks like the Newton path of the whole operating point rather than this node alone. The cell was put back as it was, and the sample stays in signoff/pending with these attempts.

Two operating points by transient with the supplies ramped (ngspice's `optran 0 0 0 10p 20n 5n` and `optran 0 0 0 100p 200n 50n` in the control block, the unchanged cell, the sample-11 idle deck) failed too, each after about 400 s of CPU with the same NaN in the limiter.

## Sample 19 with the B-source clock

In the clean-clone signoff run at commit 6771ace, the first with the idle deck on the slice's B-source clock (idle-step-limit.md), sample 19 failed its operating point too, at the same diode, where it had run with the pulse clock. The B source is started 30 ps early so that it crosses where the pulse source crossed, so at time zero its open-circuit level on the clk5_p side is 57 mV under the level that the pulse source gave the operating point. Samples 2, 14 and 18, run by hand at tt with the B source before that run, converged on the first try. Starting the B source at its held level, with the deck's data and word boundaries moved 30 ps later to keep the same phase, would give the operating point the old clock levels back; it has not been run.

## The clock at its mean for the operating point

The operating point is solved with the clock source at its time-zero level. Operating points alone of the sample-11 idle deck (tt mismatch sections, `.option seed=11`, the present cells), with only the B-source clock's start moved:

| clock at time zero | sample 11 operating point |
|---|---|
| clk5_p high, clk5_n low (the held level, as the pulse clock gave) | fails (gmin and source stepping) |
| clk5_p low, clk5_n high | fails (gmin and source stepping) |
| both at their mean, zero differential | converges (dynamic gmin stepping) |

With either clock sign the clock buffer's stages are driven hard to one side at the first Newton iterate and the cascode diode xqb1 goes to the NaN in the self-heating limiter; with the clock balanced the stages start in their linear range. The idle deck's clock therefore starts a quarter period early, at its mean at time zero, with its first crossing at time zero and the data's first edge moved from 120 to 100 ps, so that data and clock keep the phase that they had. Full runs of `benches/idle.py` by hand (schematic, the signoff header of each sample), after that change: sample 11 ran for the first time, with 20.24 mV of residual and 0.09 mV of common-mode shift; sample 19 ran, with 6.26 mV and 0.37 mV (6.25 mV and 0.37 mV with the clock started at its held level); sample 18 gave 11.77 mV and 0.20 mV against 11.76 mV and 0.20 mV before.
