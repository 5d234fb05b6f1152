# INTREL logic

The logic is synthesisable SystemVerilog clocked by wclk (250 MHz) from the slice. Its state machines,
the calibration loops and the PRBS generator step on every second wclk edge (a 125 MHz tick), so the
design has one clock. The 80-bit word made each tick is sent as two 40-bit words on d[39:0], bits 39:0
first, and d[0] of each word is sent first. The idle and burst control runs on every wclk edge, so idle
moves only at 40-bit word boundaries.

| module | file | function |
|---|---|---|
| intrel_logic | rtl/intrel_logic.sv | top level, reset synchroniser, 125 MHz tick, output flops to the slice |
| regs | rtl/regs.sv | register block |
| sequencer | rtl/sequencer.sv | bring-up steps and their time-outs |
| sar | rtl/sar.sv | successive approximation on an asynchronous comparator, used for term_code and dcc_code |
| sync2 | rtl/sync2.sv | two-flop synchroniser for cal_out and dcc_out |
| line | rtl/line.sv | idle, dp_en and the OOB burst sequences |
| prbs | rtl/prbs.sv | PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1), 80 bits a tick |
| word2to1 | rtl/word2to1.sv | 2:1 stage to d[39:0] |

## Ports

| port | dir | function |
|---|---|---|
| wclk | in | word clock from the slice. It stops while the clock chain has no bias |
| por_n | in | power-on reset, asserted asynchronously and released on wclk |
| reg_address[3:0], reg_write_data[15:0], reg_write_enable | in | register port, sampled on the rising edge of wclk |
| reg_read_data[15:0] | out | register read data, combinational from reg_address. A read holds reg_address for two wclk cycles and takes the data at the second rising edge |
| word_in[79:0] | in | external word, sampled on the tick when the pattern is 3 |
| d[39:0] | out | word to the slice |
| rst_n, dp_en, idle, mode_long | out | slice controls |
| pre_code[2:0], main_code[5:0], post_code[3:0], term_code[4:0], dcc_code[5:0] | out | slice codes |
| cal_out, dcc_out | in | comparator results, asynchronous |

Every output to the slice leaves a wclk flop with an asynchronous reset, so the outputs are defined as
soon as por_n falls, before wclk runs. d leaves its 40 flops with no gate after them
(`logic/synth.ys` asserts it). The flow must hold d within 0.2 ns and 2.2 ns of the rising edge of wclk,
which is an output delay of 1.8 ns (max) and -0.2 ns (min) against a 4 ns clock.

## Bring-up

The sequencer starts by itself when reset is released. Every step has a limit counted in ticks of 8 ns,
and a step that reaches its limit sends the sequencer to the fault state with timed_out and the step
number in STATUS.

| step | state | action | leaves when | limit |
|---|---|---|---|---|
| reset | 0 | every control at its reset value | next tick | |
| bias | 1 | dp_en high | 32 ticks (256 ns) | the wait itself |
| cal | 2 | SAR on cal_out, 64 ticks (512 ns) a compare | SAR done | 404 ticks (3.23 us) |
| release | 3 | rst_n high | 16 ticks (128 ns) | the wait itself |
| dcc | 4 | SAR on dcc_out, 128 ticks (1.02 us) a compare | SAR done | 918 ticks (7.34 us) |
| load | 5 | tap codes of the chosen mode loaded | next tick | |
| wake | 6 | line leaves idle | line active, or held idle by request | 16 ticks, or the line's wake limit |
| run | 7 | | restart | a later exit or burst that waits past the line's wake limit |
| fault | 15 | idle high, dp_en and rst_n low | restart | |

The termination resistance falls as term_code rises, and cal_out is high while the replica leg is above
the reference resistor, so the termination SAR keeps a trial bit when cal_out is high. It lands on the
highest code still above the reference. A higher dcc_code raises the duty and dcc_out is high while the
duty is above 50 % plus the detector offset, so the duty SAR keeps a bit when dcc_out is low. Each
compare waits its settling count after the code changes, which includes the two synchroniser flops.

