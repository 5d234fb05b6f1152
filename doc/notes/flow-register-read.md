# Register read path in the flow

The first flow run left the routed logic 0.26 ns short of setup at the slow library, on
reg_address to reg_read_data. The read data is combinational from the address, and with the
address settling 2.2 ns after wclk and the data taken 0.5 ns before the next edge, the 16-way
address decode and read mux had 1.2 ns, where they need about 1.45 ns at 1.08 V and 125 degrees C.

A read now holds reg_address for two wclk cycles and takes the data at the second edge, which the
SDC states as a multicycle path of 2 from reg_address to reg_read_data. The register port's
table in logic/README.md says so. Paths from the registers to reg_read_data keep one cycle. The
routed logic then meets setup with 0.324 ns at the slow library (results/flow.txt).
