# Predriver input and tap sizes

The largest final mux edge into the real predrivers was 26.9 ps at ss_hot against the plan's 25 ps (`benches/blocks.py`, the middle-code duty run, extracted tx_final with schematic predrivers). Most of the mux load was the predriver input. Its Nx=10 pair has a gain of about 4.7 from each base to the opposite collector, so the base-collector capacitance of the conducting side was Miller-multiplied, and at balance the input showed 128.5 fF a side at ss_hot against 55 fF with the pair switched (`benches/input_cap.py`). All three predrivers were also sized for the main tap.

## Design

Each pair device now has a neutralizing replica of the same Nx. The replica has its base and emitter on the input and its collector on the output of its own side, which moves the opposite way to the output that the pair device drives. Its base-collector charge thus cancels the Miller part of the pair's. At the balanced point both junctions sit near zero bias, so the replica matches the pair where the Miller charge peaks, and it tracks the pair over the HBT corners. Its junction is at most 0.09 V forward at the operating points and 0.14 V in the edges (below), so it carries no current worth counting.

The two usual alternatives do not fit this stage. The inputs come from the mux loads at vcc, so the conducting pair device has its base at vcc, and a cascode on its collector would need its own base at vcc + 0.55 V to hold the pair within 0.3 V of internal Vbc. A follower ahead of the pair would take one Vbe (0.89 V at ss_cold) from the tail node, which sits at 1.48 V at ss_cold. The pair's off side would then see about 1.8 V of Vce and need a cascode too, and the HV device over the LV tail would be left with about 0.27 V, at the cost of two followers' current. This estimate comes from the operating points and was not simulated.

The subcircuit takes its sizes as parameters with the main predriver's as defaults. The pre and post predrivers drive only the driver's Nx=1 tap followers, so `top/drive.spice` runs them at 12 tail units (1.2 mA) with Nx=4 pairs and replicas, a 40 um HV tail cascode and 205 ohm loads, which keeps the 245 mV swing and the pair's current density.

| parameter | main | pre, post |
|---|---|---|
| nx (pair and replicas) | 10 | 4 |
| units (100 uA tail units) | 33 | 12 |
| fingers (10 um HV cascode fingers) | 10 | 4 |
| wload, lload (rppd load) | 8 um, 2.01 um (74 ohm) | 3 um, 2.1 um (205 ohm) |

## Results

Input capacitance a side of the main predriver, balanced, mean over the 20 to 80 % part of the swing, and switched (`python3 benches/input_cap.py`, schematic, results/input-cap-CORNER.txt). The former figures are the bench's records at commit 05d206c, and at ss_hot a run of the same bench on the former cell, since no ss_hot record was kept:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| balanced, former (fF) | 127.2 | 128.5 | 146.8 | 129.2 |
| balanced (fF) | 76.8 | 85.9 | 82.1 | 68.6 |
| 20 to 80 % mean, former (fF) | 90.3 | 102.0 | 96.2 | 78.6 |
| 20 to 80 % mean (fF) | 71.3 | 81.8 | 76.6 | 61.7 |
| switched, former (fF) | 46.0 | 55.0 | 51.2 | 39.2 |
| switched (fF) | 63.6 | 73.5 | 70.2 | 55.4 |
| tap predriver, balanced (fF) | 30.6 | 34.3 | 32.8 | 27.3 |

The switched figure rises by the replica's own base-collector capacitance, which the pair's Miller gain no longer offsets there.

The largest final mux edge (`python3 benches/blocks.py`, one corner at a time, extracted tx_final, results/blocks-predrv-CORNER.txt; the earlier figures are from the clean-clone run at commit 34531ff):

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| largest mux edge, former (ps) | 19.7 | 26.9 | 21.0 | 15.0 | 25 (plan) |
| largest mux edge (ps) | 16.6 | 23.1 | 17.4 | 12.5 | 25 (plan) |

The blocks bench's tx_final deck and `benches/driver.py` instantiate every predriver with its default sizes, so their pre and post predrivers are the main one. The driver deck with the tap sizes in place, built from `benches/driver.py` by hand at ss_hot, gave 778.2 mVppd of swing, a 24.5 ps edge, 7.84 dB of de-emphasis at post code 15 and a 0.778 dB step, where the former cell gave 779.2 mVppd, 25.1 ps, 7.83 dB and 0.777 dB in the same tree.

Supply current of each predriver, from an operating point with the inputs switched (schematic, the tx_final bench's bias lines):

| predriver | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pre or post, former (mA) | 3.45 | 3.24 | 3.08 | 3.69 |
| pre or post (mA) | 1.30 | 1.22 | 1.17 | 1.39 |
| main (mA), unchanged | 3.45 | 3.24 | 3.08 | 3.69 |

The three predrivers take 6.05 mA at tt against 10.34 mA before. The blocks bench's drvbias run, which takes the predrivers from `top/drive.spice`, draws 40.76 mA at tt against 45.13 mA in the clean-clone run, with other changes to the tree in between.

## Operating points

With the inputs switched by 190 mV, the conducting pair device stays at 0.294 V of internal Vbc at ss_hot and 0.277 V at ff_cold, and every npn13G2 of the cell is under 0.9 V of Vce at the four corners. At vcc 2.625 V with the ss models the conducting device reaches 0.302 V at -40 degrees C and 0.314 V at 105 degrees C, in the main and the tap predrivers alike. These conditions are outside the four corners. The former cell was not run there, and its pair, loads and tail are the same.

The replica's collector is on the output of its own side, so its terminal Vce is that output less the input. It falls to -0.115 V in the edges at ss_hot (`python3 benches/tx_final.py --corner ss_hot`, results/tx_final-predrv-ss_hot.txt), so a bench that prints the smallest HBT Vce names a replica, which is a forward Vbc of 0.115 V across a device that carries no current. In that run the largest internal Vbc is 0.296 V, in the main pair.

The lane with these predrivers (`python3 benches/lane.py`, results/lane-predrv-tt.txt and lane-predrv-ss_hot.txt, extracted tx_final) compared 127 bits with no error at tt and at ss_hot. It printed its smallest HBT Vce as -0.141 V in the pre predriver's replica at tt and -0.129 V in the post predriver's at ss_hot.

## Input capacitance bench

With the tap predrivers, the bench's single deck of the predrivers and the ck5o load (div2 and dcc_det) found no operating point at some offsets at tt and ss_hot, with a NaN in an HBT's self-heating node. The predrivers alone converged at every offset, and the former cell sized as a tap predriver failed in the combined deck as well. The predrivers and the ck5o load share only the supplies and bias lines, so the bench now runs each in a deck of its own. At ss_cold, where the single deck converged, the split decks give the same figures to 0.1 fF.