term_code is found once, at bring-up, and then held. The datasheet's output impedance figures are for a
code found at the operating temperature, and the code moves from 18 at ss_cold to 22 at ss_hot (datasheet,
Codes). A restart (CONTROL bit 1) calibrates again, and is needed once the die temperature has moved far
from its value at bring-up.

A loop whose comparator never changes over its code range fails. For the SAR that is a result of all
ones, or a result of zero after which code 0 is compared once more and still asks for a lower code. A
failed termination calibration leaves term_code at the TERM register (reset 16) and a failed duty loop
leaves dcc_code at 32. Both stop the sequencer in the fault state with cal_failed or dcc_failed set.

## Idle and OOB

Once bring-up has loaded the codes, the line leaves idle unless idle_request is set. dp_en must have
been high for 6 words (24 ns) before idle may fall, which keeps the 20 ns wake bound with one word of
margin. With power_down set, dp_en falls one word after idle rises. dp_en follows the request and not
the line state: it rises as soon as idle_request is cleared or a burst sequence is started, whatever
power_down says, and idle falls 7 words (28 ns) later at the pins, as the bench's dp_en lead shows.
A wake that has not left idle 32 words (128 ns) after it
was asked for sends the sequencer to the fault state with timed_out set and step 7 (or 6 during the
wake step) in STATUS.

While idle is high, d holds the all-zero word, so the off data pairs see no data edges in OOB gaps, in
the wake words before an exit and during bring-up. The hold is taken from the same flop as the idle
output, so d is zero for exactly the words in which idle is high. The PRBS generator keeps running,
so the first word after idle falls, and every burst word, is the generator's word for that cycle. The
slice's own pipeline delays d against idle, so the data-pair bases still see the last active words for
that delay after idle rises, and the zero word for the same time after idle falls.

An OOB start sends six bursts of 27 words (108 ns) with idle low, each followed by a gap with idle high,
of 27 words (108 ns) for COMWAKE or 80 words (320 ns) for COMRESET and COMINIT. Implementation of
1.5Gbps Serial ATA, Table 1, bounds the COMRESET gap to 310 to 329 ns and the COMWAKE gap to 103 to
109 ns. It gives no burst length, so the 106.7 ns burst is held to the COMWAKE window. The line stays
idle after the sixth burst and then follows idle_request.

## Registers

Addresses not listed read as zero. Reset values are in parentheses.

| address | name | bits |
|---|---|---|
| 0x0 | CONTROL | 0 mode_long (1), 1 restart (write 1), 2 idle_request (0), 3 power_down (0), 5:4 pattern (0): 0 PRBS7, 1 PRBS31, 2 clock 1010, 3 word_in, 6 oob_start (write 1), 7 oob_long_gap (0) |
| 0x1 | LONG_TAPS | 2:0 pre (2), 7:4 post (8), 13:8 main, read only, 50 less pre and post |
| 0x2 | SHORT_TAPS | 5:0 main (31) |
| 0x3 | TERM | 4:0 term_code after a failed calibration (16) |
| 0x4 | FORCE | 0 term_code, 1 dcc_code, 2 tap codes (all 0) |
| 0x5 | FORCED_CODES | 4:0 term_code (16), 13:8 dcc_code (32) |
| 0x6 | FORCED_TAPS | 2:0 pre (0), 8:3 main (31), 12:9 post (0) |
| 0x8 | STATUS | 3:0 state, 4 line settled, 5 fault, 6 cal_failed, 7 dcc_failed, 8 timed_out, 12:9 step that timed out, 13 oob_busy, 14 idle, 15 dp_en |
| 0x9 | RESULTS | 4:0 term_code, 13:8 dcc_code, as driven |
| 0xa | CODES | 2:0 pre_code, 8:3 main_code, 12:9 post_code, 13 mode_long, as driven |

