.subckt tx_slice vcc vdd gnd clk5_p clk5_n ibias d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34
+ d35 d36 d37 d38 d39 wclk rst_n dp_en idle mode_long pre0 pre1 pre2 main0 main1 main2
+ main3 main4 main5 post0 post1 post2 post3 t0 t1 t2 t3 t4 dcc0 dcc1 dcc2 dcc3 dcc4 dcc5
+ txp txn cal_out dcc_out rref

* word clock and 40:8
xring ckr ckrb ph0 ph1 ph2 ph3 ph4 wclk vdd gnd ring5
xc2c ck1g25q_p ck1g25q_n ckr ckrb vcc vdd gnd nbl_clk nbh_clk cml2cmos
xser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 ph0 ph1 ph2 ph3 ph4
+ rst_n s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd gnd ser40to8

* dividers, rank 1, 8:4 and 4:2
xtree s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 ck5o_p ck5o_n e_p e_n o_p
+ o_n ck1g25_p ck1g25_n ck1g25q_p ck1g25q_n vcc vdd gnd nbl_clk nbh_clk nbl_dp tree

* bias, final muxes, predrivers, driver, terminations and pads
.include drive.spice

* calibration comparator and duty detector
xcal rref cal_out vcc vdd gnd nbh_clk cal_cmp
xdcc ck5o_p ck5o_n dcc_out vcc vdd gnd nbh_clk dcc_det

* wire-load estimates between blocks
xcw_rref rref gnd cparasitic c=20f
xcw_ckr ckr gnd cparasitic c=10f
xcw_ckrb ckrb gnd cparasitic c=10f
xcw_c2cp ck1g25q_p gnd cparasitic c=25f
xcw_c2cn ck1g25q_n gnd cparasitic c=25f
xcw_ep e_p gnd cparasitic c=15f
xcw_en e_n gnd cparasitic c=15f
xcw_op o_p gnd cparasitic c=15f
xcw_on o_n gnd cparasitic c=15f
xcw_s0 s0 gnd cparasitic c=10f
xcw_sb0 sb0 gnd cparasitic c=10f
xcw_s1 s1 gnd cparasitic c=10f
xcw_sb1 sb1 gnd cparasitic c=10f
xcw_s2 s2 gnd cparasitic c=10f
xcw_sb2 sb2 gnd cparasitic c=10f
xcw_s3 s3 gnd cparasitic c=10f
xcw_sb3 sb3 gnd cparasitic c=10f
xcw_s4 s4 gnd cparasitic c=10f
xcw_sb4 sb4 gnd cparasitic c=10f
xcw_s5 s5 gnd cparasitic c=10f
xcw_sb5 sb5 gnd cparasitic c=10f
xcw_s6 s6 gnd cparasitic c=10f
xcw_sb6 sb6 gnd cparasitic c=10f
xcw_s7 s7 gnd cparasitic c=10f
xcw_sb7 sb7 gnd cparasitic c=10f
.ends tx_slice
