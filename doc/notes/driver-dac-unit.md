# Driver tail DAC unit

The first tail DAC scaled the 100 uA line unit (sg13_lv_nmos w=8u l=0.5u) to a 0.32 mA cell by width alone (w=25.6u). At the typical corner the 50-unit main tail then carried 19.7 mA instead of 16 mA, because the narrow 8 um unit of the line carries more current per micron than a wide device at the same gate voltage. A 20 um device gives 280 to 304 uA at a drain voltage of 0.3 V over the four corners, so the cell is 22 um wide. The 50-unit tail is then about 17 mA at tt and 15.4 mA at ss_hot. The ratios between DAC bits, which set the de-emphasis ladder, do not depend on this choice.
