# bias: line switch drop

The switched lines nbl_dp and nbl_tap first had a single LV pMOS in series with their mirror outputs, and nbh_tap a 4 um HV pMOS. A pMOS that passes a line near 0.45 V has little gate drive, so at tt the nbl_dp switch dropped 0.42 V and left the mirror pMOS with only 0.33 V across it. The HV switch on nbh_tap dropped 0.76 V, and is now 16 um wide (0.42 V).

Transmission gates with a wide nMOS half came next. They dropped under 70 mV at tt, but at ss_cold the nMOS gate has only vdd (1.14 V) over a 0.51 V line, so the nbl_dp and nbl_tap mirrors left saturation and their units carried 87 and 86 uA against 96 uA on nbl_clk.

Both LV lines are now switched by HV nMOS devices whose gates come from level shifters at vcc, with 65 mV of drop at tt and almost 1.9 V of gate drive at ss_cold.
