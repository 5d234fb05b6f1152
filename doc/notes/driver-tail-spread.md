# Driver tail node over corners

The tail node sits two Vbe and the level shift under vcc. With a fixed 0.2 mA level-shift current, the main tail ran from 0.41 V at ss_cold to 0.72 V at ff_cold, and a pre or post segment at code 1 runs another 50 to 70 mV higher because its pair works at low current density. The low-code post tail reached 0.77 V at ff_cold, past the 0.75 V bound. The level shift now draws its current through a 7.2 kohm rppd from the pair base to gnd, so the shift grows with vcc while the rppd corner cancels between the two resistors. The pre and post pairs were also made smaller (nx=3 and nx=6) so that their density at full code is close to the main pair's. The operating-point bench then gives tails from 0.406 V (ss_cold) to 0.746 V (ss_hot).
