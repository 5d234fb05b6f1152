# tx_final: final mux edge into the predriver

With a 1.2 mA tail and 220 ohm loads, the final mux gave a 20 to 80 % edge of 15 ps at ss_hot into the testbench load of two follower bases and 10 fF per side. Loaded instead with the predrv cell as it stands, whose input is an Nx=8 pair taken directly on the mux collectors, the same mux gave 27.9 ps at ss_hot, past the 25 ps budget.

At 1.6 mA into 170 ohm the edge into predrv fell to 24.9 ps at ss_hot, and two-emitter input pairs changed it by only 0.1 ps. The present mux (1.6 mA into 150 ohm, two-emitter input pairs, 270 mV clock and mux swings chosen for the base-collector bias) gives 10.7 ps at tt and 14.2 ps at ss_hot into the testbench load, and 20.5 ps at tt and 26.5 ps at ss_hot into predrv. The budget is therefore met only with a predriver input through emitter followers, as the testbench load assumes, or with a smaller predriver input pair.
