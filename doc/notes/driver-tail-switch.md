# Driver tail switch

The main tail switch was first an 80 um HV nMOS with its gate at 0.66 vcc. It needed 0.63 V across it at 8.5 mA, so the LV DAC cells below it went into triode and the main tail delivered half of its 16 mA. At 480 um the tail reached 16.6 mA at tt but only 14.4 mA at ss_hot, where the swing fell to 719 mVppd. The main switch is now 800 um wide (150 um for post, 72 um for pre), which gives 15.4 mA at ss_hot. Its gate stays near 0.66 vcc rather than at vcc, because with the gate at vcc a DAC drain could float to about 1.8 V whenever the DAC is off, which is more than an LV device may see.