In long mode main_code is 50 less pre and post, so the tail stays at 50 units. In short mode pre_code
and post_code are 0 and main_code comes from SHORT_TAPS. The tap codes follow the registers from the
load step on. A forced code overrides the sequencer in every state, the fault state included.

## Testbench

`tb/tb_logic.sv` closes the logic around `tb/slice_model.sv`, which answers cal_out and dcc_out from a
decision table written by `intrel/plant.py` after transport delays unrelated to wclk. The plant sets the
delays (cal_settle_ns 100.3 and dcc_settle_ns 400.7 unless a case gives others), and every run checks
that the testbench reports the delays it was given.
The model starts wclk 20 ns after ibias and stops it when ibias falls. The testbench counts every output
bit that is x or z at any wclk falling edge once por_n has fallen, and prints the count as
reset_unknown_outputs.

`benches/logic.py` runs the cases below, prints each case's result on stderr and the figures on stdout.
`intrel.plant.train()` runs the same testbench once around one plant and returns the codes the logic
drives, in about 1.2 CPU seconds.

| case | checks |
|---|---|
| power_on | bring-up from the register reset values reaches run with no time-out, codes as the plant predicts |
| spread (9 runs) | term_ohm scaled by 235/260, 1 and 285/260 against cal_cmp offsets of -3, 0 and +3 sigma, dcc_det offsets of -3, 0 and +3 sigma spread over them, codes as the plant predicts |
| comparators_ss_cold_high, comparators_twice_ss_cold_high | comparator settling of the ss_cold_high crossed corner (cal_cmp 210 ns, dcc_det 34.67 ns) and twice that, codes as the plant predicts. A settling time at or above the SAR's wait (508 ns for cal_cmp, 1020 ns for dcc_det) is a miss whatever code results |
| rref_above_range, rref_below_range | fault within the calibration limit, cal_failed, term_code 16, line in idle |
| calibration_timeout | the SAR's done held low, fault by time-out in step 2 within its limit |
| comwake, comreset | six bursts, bursts of 103 to 109 ns, gaps within the window of their sequence, the line idle at least that long after the last burst |
| comwake, comreset (trace) | every word while idle is high is zero, every word while idle is low is the PRBS7 word of its own cycle, bursts and the exit after the sequence included |
| idle_power_down | dp_en falls in idle and leads the next exit by at least 20 ns |
| wake_power_down | CONTROL 0x000D, then 0x0009 200 ns later, so the exit is asked for with power_down set: dp_en falls in idle, idle falls within 128 ns of the request with no time-out, d traced as for the bursts |
| wake_timeout | as wake_power_down with the line's wake counter forced to zero: fault 128 to 144 ns after the request, timed_out in step 7, line in idle, dp_en and rst_n low |
| prbs7, prbs31 | 5120 bits of d against `intrel.prbs.prbs7` and `benches.logic.prbs31`, no error |
| registers | read back, forced codes, main_code for every pre 0 to 7 and post 0 to 15, short mode |
| restart | a restart written after bring-up runs every step again and returns to run |
| short_mode | mode_long 0, pre 0, main 31, post 0 |
| gates_power_on | the Yosys netlist of `synth.ys` in `tb/tb_reset_gates.sv`: power-on to run, codes as the plant predicts, no unknown output |

Every RTL case also checks that d and idle move only on a rising edge of wclk, that d does not change
while idle stays high (idle_data_changes, sampled on every falling edge of wclk), that idle never falls
less than 20 ns after dp_en rises, and that no output is unknown after reset. The gate-level run checks
idle_data_changes as well. reset_unknown_outputs is
the sum over every run, the gate-level one included. The comparator sigmas are
measured offset sigmas of benches/comparators.py (`--cal-sigma` 0.40 % of resistance, `--dcc-sigma` 0.24 % of duty).

Figures from `PYTHONPATH=. python3 benches/logic.py` with the default sigmas, 27.0 CPU seconds and 28.3 s
of wall time on one core. All are from the RTL except the gates_power_on case, which runs the
generic-gate netlist with zero delays:

