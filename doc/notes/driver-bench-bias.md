# Driver bench on the bias cell

`benches/driver.py` fed each bias line from a 100 uA bench source into one diode unit, in place of the bias cell, and the swing, rout and de-emphasis rows were read from that deck. The bench now holds the bias cell with the instance line of `top/drive.spice`. ibias comes from the lane's reference (`slicedeck.bias_input`, 2.5 V through 20.4 kohm), dp_en is low only in idle, and mode_long reaches the bias cell and the driver through 1 kohm, so the lines switch as the logic switches them. The gates of the rest of the slice hang on the lines as unit devices, as in `benches/drvbias.py`. `benches/driver_op.py` takes the same deck.

## Settling

Every run of the bench starts from its operating point. At each corner the op values of nbl_drv, nbh_clk, nbl_dp, nbh_tap and gm are within 0.05 mV of the values that `benches/drvbias.py` reaches 45 ns after power-up (nbl_drv 0.4570 V at tt, 0.4827 V at ss_hot, 0.5083 V at ss_cold, 0.4313 V at ff_cold), so the operating point is the settled state and no other solution. During the swing run the bench reads the mean of every bias line, switch gate, the cascode base and the predriver cascode gates over the measuring window against its op value, prints the largest shift as `bias_drift_pct` and fails above 1 %. The largest is on gq, 0.03 to 0.16 %.

## Results

Before is commit 1484c32 as committed, with the bench's ideal lines. After is the bias cell in the bench and no other change. Schematic, one `python3 benches/driver.py --corner NAME` at each corner:

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| swing, before (mVppd) | 869.8 | 795.5 | 836.1 | 933.5 | at least 700 |
| swing, after (mVppd) | 906.3 | 779.1 | 797.7 | 1040.4 | at least 700 |
| rout per side, before (ohm) | 51.51 | 52.23 | 52.04 | 50.44 | 45 to 55 |
| rout per side, after (ohm) | 51.63 | 52.14 | 51.85 | 50.61 | 45 to 55 |
| de-emphasis at post 0, before and after (dB) | 0.000 | 0.000 | 0.000 | 0.000 | at most 0.1 |
| de-emphasis at post 15, before (dB) | 7.745 | 7.631 | 7.695 | 7.788 | at least 6 |
| de-emphasis at post 15, after (dB) | 7.739 | 7.641 | 7.707 | 7.776 | at least 6 |
| largest step, before (dB) | 0.772 | 0.732 | 0.760 | 0.785 | at most 1 |
| largest step, after (dB) | 0.770 | 0.734 | 0.763 | 0.782 | at most 1 |
| driver vcc current, before and after (mA) | 23.85, 24.70 | 22.22, 21.67 | 22.71, 21.43 | 25.59, 28.44 | |

The rows hold. The swing now follows the bias cell over the corners. ibias is 97.5 uA at ss_cold and 101.9 uA at ff_cold, and the cell's mirrors add to that spread, so the driver's tails carry 6 % less than the bench lines gave at ss_cold and 11 % more at ff_cold.

## Cascode window with the bias cell

`benches/driver_op.py` holds the cascodes to Vce at most 1.2 V with the pad at vcc and internal Vbc at most 0.3 V with the pad at vcc - 0.6 V. Both depend on the cascode base's depth d under vcc, and at -40 C they leave d a window of 11 mV at ss_cold and 17 mV at ff_cold (driver-cascode-window.md). d comes from a divider from vcc with one nbh_clk unit `xmbs` in its top resistor. From the former bench lines that unit drew 110 uA at ss_cold and 116 uA at ff_cold, and d was 325 and 335 mV. From the bias cell it draws 98 and 134 uA, and d is 317 and 345 mV. The window is then missed at both cold corners:

| figure | tt | ss_hot | ss_cold | ff_cold | bound |
|---|---|---|---|---|---|
| largest Vce, bench lines (V) | 1.139 | 1.085 | 1.198 | 1.197 | 1.2 |
| largest Vce, bias cell (V) | 1.143 | 1.080 | 1.188 | 1.209 | 1.2 |
| largest internal Vbc, bench lines (V) | 0.284 | 0.272 | 0.293 | 0.281 | 0.3 |
| largest internal Vbc, bias cell (V) | 0.282 | 0.276 | 0.301 | 0.274 | 0.3 |

The divider's share of d grows with vcc, and every line of the bias cell carries more at ff_cold. The lane has always biased the driver from this cell, so these misses were in its operating point before this bench showed them. Other sources of d were tried in the driver, each under an HV cascode gated by gm that keeps an LV unit under 1.32 V:

| cascode base | d at ss_cold | d at ff_cold |
|---|---|---|
| divider and nbh_clk unit, as committed | 317 mV | 345 mV |
| the same unit under the cascode | 308 mV | 335 mV |
| one nbl_drv unit, with the divider | 320 mV | 344 mV |
| one nbl_drv unit in 20 um of rppd, no divider | 344 mV | 324 mV |
| the same in 12.6 um over a 247 um divider | 325 mV | 326 mV |
| four nbl_drv units in a quarter of those resistors | 318 mV | 340 mV |
| four nbl_drv units in 5.13 um, no divider | 324 mV | 333 mV |

The fourth and fifth balance only through the cascodes' base current in 2 to 3 kohm, which follows the HBT's current gain and the tail current, as the sixth shows with the same ratio in a quarter of the resistance. The last met both bounds at every corner in `benches/driver_op.py` (largest Vce 1.145, 1.098, 1.195 and 1.197 V and internal Vbc 0.280, 0.258, 0.294 and 0.285 V at tt, ss_hot, ss_cold and ff_cold), and in short mode at ss_cold and ff_cold. With the predriver cell's Miller replicas on the pair inputs, which were in the tree at the same time, the de-emphasis ladder's first operating point at tt failed in gmin and source stepping. A second try with 1 Gohm shunts on every node was still stepping after 8 minutes and was stopped, and a node set on the cascode base made every ladder state fail, so this base is left out until its operating point converges.

## Runs

The before and after tables come from `python3 benches/driver.py --corner NAME` and `python3 benches/driver_op.py --corner NAME` run by hand, before on an archive of commit 1484c32 and after with only the bench changed. The variants were run through the same benches on copies of the cell. The figures of the driver as it now stands, with the wider post switch, are recorded in results/driver-bench-NAME.txt and results/driver-op-NAME.txt.
