# Predriver swing

The predriver pair takes collector-level inputs, so the conducting device has its base at vcc and its collector one output swing lower. With a 300 mV swing and nx=8 devices its internal Vbc was 0.33 V at every corner. The loads now give about 260 mV and the pair is nx=10, which brings it to 0.29 V. The driver pair then sees 0.19 V (ss_hot) to 0.23 V (ff_cold) of differential input, and the off side still carries under 0.6 % of the tail at ss_hot.

Once benches/tx_final.py loaded the muxes with predrv cells, a short data run of its deck (16 bits a side at DCC code 32, schematic) showed the pair at 0.301 V at ss_cold (0.299 V at ss_hot) with 82 ohm loads. The loads are now 74 ohm, about 245 mV at tt, and the full benches/tx_final.py run at ss_cold gives 0.274 V. The driver pair sees about a tenth less input, and benches/driver.py at ss_hot gives a swing of 762.6 mVppd against 769.5 mVppd with the 82 ohm loads (schematic, limit at least 700).
