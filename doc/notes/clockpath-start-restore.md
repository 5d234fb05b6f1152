# cml2cmos: start after a held clock

cml2cmos AC-couples the collectors of its HBT pair into CMOS inverters whose inputs are restored to a replica trip point through resistors.

## Failure

In the clock-start run at ss_cold (slice from power-up, clock held for 20 ns, bias lines already settled), ck1g25 swung 422 mV from the first nanosecond, yet ckr stayed high for about 5 ns and the first wclk edge came 7.0 ns after the clock started. While the clock is held, each coupled input rests at the trip point with its collector at one extreme. Once the clock runs, that input swings between the trip point and one side of it, and only crosses as the restore resistor recentres it. At ss_cold the first inverter is barely above threshold at its trip point, so it needed most of its swing and several restore time constants.

## Fix

The collector swing is 0.46 V (2.2 um loads), the coupling capacitors are 9 x 9 um and the restore resistors about 9 kohm, for a restore time constant of about 1.2 ns and a 130 MHz corner. The first inverters and the trip replica are twice as wide, so the first stage drives the second with more of the rail. A three-inverter version was also tried. Its second stage loaded the first too much and ck1g25 to phase was over 100 ps longer at ss_cold, so the chain stays at four stages.

In a probe of the clockpath deck at ss_cold (operating point with the clock held, then the clock), ck and ckb swing rail to rail 1.2 ns after the clock starts against 3.6 ns before, and ck to phase fell from 511 to 533 ps to 438 to 451 ps.

## Results

`clock_start()` in `benches/r1_clock.py` runs the slice from power-up in long mode with rst_n low and idle, holds the 5 GHz clock for 20 ns and prints the time from the first clock edge to the first wclk rise (schematic):

| corner | dp_en | first wclk edge after the clock starts (ns) | wclk period (ns) | CPU (s) |
|---|---|---|---|---|
| tt | low | 2.86 | 3.98 | 216 |
| ss_hot | | no result | | |
| ss_cold | high | 4.25 | 4.02 | 277 |
| ff_cold | high | 2.71 | 3.99 | 265 |

The bias lines have settled when the clock starts (`nbl_clk` 510 mV and `nbh_clk` 1082 mV at ss_cold), and ck1g25 swings 424 mV differential within 2 ns.

With `dp_en` high the run stalls about 50 ps after the clock starts at tt and ss_hot, with the step falling to 1e-22 s on a pair of the post final mux in tx_final (`xfinal.xm3.xq6`), and with the real predrivers on the post predriver pair before it. Gear and trapezoidal integration, KLU and the sparse solver all stop there. With `dp_en` low, which is the bring-up order because the sequencer enables the data path after the clock runs, tt completes and ss_hot stops at the same pair. The ss_hot clock start is therefore not measured.

The predrivers and the driver are replaced in this deck by the tail gates they hang on the bias lines and by their input capacitance, because their data paths play no part in the clock start.
