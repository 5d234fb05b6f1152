# tx_final: base-collector forward bias

## Failure

The internal Vbc of an npn13G2 must stay under 0.3 V while data runs. A top pair whose base sits at vcc has its collector at vcc less the swing, so its external Vbc equals the swing, and the collector resistance adds to it inside the device. The first version had one-emitter pairs, a 260 mV latch swing and a 300 mV mux swing, and its external Vbc reached 0.36 V at tt.

## Changes

The latch data and hold pairs and the mux input pairs now have two emitters, the latch loads give 240 mV and the mux and clock drivers 270 mV. The testbench now reads the internal Vbc that the VBIC model reports for every HBT. With these changes it was 0.41 V at tt at the mux input pairs and 0.40 V at the input stage. Two emitters on the input stage pair brought that stage to about 0.32 V (ss_cold). The external Vbc is now 0.34 V at tt.

## Open point

The internal Vbc is still 0.41 V at tt (0.42 V at ss_hot, 0.40 V at ss_cold and ff_cold), at the mux input pairs. The clock drivers and the mux select pairs reach about 0.35 V. The mux input bases see the latch outputs, which rise about 55 mV above vcc on clock edges at tt, and their collectors swing 270 mV for the predriver. Meeting 0.3 V would need a mux swing near 200 mV, which the predriver input would have to accept, or a level shift between the latches and the muxes.
