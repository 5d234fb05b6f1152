# Driver follower Vce

At ss_cold the emitter followers showed a Vce of 1.19 V on the side whose input was low, and the idle-base follower showed 1.43 V while its base sat 0.7 V under vcc in active mode. An 82 ohm rppd in each main follower collector and 250 ohm in each pre and post follower collector take 0.1 to 0.15 V off. The idle-base follower has 1 kohm in its collector and its base moves by 0.55 V instead of 0.7 V, which gives 0.97 V at ss_cold.
