# logic: d held while idle

`rtl/word2to1.sv` sent the generator's words on d in every state, idle included. dp_en stays high in
OOB gaps and in the words before every exit, so in those words 10 Gb/s data reached the bases of the
data pairs that idle had turned off and coupled to the pads. With the testbench counting every change
of d while idle stays high, the RTL before the change gave 2,309 such changes in a plain bring-up and
2,518 in the COMWAKE case.

d now holds the all-zero word while idle is high. The hold is taken from the line's idle flop, which
also feeds the idle output flop, so d is zero for exactly the words in which idle is high and carries
data in every other word. The PRBS generator keeps running through idle. In the comwake, comreset and
wake_power_down cases of `benches/logic.py` every traced word with idle high is zero, and every word
with idle low, burst words and the first word after each exit included, is the PRBS7 word of its own
cycle (191 data words and 7 exits in each burst case). A hold taken one flop later, from the idle
output, was tried on a copy and failed these checks on every exit.
