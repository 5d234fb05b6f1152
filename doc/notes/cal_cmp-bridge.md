# cal_cmp: replica bridge and comparator

## Design

The replica leg of the positive-side termination (port rep of term, ten times the pad-side resistance, hanging from vcc and switched by the same t[4:0]) is wired at the top level to the rref pad. The off-chip reference resistor goes from rref to ground. The replica and the reference therefore carry one current, and no current mirror enters the comparison. The rref node sits at vcc times Rref / (Rrep + Rref). An on-chip divider of identical 10 kohm rppd units, two in parallel from vcc and five in series to ground, puts its tap at 10/11 of vcc. The two nodes are equal when the replica is exactly a tenth of Rref, whatever vcc is. The replica of the negative side is left open.

The reference is 4.99 kohm, the E96 value with 0.1 % tolerance nearest 5 kohm, which puts the target at 49.9 ohm a side. Its tolerance adds directly to the calibrated resistance. A 499 ohm reference would put the node at mid supply but draw 2.5 mA through the replica, more than the 2 mA budget of bias, replica and comparators. At 4.99 kohm the chain takes 455 uA at tt and one code step (1.7 to 1.8 % of the replica) moves the node by about 4 mV.

The comparator has three stages, all biased from nbh_clk, so it runs whenever ibias is present:

| stage | devices | tail |
|---|---|---|
| preamplifier | HV nMOS pair 80/2 um, 20 kohm rppd loads, gain about 6 | 50 uA |
| mirror stage | HV nMOS pair 32/2 um, HV pMOS mirror 16/2 um | 50 uA |
| output | HV pMOS 16/2 um against a 25 uA HV nMOS sink, HV nMOS pulling a vdd node against a weak LV pMOS, two inverters | 25 uA |

The inputs sit about 0.21 V under vcc, which is why the preamplifier has resistor loads (see cal_cmp-headroom.md). The output sink carries half the mirror stage's tail, so the output flips with the mirror stage balanced (see cal_cmp-trip-point.md). Only the vdd-side node and the inverters are 1.2 V devices.

cal_out is high while the replica resistance at the present code is above its target. A SAR that keeps each bit, from t4 down, while cal_out stays high ends at the largest code above target. The pad side then lands between 49.9 ohm and one code step above it, moved by the comparator offset and by the tracking of replica and pad side.

## Ports

| port | direction | function |
|---|---|---|
| rref | analog | bridge node, wired to the positive replica's rep and to the rref pad |
| cal_out | out | CMOS at vdd, high while the replica is above its target |
| vcc, vdd, gnd | | supplies |
| nbh_clk | in | HV bias line |

The cell draws 153 uA from vcc and the chain 455 uA more through the replica (tt, schematic operating point).

## Measurement

benches/comparators.py runs the SAR with an operating point at each of its five trial codes, with the pad side held 0.4 V under vcc as in the driver testbench. The calibrated resistance is the pad side's at the chosen code. The offset is found at that code by a DC sweep of the reference resistor over 8 % either way in 1 ohm steps. Where cal_out crosses half of vdd, the replica resistance follows from the rref voltage, and the offset is ten times the replica over the reference at that point, less one. It is printed in percent and in ohms at the pad side (times 49.9 ohm). The settling time runs from the code inputs stepping one code across the threshold, through 1 kohm with 100 ps edges, to cal_out crossing half of vdd, the slower of the two directions.

## Results

Schematic, `PYTHONPATH=$PWD python3 benches/comparators.py --corner CORNER`:

| corner | code | calibrated pad side (ohm) | offset (%) | settling (ns) |
|---|---|---|---|---|
| tt | 13 | 50.03 | -0.002 | 57.0 |
| ss_hot | 22 | 49.96 | 0.007 | 76.5 |
| ss_cold | 18 | 50.12 | -0.001 | 42.5 |
| ff_cold | 6 | 50.82 | 0.005 | 31.8 |

Over 20 mismatch samples at tt, with the kit's mismatch sections and the seeds 1 to 20 that signoff gives its samples (schematic, the same command under each sample's header):

| figure | min | max | sigma |
|---|---|---|---|
| chosen code | 12 | 13 | |
| calibrated pad side (ohm) | 49.97 | 51.15 | 0.40 |
| offset (%) | -0.63 | 0.83 | 0.40 |
| offset at the pad side (ohm) | -0.31 | 0.41 | 0.20 |
| settling (ns) | 41.6 | 228.8 | |

The calibrated pad side stays within 45 to 55 ohm in every sample with a margin of about 3.8 ohm. The corners were not run with mismatch.

The settling time grows as the threshold gets closer to a code, because the overdrive after the step is then small. The logic should allow at least 64 cycles of its 125 MHz clock (512 ns) after each trial code.
