# tx_final: base-collector forward bias

## Failure

The internal Vbc of an npn13G2 must stay under 0.3 V while data runs. A pair that takes collector-level inputs has its base at vcc while its collector sits one output swing lower, so its internal Vbc is the stage's own swing, plus any rise of the input above vcc, plus the drop across the collector resistance inside the device. The first version had one-emitter pairs and swings of 240 mV (latches) and 270 mV (muxes and clock drivers) at tt.

The swings are set by rppd loads and mirrored tail currents, so they grow by about a fifth at ss_hot (wcs resistors at 105 C), where the latches swung 0.30 V and the muxes 0.33 V. With the predrivers as load, benches/tx_final.py at ss_hot gave an internal Vbc of 0.416 V at the post mux input pair (the smallest Vce, 0.313 V, was in the same kind of device), 0.40 V at the mux select pairs and the clock-driver cascodes, 0.36 V at the input stage, and 0.31 to 0.34 V at every latch.

## Changes

| stage | before | now |
|---|---|---|
| latch loads | 360 ohm, 240 mV | 290 ohm, 190 mV |
| mux loads | 150 ohm, 270 mV | 105 ohm, 170 mV |
| mux input and select pairs | nx=2, nx=1 | nx=3, nx=2 |
| input stage (xa1) | 200 ohm, nx=2 | 140 ohm, nx=4 |
| ck5o and clock drivers (xa2, xa3) | 200 ohm, nx=1 | 150 ohm, nx=3 |
| amplifier cascode | nx=1, base one Vbe under vcc | nx=2, base one Vbe and 50 mV under vcc |
| predriver loads | 82 ohm, 270 mV | 74 ohm, 245 mV |

The added emitters take most of the collector drop out of Vbc. The 50 mV under the cascode base keeps the cascode out of forward bias while the pair inputs cross, when the shared emitter node dips by half a swing. The input stage needs the most room, because at DCC codes 0 and 63 one of its loads carries the whole DAC current. The 170 mV mux swing still switches the predriver pair fully, and the smaller mux load also speeds the mux edge into the predriver (see tx_final-mux-edge.md). The predriver itself reached 0.301 V at ss_cold once it was the testbench load, which its smaller load cures.

The testbench now loads the muxes with the predrv cell and the driver's followers, checks the predriver HBTs as well, and prints the device with the largest internal Vbc and the device with the smallest Vce at each corner.

## Results

From benches/tx_final.py, schematic, over the three DCC codes and both data runs:

| corner | largest internal Vbc | device | smallest Vce | device |
|---|---|---|---|---|
| tt | 0.283 V | x1.xm3.xq3 (post mux input) | 0.481 V | x1.xl3.xq1 |
| ss_hot | 0.286 V | x1.xm3.xq3 | 0.395 V | x1.xl3.xq1 |
| ss_cold | 0.274 V | xprdpre.xq2 (pre predriver) | 0.573 V | x1.xl3.xq2 |
| ff_cold | 0.278 V | x1.xm3.xq3 | 0.559 V | x1.xl3.xq1 |

The same runs give zero errors in the final mux outputs, a duty range of 41.3 to 58.0 % (ss_hot) and 43.7 to 55.7 % (ff_cold) over the DCC codes, a segment skew under 0.45 ps, and a largest LV voltage of 1.262 V (ff_cold, data path off). One run costs 254 to 287 CPU s.
