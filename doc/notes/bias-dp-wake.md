# bias: data-path wake

The `nbl_dp` line feeds 263 tail units: 172 in the tree, 58 in tx_final and 33 in the main predriver. Their gates hold about 9 pF. The line must carry its final current well within the 20 ns that the logic allows between `dp_en` and valid data.

## Failure

With one 400 uA feed into four diode units, the line reached 90 % of its current 12.8 ns and 99 % 18.6 ns after `dp_en` rose at ss_cold (an earlier run of the bias cell with the full load, schematic, not repeated here). Three things added up. The 400 uA feed slewed 9 pF for most of the 12 ns. Four diode units left a line time constant near 2.5 ns. The switch gate was lifted by the weak pull-up of the level shifter. The switched feeds also shared the `lv_mirror` gate with `nbl_drv` and `nbl_clk`, and the jump of their drains at the enable kicked that gate by about 30 mV, which took over 10 ns to recover.

## Fix

- The feed is 1.6 mA (16 pMOS units) into 16 diode units, so the mirror ratio to the tails is unchanged and the line is four times stiffer.
- HV inverters from vcc drive the switch gates, so the switch turns on within a fraction of a nanosecond.
- While the line is off its feed is steered into a dummy diode of the same size, so the feed drain stays near the line voltage and the `lv_mirror` gate is not kicked. The always-on lines have gates of their own (see bias-idle-line.md).
- `nbl_tap` got the same treatment with 8 units (800 uA) for its 110 tails, and `nbh_tap` has two units.

The steered feeds draw 2.4 mA from vdd at all times, about 2.9 mW.

## Results

`benches/bias.py` loads every line with the unit devices of the slice (263 on `nbl_dp`), raises `dp_en` 60 ns after power-up and prints the time from the enable until the line current stays within 1 % of its final value (schematic, bench runs of the final cell):

| corner | nbl_dp 90 % (ns) | nbl_dp 99 % (ns) | worst switched line 99 % (ns) |
|---|---|---|---|
| tt | 4.10 | 7.12 | 7.12 |
| ss_hot | 5.33 | 9.47 | 9.67 |
| ss_cold | 4.25 | 7.12 | 7.92 |
| ff_cold | 3.30 | 5.82 | 5.82 |
