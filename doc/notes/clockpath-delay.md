# clockpath: ck to ph delay

The first build took 420 to 495 ps from the CML crossing at the cml2cmos input to a ph edge at tt, over the 400 ps limit. A fan-out-of-four inverter in this PDK takes about 64 ps at tt, so every stage counts. cml2cmos had four inverters and a cross-coupled keeper between its two paths that fought every transition, for about 250 ps. ring5 drove each ph through the slave inverter and two buffers, and the wclk gate and the injection gate loaded q0 and q1, for 165 to 240 ps.

Each ph now comes from the slave node through one inverter, while wclk and the injection gate hang on a separate light inverter. The keeper is gone. The delay is 322 to 343 ps at tt.

Without the keeper, y rose 22 ps sooner after its input edge than it fell, for a duty of 52.5 %. Stages 2 and 3 now favour the edge that ends a high output. Skewing stage 4 as well overshot to 46.3 %, so it is left balanced, and the duty is 48.7 % at tt.