| figure | value |
|---|---|
| failures | 0 |
| reset_unknown_outputs | 0 |
| bring-up to run (us) | 9.28 |
| calibrated termination over the spread, model (ohm) | 49.51 to 51.18 |
| largest duty error after the loop, model (%) | 0.87 |
| fault after calibration began, reference above and below the range (ns) | 3136, 2616 |
| burst, COMWAKE gap, COMRESET gap (ns) | 108, 108, 320 |
| data words and exits traced in each burst case | 191, 7 |
| dp_en lead at idle exit after power-down (ns) | 28 |
| idle exit after the request with power_down set (ns) | 38 |
| fault after a stalled wake request (ns) | 138 |

The cal_cmp settling at ss_cold_high leaves 298 ns of the 508 ns wait, and twice that leaves 88 ns.
Both cases land on the plant's codes. With the same plant, a cal_cmp delay of 500 ns still gave code 13
and 520 ns gave code 7 with no fault, which is why a settling time past the wait is a miss by itself.

## Flow

`benches/flow.py` takes the logic through the kit's stock OpenROAD flow ($FLOW_HOME, platform
ihp-sg13g2) with `logic/flow/config.mk`: synthesis on the typical library, floorplan, placement,
clock tree, routing and fill, with timing repair at the slow (1.08 V, 125 degrees C) and fast
(1.32 V, -40 degrees C) libraries. It then times the routed database with the flow's extracted
parasitics and the logic's own SDC (`logic/flow/intrel_logic.sdc`) at both libraries, one RC for
both, since the platform has one rule set. The SDC holds these constraints:

| constraint | value |
|---|---|
| wclk | 4 ns, 0.1 ns uncertainty. The 125 MHz state logic is held to the same period |
| derate | 0.95 early and 1.05 late, on cell and net delays |
| d[39:0] and the other outputs to the slice | output delay 1.8 ns max and -0.2 ns min, so they change no earlier than 0.2 ns and settle by 2.2 ns after wclk rises at the port |
| reg_address, reg_write_data, reg_write_enable, word_in | input delay 2.2 ns max and 0.2 ns min |
| reg_read_data | output delay 0.5 ns max and 0 min, two cycles from reg_address |
| cal_out, dcc_out | asynchronous into their synchronisers: 4 ns max delay with no clock latency, no hold check |
| por_n | asynchronous assertion, released through the reset synchroniser: false path |

The flow's platform tracks miss the cells' grid, so `logic/flow/make_tracks.tcl` puts Metal1 to
Metal5 on a 0.48 by 0.42 um grid and `fastroute.tcl` sets a layer adjustment of 0.3. The clock tree
uses clusters of 8 and a buffer distance of 100 um, to keep within the library's fanout of 8. The
flow's `make lvs` compares nothing on this platform (it writes "LVS not supported on this platform"
and exits 0), so the bench runs the kit's KLayout LVS deck on the flow's GDS against its CDL in its
place, and fails when they differ.

From `make flow` (results/flow.txt, routed layout):

| figure | value |
|---|---|
| setup slack, slow (ns) | 0.324 |
| hold slack, slow (ns) | 0.087 |
| setup slack, fast (ns) | 1.160 |
| hold slack, fast (ns) | 0.064 |
| d[39:0] setup slack, slow and fast (ns) | 1.004, 1.625 |
| d[39:0] hold slack, slow and fast (ns) | 0.650, 0.114 |
| derate (%) | 5 |
| routing violations | 0 |
| LVS against the flow's netlist | match |
| instances, without fill | 2,516 |
| die (um2) | 109,445 |
| flow wall time on 2 cores (min) | 3.6 |

The picture of the routed logic is `doc/plots/logic-routed.png`.

## Make targets

Run from `logic/`: `make synth` (Yosys with read_slang, 1783 generic cells), `make bench`,
`make fault` (the planted calibration-sense bug on a copy of the committed tree, which must give
failures above zero) and `make unit`.
