# tx_final: operating point of the idle run from the on state

The idle run of benches/tx_final.py holds nbl_dp and nbl_tap at gnd through 50 ohm while the clock runs, with the predrivers and the driver followers as load. Once the predriver cascode gate became an npn13G2 follower on nbh (base and collector on vcc, a 2 um HV NMOS pull-down and a 26 um by 26 um MIM), this run no longer reached its operating point at tt. ss_hot, ss_cold and ff_cold still passed, and so did every other run of the bench at tt.

## Failure

`python3 benches/tx_final.py --corner tt` stopped in the idle run with "timestep too small" at the initial time point, naming x1.xqb1, the diode-connected device on the amplifier cascode bias. The log shows the kit HBT's temperature limiting function receiving NaN before any stepping starts, then dynamic gmin, true gmin and source stepping failing. The retry with 1 Gohm on every node failed the same way.

## Cause

The idle deck was cut to a bare operating point (schematic, tt) and changed one thing at a time:

| deck | result | CPU s |
|---|---|---|
| as run | fails, gmin and source stepping | 78.6 |
| predriver of commit ad822e5 (resistive cascode divider) | converges by true gmin stepping | 2.7 |
| that predriver with the new 26 um MIM | converges by true gmin stepping | 2.7 |
| follower replaced by an ideal source at 1.725 V | fails | |
| follower replaced by an ideal source at 1.499 V (the old divider level) | fails | |
| predriver tails on nbl_clk, so that they conduct | fails | |
| clock sources held at their mean, 2.1 V | fails | |
| `.options rshunt=1e9` | fails | |
| `.options gminsteps=100 srcsteps=100` | fails | |
| `.nodeset` on the three predriver cascode gates | fails | |
| `.nodeset` on nbl_clk, nbh_clk, cascode, cascode_top and the cascode gates | converges by true gmin stepping | 3.8 |
| `.nodeset` of every saved node from the code 32 operating point | converges without stepping | 0.5 |

The NaN message appears in the converging decks as well, so the first Newton step from zero drives an HBT's self-heating out of range in every case, and whether gmin stepping then recovers depends on small changes to the deck. The circuit has an operating point with the data path off, and the npn follower is not its cause, because an ideal source in its place fails too. The new predriver moved a stepping path that was already narrow (the data path off state has many nodes held only by junction leakage, see tx_final-idle-op.md). No cell change is indicated.

At the converged point the predriver cascode gates sit at 1.725 V, the predriver tails at 1.962 V and the node between the HV cascode and the LV tail device at 1.091 V.

## Fix

The bench now starts the solver of the idle run and of the short-mode run from the operating point of its own code 32 duty run: a `.nodeset` of every saved node voltage at its first time point, less the supply and clock source nodes and the lines that the run turns off. A nodeset only sets the first guess and is released before the operating point is accepted, so the solution is still that of the data path off state. At tt the idle run then converged on the first attempt without gmin stepping. At ss_hot, ss_cold and ff_cold it still went through true gmin stepping, and converged without the 1 Gohm retry. At ss_hot and ss_cold the idle operating point was also solved without the nodeset, where it converges as before: every node voltage, thermal nodes included, agreed with the nodeset solution within 1 nV at ss_hot and 33 uV at ss_cold.

## Results

Schematic, `python3 benches/tx_final.py --corner CORNER` after the fix. CPU is the user time of the whole bench on a loaded machine.

| corner | errors / bits | duty over codes | largest internal Vbc | smallest Vce | CPU s |
|---|---|---|---|---|---|
| tt | 0 / 369 | 42.6 to 56.7 % | 0.295 V (xprdpost.xq2) | 0.480 V (x1.xlatch_e3_q1) | 309 |
| ss_hot | 0 / 375 | 41.3 to 58.0 % | 0.298 V (xprdpost.xq2) | 0.395 V (x1.xlatch_e3_q1) | 363 |
| ss_cold | 0 / 369 | 43.5 to 55.8 % | 0.286 V (xprdmain.xq2) | 0.573 V (x1.xlatch_e3_q2) | 325 |
| ff_cold | 0 / 369 | 43.7 to 55.7 % | 0.289 V (xprdpost.xq2) | 0.558 V (x1.xlatch_e3_q1) | 304 |

With the data path off (idle_max_lv_mos_v), the largest voltage across an LV MOS device is 1.202 V at tt, 1.141 V at ss_hot and ss_cold and 1.262 V at ff_cold.
