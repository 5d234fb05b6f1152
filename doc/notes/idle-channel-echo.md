# Idle residual and the channel echo

The first idle window opened 2 ns after idle entry and read a residual of 4.9 mV at tt. The pads were carrying the echo of the last active bits from the far end of the long channel, which returns twice the 2 ns flight delay after the bits leave. After the echo the residual is 0.2 to 0.4 mV. The window now opens 5 ns after entry and closes when dp_en rises again.
