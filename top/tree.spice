.subckt tree s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 ck5_p ck5_n e_p e_n o_p o_n
+ ck1g25_p ck1g25_n ck1g25q_p ck1g25q_n vcc vdd gnd nbl_clk nbh_clk nbl_dp

* dividers
* ck1g25q comes from the master of the second divider and leads ck1g25 by 200 ps. It clocks
* ring5, so the selectors move 200 ps earlier against the rank 1 edge and the ss_cold delay
* of the cmos clock path fits the rank 1 window.
xdiv5 ck5_p ck5_n ck2g5_p ck2g5_n ck2g5q_p ck2g5q_n vcc gnd nbl_clk nbh_clk div2
xdiv2g5 ck2g5_p ck2g5_n ck1g25_p ck1g25_n ck1g25q_p ck1g25q_n vcc gnd nbl_clk nbh_clk div2

* level shifters
xin0 s0 sb0 lane0_p lane0_n vcc vdd gnd nbl_dp nbh_clk cmos2cml
xin1 s1 sb1 lane1_p lane1_n vcc vdd gnd nbl_dp nbh_clk cmos2cml
xin2 s2 sb2 lane2_p lane2_n vcc vdd gnd nbl_dp nbh_clk cmos2cml
xin3 s3 sb3 lane3_p lane3_n vcc vdd gnd nbl_dp nbh_clk cmos2cml
xin4 s4 sb4 lane4_p lane4_n vcc vdd gnd nbl_dp nbh_clk cmos2cml
xin5 s5 sb5 lane5_p lane5_n vcc vdd gnd nbl_dp nbh_clk cmos2cml
xin6 s6 sb6 lane6_p lane6_n vcc vdd gnd nbl_dp nbh_clk cmos2cml
xin7 s7 sb7 lane7_p lane7_n vcc vdd gnd nbl_dp nbh_clk cmos2cml

* rank 1, flip-flops closing on the rise of ck1g25
xmaster0 lane0_p lane0_n ck1g25_n ck1g25_p held0_p held0_n vcc gnd nbl_dp nbh_clk cml_latch
xslave0 held0_p held0_n ck1g25_p ck1g25_n rank0_p rank0_n vcc gnd nbl_dp nbh_clk cml_latch
xmaster1 lane1_p lane1_n ck1g25_n ck1g25_p held1_p held1_n vcc gnd nbl_dp nbh_clk cml_latch
xslave1 held1_p held1_n ck1g25_p ck1g25_n rank1_p rank1_n vcc gnd nbl_dp nbh_clk cml_latch
xmaster2 lane2_p lane2_n ck1g25_n ck1g25_p held2_p held2_n vcc gnd nbl_dp nbh_clk cml_latch
xslave2 held2_p held2_n ck1g25_p ck1g25_n rank2_p rank2_n vcc gnd nbl_dp nbh_clk cml_latch
xmaster3 lane3_p lane3_n ck1g25_n ck1g25_p held3_p held3_n vcc gnd nbl_dp nbh_clk cml_latch
xslave3 held3_p held3_n ck1g25_p ck1g25_n rank3_p rank3_n vcc gnd nbl_dp nbh_clk cml_latch
xmaster4 lane4_p lane4_n ck1g25_n ck1g25_p held4_p held4_n vcc gnd nbl_dp nbh_clk cml_latch
xslave4 held4_p held4_n ck1g25_p ck1g25_n rank4_p rank4_n vcc gnd nbl_dp nbh_clk cml_latch
xmaster5 lane5_p lane5_n ck1g25_n ck1g25_p held5_p held5_n vcc gnd nbl_dp nbh_clk cml_latch
xslave5 held5_p held5_n ck1g25_p ck1g25_n rank5_p rank5_n vcc gnd nbl_dp nbh_clk cml_latch
xmaster6 lane6_p lane6_n ck1g25_n ck1g25_p held6_p held6_n vcc gnd nbl_dp nbh_clk cml_latch
xslave6 held6_p held6_n ck1g25_p ck1g25_n rank6_p rank6_n vcc gnd nbl_dp nbh_clk cml_latch
xmaster7 lane7_p lane7_n ck1g25_n ck1g25_p held7_p held7_n vcc gnd nbl_dp nbh_clk cml_latch
xslave7 held7_p held7_n ck1g25_p ck1g25_n rank7_p rank7_n vcc gnd nbl_dp nbh_clk cml_latch

