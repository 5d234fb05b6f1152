# Termination range and pad load

The first termination legs were 8 um long with pMOS switches of 7 um per unit. The pad then carried 100 fF from the termination alone and 418 fF in all, and the range did not reach 44 ohm at ss_hot. The legs are now 4 um long, which still keeps rppd at 0.87 mA per um with 16 mA static in one side, and 0.8 um wide per unit with 5 um pMOS per unit. The 32 codes then cover 58.9 to 32.4 ohm at ff_cold and 72.1 to 44.4 ohm at ss_hot, in steps of at most 2.7 %.
