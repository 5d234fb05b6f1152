# tx_final: tail current of the first drawing

The first drawing split every 8 um tail unit into two 4 um fingers to keep the rows low. LVS compares
only the total width, so it matched, but the extracted block drew 18.95 mA from vcc at tt against the
schematic's 21.7 mA (`benches/tx_final.py` by hand, results not kept). The narrow-width effect of the
kit's LV nMOS gives a 4 um finger less current per micron than the 8 um diode unit of the bias line that
it mirrors, so every tail of the retiming latches, muxes and clock buffer ran about 13 % low, and the
final mux edge into the predrivers grew to 27.1 ps at tt.

Every LV tail is now drawn in 8 um fingers, one for each unit of the schematic's m, and the HV cascodes
of 16 um in two 8 um fingers. The rows grew from 7.1 to 9.8 um of devices. The next extraction drew
21.14 mA at tt, the schematic's figure.