* 8:4 rank
* each mux passes its direct input while ck1g25 is low and the latched one while it is high
xlate4 rank4_p rank4_n ck1g25_n ck1g25_p late4_p late4_n vcc gnd nbl_dp nbh_clk cml_latch
xmux04 rank0_p rank0_n late4_p late4_n ck1g25_n ck1g25_p pair04_p pair04_n vcc gnd nbl_dp nbh_clk cml_mux2
xlate6 rank6_p rank6_n ck1g25_n ck1g25_p late6_p late6_n vcc gnd nbl_dp nbh_clk cml_latch
xmux26 rank2_p rank2_n late6_p late6_n ck1g25_n ck1g25_p pair26_p pair26_n vcc gnd nbl_dp nbh_clk cml_mux2
xlate5 rank5_p rank5_n ck1g25_n ck1g25_p late5_p late5_n vcc gnd nbl_dp nbh_clk cml_latch
xmux15 rank1_p rank1_n late5_p late5_n ck1g25_n ck1g25_p pair15_p pair15_n vcc gnd nbl_dp nbh_clk cml_mux2
xlate7 rank7_p rank7_n ck1g25_n ck1g25_p late7_p late7_n vcc gnd nbl_dp nbh_clk cml_latch
xmux37 rank3_p rank3_n late7_p late7_n ck1g25_n ck1g25_p pair37_p pair37_n vcc gnd nbl_dp nbh_clk cml_mux2

* 4:2 rank
* the early pair goes through a half-period latch and is sent while ck2g5 is high,
* the late pair through a flip-flop and is sent while ck2g5 is low
xhalf04 pair04_p pair04_n ck2g5_n ck2g5_p half04_p half04_n vcc gnd nbl_dp nbh_clk cml_latch
xfront26 pair26_p pair26_n ck2g5_n ck2g5_p front26_p front26_n vcc gnd nbl_dp nbh_clk cml_latch
xback26 front26_p front26_n ck2g5_p ck2g5_n back26_p back26_n vcc gnd nbl_dp nbh_clk cml_latch
xmuxe half04_p half04_n back26_p back26_n ck2g5_p ck2g5_n e_p e_n vcc gnd nbl_dp nbh_clk cml_mux2
xhalf15 pair15_p pair15_n ck2g5_n ck2g5_p half15_p half15_n vcc gnd nbl_dp nbh_clk cml_latch
xfront37 pair37_p pair37_n ck2g5_n ck2g5_p front37_p front37_n vcc gnd nbl_dp nbh_clk cml_latch
xback37 front37_p front37_n ck2g5_p ck2g5_n back37_p back37_n vcc gnd nbl_dp nbh_clk cml_latch
xmuxo half15_p half15_n back37_p back37_n ck2g5_p ck2g5_n o_p o_n vcc gnd nbl_dp nbh_clk cml_mux2

