# Channel two-ports in scikit-rf

The exact two-port of each channel side is built in scikit-rf. The lossy section is a `DistributedCircuit` line whose R(f), L(f), G(f) and C(f) come from the skin and Debye terms, the coupling capacitor and the connector are lumped elements of a 50 ohm medium, and the stages are joined with `cascade_list`. `abcd`, `s21` and `s11` read the cascaded network. The skin and dielectric branch fits stay on the fixed-corner least-squares fit, because they follow per-metre impedances and not an S-parameter response, and a vector fit would move the generated ladders.

## Failure

The first version built the lossless flight lines as `DistributedCircuit` lines with L = z td and C = td / z per metre. Against the closed form e^(-j w td), its S21 was off by up to 2.8e-8 and its S11 reached 2.8e-8 instead of zero (10 MHz to 50 GHz, 1 ns line). The characteristic impedance computed from L and C came out 7e-15 ohm above 50 ohm, so scikit-rf renormalised the line to the 50 ohm ports through Z-parameters, and that step nudges the eigenvalues of the singular matrix that a lossless matched line has wherever its delay is a whole number of half periods.

## Fix

The flight lines are `DefinedGammaZ0` lines with z0 of exactly `flight_ohms` and gamma = j w td, so no renormalisation takes place when `flight_ohms` is 50 ohm. The S21 then matches e^(-j w td) exactly. On 10 MHz to 50 GHz in 10 MHz steps, the whole side matches the former hand-written ABCD cascade within 1.5e-14 relative in S21, 2e-13 in the ABCD matrix and 3e-13 in S11, the largest where S11 is smallest, on both channels. The receiver-loaded S21 of `intrel/model.py` moved by as little.

## Results

`python3 -m intrel.channel` writes `channel/long.spice` and `channel/short.spice` byte for byte as before, since the generated text depends only on the branch fits and on the 5 GHz loss rounded to 0.01 dB. `python3 benches/channel.py` (ngspice .ac of the generated channel subcircuits, which hold no kit device) gives the same figures before and after, and the two .ac runs agree exactly at all 1500 points:

| figure | before | after | limit |
|---|---|---|---|
| channel.long_loss_db (dB) | 14.265 | 14.265 | 14 to 14.5 |
| channel.short_loss_db (dB) | 4.262 | 4.262 | 4 to 4.5 |
| distributed line at 5 GHz, long (dB) | 14.19 | 14.19 |  |
| distributed line at 5 GHz, short (dB) | 4.23 | 4.23 |  |
