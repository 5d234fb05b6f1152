# logic: OOB busy flag

The first burst runs of `benches/logic.py` (comwake and comreset cases) saw one burst instead of six.
oob_busy was decoded from the line state without a flop, and Icarus showed it low for zero time when the
state stepped from a gap to the next burst. The testbench waits for oob_busy to fall, so it ended the
sequence early. A gate-level decode of the same two state bits can glitch in the same place.

oob_busy is now a flop in `rtl/line.sv`, set from the next state. Both cases then gave six bursts of
108 ns with gaps of 108 ns (COMWAKE) and 320 ns (COMRESET), from the RTL.
