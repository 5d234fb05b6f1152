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
xmaster0 lane0_p lane0_n ck1g25_n ck1g25_p held0_p held0_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xslave0 held0_p held0_n ck1g25_p ck1g25_n rank0_p rank0_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xmaster1 lane1_p lane1_n ck1g25_n ck1g25_p held1_p held1_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xslave1 held1_p held1_n ck1g25_p ck1g25_n rank1_p rank1_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xmaster2 lane2_p lane2_n ck1g25_n ck1g25_p held2_p held2_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xslave2 held2_p held2_n ck1g25_p ck1g25_n rank2_p rank2_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xmaster3 lane3_p lane3_n ck1g25_n ck1g25_p held3_p held3_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xslave3 held3_p held3_n ck1g25_p ck1g25_n rank3_p rank3_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xmaster4 lane4_p lane4_n ck1g25_n ck1g25_p held4_p held4_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xslave4 held4_p held4_n ck1g25_p ck1g25_n rank4_p rank4_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xmaster5 lane5_p lane5_n ck1g25_n ck1g25_p held5_p held5_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xslave5 held5_p held5_n ck1g25_p ck1g25_n rank5_p rank5_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xmaster6 lane6_p lane6_n ck1g25_n ck1g25_p held6_p held6_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xslave6 held6_p held6_n ck1g25_p ck1g25_n rank6_p rank6_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xmaster7 lane7_p lane7_n ck1g25_n ck1g25_p held7_p held7_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xslave7 held7_p held7_n ck1g25_p ck1g25_n rank7_p rank7_n vcc gnd nbl_dp nbh_clk cml_latch_slow

* 8:4 rank
* each mux passes its direct input while ck1g25 is low and the latched one while it is high
xlate4 rank4_p rank4_n ck1g25_n ck1g25_p late4_p late4_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xmux04 rank0_p rank0_n late4_p late4_n ck1g25_n ck1g25_p pair04_p pair04_n vcc gnd nbl_dp nbh_clk cml_mux2
xlate6 rank6_p rank6_n ck1g25_n ck1g25_p late6_p late6_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xmux26 rank2_p rank2_n late6_p late6_n ck1g25_n ck1g25_p pair26_p pair26_n vcc gnd nbl_dp nbh_clk cml_mux2
xlate5 rank5_p rank5_n ck1g25_n ck1g25_p late5_p late5_n vcc gnd nbl_dp nbh_clk cml_latch_slow
xmux15 rank1_p rank1_n late5_p late5_n ck1g25_n ck1g25_p pair15_p pair15_n vcc gnd nbl_dp nbh_clk cml_mux2
xlate7 rank7_p rank7_n ck1g25_n ck1g25_p late7_p late7_n vcc gnd nbl_dp nbh_clk cml_latch_slow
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

* wire loads
xcw1 ck1g25_p gnd cparasitic c=40f
xcw2 ck1g25_n gnd cparasitic c=40f
xcwq1 ck1g25q_p gnd cparasitic c=15f
xcwq2 ck1g25q_n gnd cparasitic c=15f
xcw3 ck2g5_p gnd cparasitic c=20f
xcw4 ck2g5_n gnd cparasitic c=20f
xcw5 ck5_p gnd cparasitic c=10f
xcw6 ck5_n gnd cparasitic c=10f
xcw7 e_p gnd cparasitic c=20f
xcw8 e_n gnd cparasitic c=20f
xcw9 o_p gnd cparasitic c=20f
xcw10 o_n gnd cparasitic c=20f
xcw11 pair04_p gnd cparasitic c=10f
xcw12 pair04_n gnd cparasitic c=10f
xcw13 pair26_p gnd cparasitic c=10f
xcw14 pair26_n gnd cparasitic c=10f
xcw15 pair15_p gnd cparasitic c=10f
xcw16 pair15_n gnd cparasitic c=10f
xcw17 pair37_p gnd cparasitic c=10f
xcw18 pair37_n gnd cparasitic c=10f
xcw19 lane0_p gnd cparasitic c=5f
xcw20 lane0_n gnd cparasitic c=5f
xcw21 lane1_p gnd cparasitic c=5f
xcw22 lane1_n gnd cparasitic c=5f
xcw23 lane2_p gnd cparasitic c=5f
xcw24 lane2_n gnd cparasitic c=5f
xcw25 lane3_p gnd cparasitic c=5f
xcw26 lane3_n gnd cparasitic c=5f
xcw27 lane4_p gnd cparasitic c=5f
xcw28 lane4_n gnd cparasitic c=5f
xcw29 lane5_p gnd cparasitic c=5f
xcw30 lane5_n gnd cparasitic c=5f
xcw31 lane6_p gnd cparasitic c=5f
xcw32 lane6_n gnd cparasitic c=5f
xcw33 lane7_p gnd cparasitic c=5f
xcw34 lane7_n gnd cparasitic c=5f
xcw35 rank0_p gnd cparasitic c=5f
xcw36 rank0_n gnd cparasitic c=5f
xcw37 rank1_p gnd cparasitic c=5f
xcw38 rank1_n gnd cparasitic c=5f
xcw39 rank2_p gnd cparasitic c=5f
xcw40 rank2_n gnd cparasitic c=5f
xcw41 rank3_p gnd cparasitic c=5f
xcw42 rank3_n gnd cparasitic c=5f
xcw43 rank4_p gnd cparasitic c=5f
xcw44 rank4_n gnd cparasitic c=5f
xcw45 rank5_p gnd cparasitic c=5f
xcw46 rank5_n gnd cparasitic c=5f
xcw47 rank6_p gnd cparasitic c=5f
xcw48 rank6_n gnd cparasitic c=5f
xcw49 rank7_p gnd cparasitic c=5f
xcw50 rank7_n gnd cparasitic c=5f
xcw51 s0 gnd cparasitic c=10f
xcw52 sb0 gnd cparasitic c=10f
xcw53 s1 gnd cparasitic c=10f
xcw54 sb1 gnd cparasitic c=10f
xcw55 s2 gnd cparasitic c=10f
xcw56 sb2 gnd cparasitic c=10f
xcw57 s3 gnd cparasitic c=10f
xcw58 sb3 gnd cparasitic c=10f
xcw59 s4 gnd cparasitic c=10f
xcw60 sb4 gnd cparasitic c=10f
xcw61 s5 gnd cparasitic c=10f
xcw62 sb5 gnd cparasitic c=10f
xcw63 s6 gnd cparasitic c=10f
xcw64 sb6 gnd cparasitic c=10f
xcw65 s7 gnd cparasitic c=10f
xcw66 sb7 gnd cparasitic c=10f
.ends tree
