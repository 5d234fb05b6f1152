# tx_final at the crossed corners

benches/tx_final.py runs the final muxes, their latches and the 5 GHz clock buffer with the predrivers and driver followers as load, over DCC codes 32, 0 and 63, two data runs and the data path off.

## Results

Schematic, run by tools/crossed.py (results/crossed/tx_final-*.txt):

| corner | errors / bits | mux edge, worst | duty over codes | largest internal Vbc | smallest Vce | CPU s |
|---|---|---|---|---|---|---|
| ss_cold_high | 0 / 369 | 20.0 ps | 43.3 to 56.0 % | 0.299 V (x1.xm3.xq3) | 0.554 V | 304 |
| ff_hot_low | 0 / 369 | 18.0 ps | 42.1 to 57.1 % | 0.266 V (x1.xm3.xq3) | 0.398 V | 243 |
| ff_passive_wcs | 0 / 369 | 17.3 ps | 41.3 to 57.9 % | 0.306 V (xprdpre.xq2) | 0.448 V | 239 |
| ss_passive_bcs | 0 / 369 | 20.0 ps | 43.7 to 55.7 % | 0.266 V (x1.xm3.xq3) | 0.517 V | 272 |

## ss_passive_bcs: operating point

The ss_passive_bcs row of the table is the run after the fix below (`python3 tools/crossed.py --corner ss_passive_bcs tx_final`, results/crossed/tx_final-ss_passive_bcs.txt, schematic). Before it, the corner gave no figures:

The first deck (DCC code 32, data running) stops with "timestep too small" at the initial time point. The log shows the kit HBT's temperature limiting function receiving NaN and names x1.xqb1, the diode-connected device that sets the amplifier cascode base. This is the failure described in tx_final-idle-op.md, where the data-path-off deck failed the same way at tt and the cell was given tail bleeders. Here the active deck fails, so the operating point of this corner (ss MOS, wcs HBT, bcs rppd and MIM at 27 C) is the one to reproduce. The same deck, cut to an operating point, fails the same way, and converges with `option rshunt=1e9` (1 Gohm from every node to ground), with cascode_top at 1.676 V (vcc 2.5 V). The circuit therefore has an operating point, and the failure is in reaching it. A bleeder or node set that holds cascode_top while its diode is not yet conducting was not tried, and the cell was not changed.

Fix: benches/tx_final.py now repeats a run whose operating point fails with `.options rshunt=1e9`, as benches/idle.py and benches/offstate.py do, and says so on stderr. At ss_passive_bcs the three duty runs took the retry and the data runs did not need it; every figure then passes (table above). In the blocks bench at tt no run took the retry, and it gave the same figures as the clean-clone run at commit afa217e. The shunts only help the solver to the operating point: a start from power-up at this corner, which the lane would show, was not run.

## ff_passive_wcs: predriver base-collector

The pre predriver's input pair reaches 0.306 V of internal Vbc, against 0.3 V while data runs. At ss_cold the same device was the worst at 0.274 V. Its load is rppd, so the wcs resistors raise the swing that sets Vbc, while the HBT is at its bcs model, a pairing that no locked corner makes. The cause was not isolated further. A predriver load a few ohms lower, or one more emitter on the pair, as was done for the muxes, should give the margin.
