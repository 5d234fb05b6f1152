# Channel ladder length

A ladder of 100 ps for the long channel needed a loss tangent of 0.3 to 0.6 and a skin resistance close to wL below 1 GHz. Its characteristic impedance then moved far from 50 ohm, and the return loss came near -10 dB. The long ladder now carries 356 ps (the short one 119 ps), which keeps the return loss of the long channel at -14 dB or better from 100 MHz and below -22 dB from 1 GHz up.

Each section is 3 ps long. A lossy L-C section overstates the attenuation by about (w tau)^2/8, which is 0.14 dB of the long channel at 10 GHz for 3 ps and 0.24 dB for 4 ps. The lossless T lines carry the rest of the flight delay at no such cost.
