# tx_final: DCC range

The first DAC used 0.64 um by 0.5 um cells, meant as 1/12.5 of the 8 um tail unit. The narrow-width effect of the kit's LV nMOS made them 5.3 uA instead of 8 uA, and the input stage at 1.2 mA switched fast enough that the full code range moved the duty at the final mux select only from 47.5 % to 51.7 % at tt.

The cells are now 1 um wide (8.3 uA). The input stage runs at 1.0 mA into 200 ohm, and a 25 fF MIM capacitor on each output slows its edge, so the same offset moves the crossing further. Codes 0 and 63 now give about 42 % and 56.5 % at tt, about 0.23 % a step, and the range stays wider than 45 to 55 % at every corner (43.1 to 55.5 % at ff_cold). The offset is injected only in the input stage, so ck5o and the internal clocks move together.
