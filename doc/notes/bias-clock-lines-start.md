# bias: clock lines from power-up

The clock chain is biased by `nbl_clk` (56 tails and the 66 DCC cells of tx_final) and `nbh_clk` (175 follower and buffer units and 32 tail sinks). In the lane's start state the supplies ramp over 1 ns, ibias follows at 1.5 to 2 ns, and the 5 GHz clock is held for 20 ns before it starts.

## Failure

In an earlier r1_clock run at ss_cold (slice from power-up, the previous bias cell, schematic, not repeated here), ck1g25 did not toggle for 20 ns, swung 256 mV differential at 20 to 25 ns and 419 mV at 35 to 40 ns, and the vcc current was still rising from 30 to 60 mA. Each clock line had a 200 uA feed and two diode units for roughly 60 and 200 tail gates, and all the pMOS feeds hung on one mirror gate with a 1 pF hold capacitor, which a 100 uA leg had to pull 0.6 V down from vdd.

## Fix

- Each always-on line has its own mirror gate, fed by a 200 uA leg from the ibias mirror, with a 0.12 pF hold capacitor.
- `nbl_clk` and `nbh_clk` have 800 uA feeds into eight diode units, `nbl_drv` 800 uA into eight units, `nbh_idle` 400 uA into four.
- The ibias filter capacitor is 0.25 pF.

## Results

`benches/bias.py` prints the time from the start of the supply ramp until each always-on line current stays within 1 % (schematic):

| corner | nbl_clk (ns) | nbh_clk (ns) | slowest always-on line (ns) |
|---|---|---|---|
| tt | 9.65 | 11.65 | 14.05 |
| ss_hot | 11.25 | 14.05 | 16.45 |
| ss_cold | 10.45 | 12.85 | 15.25 |
| ff_cold | 8.41 | 9.61 | 12.01 |

The bias cell draws 4.79 mA from vdd and 1.86 mA from vcc at tt, against about 1.5 mA in all before.

## Unpowered clamp during the ramp

The same bench showed 1.382 V across `xnhv` at ff_cold, 1.19 ns into the ramp, before ibias arrives. The vcc ramp lifts the HV cascode node through the pMOS diode faster than the weak clamp diode can hold it. A stack of two 2/0.5 um diode-connected LV nMOS on each cascode node conducts only near 1 V and holds the peak to 1.285 V. It adds about 1 % to the HV line currents at ff_cold and nothing measurable at ss_cold.
