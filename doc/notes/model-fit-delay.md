# Delay taken out of the channel fit

The first vector fits of the long channel's far-end S21 stopped at an error of 0.03 near the top of the band, whatever the order (16 to 80 complex poles) and with scikit-rf's automatic order search too. The delay taken out was the flight delay of `intrel/channel.py`, whose lossy section uses the capacitance at 5 GHz. The dielectric is a wideband Debye one, so its high-frequency capacitance is lower and the wavefront arrives earlier than that delay: the group delay at 29 GHz was 1998 ps on the long channel against 2002 ps taken out, and 380 ps on the short channel against 399 ps. What remained was slightly non-causal, which no stable pole set can follow.

The model now takes out the delay of the wavefront (`front_delay`, the flight delay with the high-frequency capacitance, 1962 ps long and 387 ps short). With 2 real and 24 complex poles from 10 MHz to 25 GHz the fit error fell to 0.003 on the long channel and 0.0003 on the short one, and the far-end pulse of the fit agrees with an FFT of the S21 within 2 % of the peak and 1 % per cursor (`tests/test_model.py`).
