# dcc_det: duty-cycle detector

## Design

Each side of the buffered clock (ck5o_p, ck5o_n from tx_final) passes through a 12 kohm rppd resistor into a 0.1 pF MIM capacitor. The gates of the preamplifier add an estimated 0.5 pF, so the low-pass has a time constant of about 7 ns. The two filtered means differ by the single-ended swing times (2 D - 1), where D is the duty of ck5o_p. With the 240 mV swing of the ck5o driver that is 4.8 mV per % of duty. The filtered nodes sit about 0.12 V under vcc and feed the same three-stage comparator as cal_cmp (see cal_cmp-bridge.md). The resistors are 0.5 um wide, and the cell presents 1.2 fF in parallel with about 12 kohm to each clock line at 5 GHz (tt, schematic AC run).

dcc_out is high while the duty of ck5o_p is above 50 %.

## Ports

| port | direction | function |
|---|---|---|
| ck5o_p, ck5o_n | in | buffered 5 GHz clock from tx_final |
| dcc_out | out | CMOS at vdd, high while the duty of ck5o_p is above 50 % |
| vcc, vdd, gnd | | supplies |
| nbh_clk | in | HV bias line |

The cell draws 134 uA from vcc (tt, schematic operating point).

## Measurement

benches/comparators.py stands in for the ck5o driver with complementary trapezoids of 30 ps edges between vcc and vcc less 240 mV, through 200 ohm (the driver's collector loads) and loaded by 40 fF each. The duty is the high time at mid level over the 200 ps period. For each duty the filter nodes start at the clock's mean and the run lasts 20 ns, about three time constants. The edge is found by bisection over -3 to +3 % of duty to within 0.05 %, and is printed as the input-referred offset in % of duty. The gain is the change of the filtered difference between those two ends, in mV per % of duty. The settling time runs from a duty step of 1 % either side of the edge to dcc_out crossing half of vdd, the slower of the two directions.

Note that the testbench keeps the 240 mV swing at every corner. The real swing follows the rppd spread and the tail current of the ck5o driver, and the offset in duty scales inversely with it.

## Results

Schematic, `PYTHONPATH=$PWD python3 benches/comparators.py --corner CORNER`. At every corner the nominal offset is within the 0.05 % resolution of the search and is printed as -0.023 %.

| corner | offset (% duty) | gain (mV per %) | settling (ns) |
|---|---|---|---|
| tt | -0.023 | 4.799 | 35.8 |
| ss_hot | -0.023 | 4.799 | 42.0 |
| ss_cold | -0.023 | 4.799 | 35.2 |
| ff_cold | -0.023 | 4.798 | 30.6 |

Over the same 20 mismatch samples at tt as cal_cmp:

| figure | min | max | sigma |
|---|---|---|---|
| offset (% duty) | -0.49 | 0.35 | 0.24 |
| settling (ns) | 35.1 | 37.6 | |

Every sample tells the sign of a 0.5 % duty error. The corners were not run with mismatch.
