# logic: wake with power_down still set

`rtl/line.sv` drove dp_en low whenever power_down was set and the line stayed in idle. Leaving idle
needs the line's ready, which needs dp_en high for 6 words. An exit asked for with power_down still
set therefore could never start. With CONTROL written to 0x000D and then to 0x0009 (idle_request
cleared, power_down kept), the RTL was still in idle a microsecond later with dp_en low and the
sequencer in run (state 7). No wait counted the stall, so there was neither a time-out nor a fault.
The idle_power_down case of `benches/logic.py` missed it because it clears both bits in one write.

dp_en now follows the request and not the line state. It is held low only while power_down is set,
idle is requested and no burst sequence is pending, so clearing idle_request or starting a burst
sequence raises it whatever power_down says, and idle falls 6 words (24 ns) after that as before.
The wake also has a limit of its own. If the line has not left idle 32 words (128 ns) after an exit
or a burst was asked for, the sequencer goes to the fault state with timed_out and step 7 in STATUS.

## Cases

| case | run | result |
|---|---|---|
| wake_power_down | RTL before the change, new testbench | line in idle, dp_en 0, state 7, no time-out (a miss) |
| wake_power_down | RTL after the change | idle falls 38 ns after the write of 0x0009, dp_en leads by 28 ns |
| wake_timeout | RTL after the change, wake counter forced to zero | fault 138 ns after the request, timed_out, step 7 |

All three are from `PYTHONPATH=. python3 benches/logic.py` runs of the Icarus testbench.
