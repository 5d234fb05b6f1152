# Predriver swing

The predriver pair takes collector-level inputs, so the conducting device has its base at vcc and its collector one output swing lower. With a 300 mV swing and nx=8 devices its internal Vbc was 0.33 V at every corner. The loads now give about 260 mV and the pair is nx=10, which brings it to 0.29 V. The driver pair then sees 0.19 V (ss_hot) to 0.23 V (ff_cold) of differential input, and the off side still carries under 0.6 % of the tail at ss_hot.
