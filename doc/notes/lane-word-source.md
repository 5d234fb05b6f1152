# lane: word source hung in the Verilog co-simulation

The first lane bench launched the word from a Verilog register in ngspice's
d_cosim model running Icarus. Two lane runs stopped advancing near the first
wclk edges (4.7 and 5.1 ns) while ngspice kept one core busy. A debugger
showed the simulator spinning in the co-simulation's step function while the
Verilog thread waited on a condition variable, so the two deadlocked. The same
source had also seen each wclk edge twice after rejected time steps. The word
source is now XSPICE's own clocked state machine (d_state), whose state file
the bench writes from the PRBS7 words. It changes its outputs 1 ns after each
rising wclk edge.
