# lane: clock and bias inputs of the slice

## Clock input

The 5 GHz clock is DC-coupled. Each of clk5_p and clk5_n is driven from a
50 ohm source whose levels are vcc and vcc - 0.8 V, returned to ground, into
the on-chip 50 ohm terminations to vcc in tx_final. The pad swings between
vcc and vcc - 0.4 V, so the input pair's bases never rise above vcc. The low
input draws (0.8 V / 100 ohm) = 8 mA from vcc through its termination into
the bench source, and exactly one input is low at a time, so 8 mA flows at
every instant. That current is part of the vcc current that the lane's
energy figures count (20 mW at 2.5 V, 2 pJ a bit at 10 Gb/s). Every bench
that drives clk5_p and clk5_n should use `slicedeck.clock_input`, which
does this.

| item | value |
|---|---|
| source impedance | 50 ohm a side, to ground |
| levels | vcc and vcc - 0.8 V open-circuit, vcc and vcc - 0.4 V at the pad |
| edges | 32 ps from 10 to 90 %, as a 40 ps linear ramp |
| clock held | clk5_p high, clk5_n low |

The waveform is vcc - 0.4 V ± 0.4 V · tanh(2 cos ωt) / tanh(2), written as a
B source, so the source sets no breakpoints. A PULSE source sets one at each
of its 20 corners a nanosecond. The wave starts at the held levels, so the
clock starts without a jump.

An AC-coupled input from a ground-referenced source (through 9.6 pF cap_cmim
capacitors) was tried first and dropped. The terminations then set the input
common mode to vcc, and the bases of the clock buffer's input pair (xa1 in
tx_final) rose to vcc + 0.2 V. In the tt lane at commit 28d47c5 the pair's
base reached 2.70 V while its collector fell to 2.207 V, 0.49 V of forward
Vbc against the 0.3 V that the architecture allows while data runs, and its
Vce fell to 0.365 V, the lowest in the slice. The termination resistors
are also sized for the 8 mA of a DC-coupled low input.

## Bias input

ibias is fed from a fixed 2.5 V bench source through 20.4 kohm into the bias
cell's diode-connected reference (`slicedeck.bias_input`). The resistor was
sized from the 0.457 V that ibias settles to at tt (settling run of the tt
lane at commit 28d47c5), for 100 uA. The current moves by 1 uA for every
20 mV that the diode voltage moves, so a 0.1 V spread of the diode over the
corners keeps it within 5 % of 100 uA. The lane prints the current that it
saw as ibias_ua.

| corner | ibias (uA) | run |
|---|---|---|
| tt | 100.4 | tt lane at commit 28d47c5 |
| ss_cold | 97.5 | ss_cold lane at commit dee2055 |

The other corners have not been run with this source.
