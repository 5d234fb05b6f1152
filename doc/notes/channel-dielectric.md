# Channel dielectric branches

The first ladder took G(f) = 2 pi f C tan(delta) with C constant. Because the ladder carries the loss of the whole route in a fraction of its delay, its equivalent loss tangent is near 0.1, and at that value the constant-C form is far from causal. No set of series R-C branches could follow it: the fitted fixed capacitance fell to 0.3 to 0.7 of C, and the ladder missed the line by up to 0.6 dB at 10 GHz.

The dielectric is now a wideband Debye one from 30 MHz to 100 GHz, whose C and tan(delta) are the given values at 5 GHz. Six R-C branches per section follow it within 2 % up to 20 GHz, and tan(delta) stays within 15 % of its 5 GHz value from 1 to 20 GHz.
