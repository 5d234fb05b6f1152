# tx_final: DCC cascode bias

The DCC current cells are 1.2 V devices, while the buffer loads they pull on sit near vcc, so each side has an HV nMOS cascode. With its gate on vdd the cascode could not conduct the DAC current: the HV unit device needs about 1.06 V of Vgs at 100 uA at tt, and an operating point of the cascode at 400 uA put its source below gnd.

The cascode gates now share the `cascode` node at vcc less one Vbe (about 1.7 V at tt), made by a diode-connected npn13G2 on two HV units from nbh_clk and held by a 150 fF MIM capacitor. The cascodes are 16 um wide so that the DAC nodes stay near 0.6 V.

In the first version a DAC side with no current let its node float up to the cascode gate less one threshold, 1.23 V at ss_hot, close to the 1.32 V limit of the switches. Two fixed units on dac_p and one on dac_n now keep both cascodes conducting at every code, which brings the largest LV voltage down to vdd. Code 32 still gives zero offset because the bits add one unit more to dac_n than to dac_p at that code.