* wire loads, scaled from the drawn tx_final's extraction (doc/notes/tx_final-layout.md):
* 20 fF a side on a CML pair between neighbouring cells, 10 fF and 5 fF a cell on a clock
xcw_ck1g25p ck1g25_p gnd cparasitic c=130f
xcw_ck1g25n ck1g25_n gnd cparasitic c=130f
xcw_ck1g25qp ck1g25q_p gnd cparasitic c=15f
xcw_ck1g25qn ck1g25q_n gnd cparasitic c=15f
xcw_ck2g5p ck2g5_p gnd cparasitic c=55f
xcw_ck2g5n ck2g5_n gnd cparasitic c=55f
xcw_ck5p ck5_p gnd cparasitic c=15f
xcw_ck5n ck5_n gnd cparasitic c=15f
xcw_ep e_p gnd cparasitic c=20f
xcw_en e_n gnd cparasitic c=20f
xcw_op o_p gnd cparasitic c=20f
xcw_on o_n gnd cparasitic c=20f
xcw_lane0p lane0_p gnd cparasitic c=20f
xcw_lane0n lane0_n gnd cparasitic c=20f
xcw_lane1p lane1_p gnd cparasitic c=20f
xcw_lane1n lane1_n gnd cparasitic c=20f
xcw_lane2p lane2_p gnd cparasitic c=20f
xcw_lane2n lane2_n gnd cparasitic c=20f
xcw_lane3p lane3_p gnd cparasitic c=20f
xcw_lane3n lane3_n gnd cparasitic c=20f
xcw_lane4p lane4_p gnd cparasitic c=20f
xcw_lane4n lane4_n gnd cparasitic c=20f
xcw_lane5p lane5_p gnd cparasitic c=20f
xcw_lane5n lane5_n gnd cparasitic c=20f
xcw_lane6p lane6_p gnd cparasitic c=20f
xcw_lane6n lane6_n gnd cparasitic c=20f
xcw_lane7p lane7_p gnd cparasitic c=20f
xcw_lane7n lane7_n gnd cparasitic c=20f
xcw_held0p held0_p gnd cparasitic c=20f
xcw_held0n held0_n gnd cparasitic c=20f
xcw_held1p held1_p gnd cparasitic c=20f
xcw_held1n held1_n gnd cparasitic c=20f
xcw_held2p held2_p gnd cparasitic c=20f
xcw_held2n held2_n gnd cparasitic c=20f
xcw_held3p held3_p gnd cparasitic c=20f
xcw_held3n held3_n gnd cparasitic c=20f
xcw_held4p held4_p gnd cparasitic c=20f
xcw_held4n held4_n gnd cparasitic c=20f
xcw_held5p held5_p gnd cparasitic c=20f
xcw_held5n held5_n gnd cparasitic c=20f
xcw_held6p held6_p gnd cparasitic c=20f
xcw_held6n held6_n gnd cparasitic c=20f
xcw_held7p held7_p gnd cparasitic c=20f
xcw_held7n held7_n gnd cparasitic c=20f
xcw_rank0p rank0_p gnd cparasitic c=20f
xcw_rank0n rank0_n gnd cparasitic c=20f
xcw_rank1p rank1_p gnd cparasitic c=20f
xcw_rank1n rank1_n gnd cparasitic c=20f
xcw_rank2p rank2_p gnd cparasitic c=20f
xcw_rank2n rank2_n gnd cparasitic c=20f
xcw_rank3p rank3_p gnd cparasitic c=20f
xcw_rank3n rank3_n gnd cparasitic c=20f
xcw_rank4p rank4_p gnd cparasitic c=20f
xcw_rank4n rank4_n gnd cparasitic c=20f
xcw_rank5p rank5_p gnd cparasitic c=20f
xcw_rank5n rank5_n gnd cparasitic c=20f
xcw_rank6p rank6_p gnd cparasitic c=20f
xcw_rank6n rank6_n gnd cparasitic c=20f
xcw_rank7p rank7_p gnd cparasitic c=20f
xcw_rank7n rank7_n gnd cparasitic c=20f
xcw_late4p late4_p gnd cparasitic c=20f
xcw_late4n late4_n gnd cparasitic c=20f
xcw_late5p late5_p gnd cparasitic c=20f
xcw_late5n late5_n gnd cparasitic c=20f
xcw_late6p late6_p gnd cparasitic c=20f
xcw_late6n late6_n gnd cparasitic c=20f
xcw_late7p late7_p gnd cparasitic c=20f
xcw_late7n late7_n gnd cparasitic c=20f
xcw_pair04p pair04_p gnd cparasitic c=20f
xcw_pair04n pair04_n gnd cparasitic c=20f
xcw_pair26p pair26_p gnd cparasitic c=20f
xcw_pair26n pair26_n gnd cparasitic c=20f
xcw_pair15p pair15_p gnd cparasitic c=20f
xcw_pair15n pair15_n gnd cparasitic c=20f
xcw_pair37p pair37_p gnd cparasitic c=20f
xcw_pair37n pair37_n gnd cparasitic c=20f
xcw_half04p half04_p gnd cparasitic c=20f
xcw_half04n half04_n gnd cparasitic c=20f
xcw_half15p half15_p gnd cparasitic c=20f
xcw_half15n half15_n gnd cparasitic c=20f
xcw_front26p front26_p gnd cparasitic c=20f
xcw_front26n front26_n gnd cparasitic c=20f
xcw_front37p front37_p gnd cparasitic c=20f
xcw_front37n front37_n gnd cparasitic c=20f
xcw_back26p back26_p gnd cparasitic c=20f
xcw_back26n back26_n gnd cparasitic c=20f
xcw_back37p back37_p gnd cparasitic c=20f
xcw_back37n back37_n gnd cparasitic c=20f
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
.ends tree
