.subckt tx_final clk5_p clk5_n ck5o_p ck5o_n e_p e_n o_p o_n pre_p pre_n main_p main_n post_p post_n
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vcc vdd gnd nbl_clk nbh_clk nbl_dp nbl_tap

* input terminations
xrt1 clk5_p vcc gnd rppd w=10u l=1.65u ; 50 ohm, 10 um carries the 8 mA of a low input
xrt2 clk5_n vcc gnd rppd w=10u l=1.65u

* cascode bias, one vbe and 50 mV below vcc
* the 50 mV keeps the cascode internal vbc under 0.3 V while the pair inputs cross
xqb1 vcc vcc cascode_top gnd npn13G2 nx=1
xrb1 cascode_top cascode gnd rppd w=1u l=0.7u
xmb1 cascode nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 0.2 mA covers the cascode base currents
xcb1 cascode gnd cap_cmim w=10u l=10u ; 150 fF holds the node against clock feedthrough

* input stage, dcc offset enters its loads
xinput_q1 buffer_n clk5_p input_top gnd npn13G2 nx=4 ; four emitters leave vbc room for the dac current at codes 0 and 63
xinput_q2 buffer_p clk5_n input_top gnd npn13G2 nx=4
xinput_q3 input_top cascode input_tail gnd npn13G2 nx=2 ; keeps the tail under 1 V and the pair vce under 1.4 V, two emitters for vbc
xinput_r1 vcc buffer_p gnd rppd w=2u l=0.8u ; 140 ohm, 2 um wide for electromigration margin
xinput_r2 vcc buffer_n gnd rppd w=2u l=0.8u
xinput_m1 input_tail nbl_clk gnd gnd sg13_lv_nmos w=8u l=0.5u m=10 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 1.12 mA
xcs1 buffer_p gnd cap_cmim w=4.1u l=4.1u ; 25 fF slows the edge so the dac range covers 5 % duty
xcs2 buffer_n gnd cap_cmim w=4.1u l=4.1u

* dcc offset dac
* Each bit steers its cell between the two loads. Fixed units, two on dac_p and
* one on dac_n, put code 32 at zero offset and keep both cascodes conducting, so
* an idle dac node can't float up toward 1.32 V.
xmc0 cell0 nbl_clk gnd gnd sg13_lv_nmos w=1u l=0.5u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 8 uA unit, narrow-width effect gives 1/12 of the tail unit
xmc1 cell1 nbl_clk gnd gnd sg13_lv_nmos w=1u l=0.5u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc2 cell2 nbl_clk gnd gnd sg13_lv_nmos w=1u l=0.5u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc3 cell3 nbl_clk gnd gnd sg13_lv_nmos w=1u l=0.5u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc4 cell4 nbl_clk gnd gnd sg13_lv_nmos w=1u l=0.5u m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc5 cell5 nbl_clk gnd gnd sg13_lv_nmos w=1u l=0.5u m=32 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc6 cell6 nbl_clk gnd gnd sg13_lv_nmos w=1u l=0.5u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc7 cell7 nbl_clk gnd gnd sg13_lv_nmos w=1u l=0.5u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

xmp0 dac_n dcc0 cell0 gnd sg13_lv_nmos w=0.5u l=0.13u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; switch scaled with its cell
xmp1 dac_n dcc1 cell1 gnd sg13_lv_nmos w=0.5u l=0.13u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp2 dac_n dcc2 cell2 gnd sg13_lv_nmos w=0.5u l=0.13u m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp3 dac_n dcc3 cell3 gnd sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp4 dac_n dcc4 cell4 gnd sg13_lv_nmos w=0.5u l=0.13u m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp5 dac_n dcc5 cell5 gnd sg13_lv_nmos w=0.5u l=0.13u m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp6 dac_n vdd cell7 gnd sg13_lv_nmos w=0.5u l=0.13u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; always on

xmn0 dac_p inverse0 cell0 gnd sg13_lv_nmos w=0.5u l=0.13u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn1 dac_p inverse1 cell1 gnd sg13_lv_nmos w=0.5u l=0.13u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn2 dac_p inverse2 cell2 gnd sg13_lv_nmos w=0.5u l=0.13u m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn3 dac_p inverse3 cell3 gnd sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn4 dac_p inverse4 cell4 gnd sg13_lv_nmos w=0.5u l=0.13u m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn5 dac_p inverse5 cell5 gnd sg13_lv_nmos w=0.5u l=0.13u m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn6 dac_p vdd cell6 gnd sg13_lv_nmos w=0.5u l=0.13u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; always on

xmi0 inverse0 dcc0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static code, minimum inverter
xmi1 inverse1 dcc1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi2 inverse2 dcc2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi3 inverse3 dcc3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi4 inverse4 dcc4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi5 inverse5 dcc5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmj0 inverse0 dcc0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmj1 inverse1 dcc1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmj2 inverse2 dcc2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmj3 inverse3 dcc3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmj4 inverse4 dcc4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmj5 inverse5 dcc5 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* The dac nodes sit on HV cascodes because the loads are near vcc and the
* switches and cells are 1.2 V devices.
xmk1 buffer_n cascode dac_n gnd sg13_hv_nmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u ; wide for low vgs, leaves the cells 0.3 V at ss_cold
xmk2 buffer_p cascode dac_p gnd sg13_hv_nmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u

* ck5o driver
xck5o_q1 ck5o_n buffer_p ck5o_top gnd npn13G2 nx=3 ; three emitters for vbc
xck5o_q2 ck5o_p buffer_n ck5o_top gnd npn13G2 nx=3
xck5o_q3 ck5o_top cascode ck5o_tail gnd npn13G2 nx=2 ; two emitters for vbc
xck5o_r1 vcc ck5o_p gnd rppd w=2u l=0.9u ; 150 ohm, 2 um wide for electromigration margin
xck5o_r2 vcc ck5o_n gnd rppd w=2u l=0.9u
xck5o_m1 ck5o_tail nbl_clk gnd gnd sg13_lv_nmos w=8u l=0.5u m=12 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 1.34 mA

* internal clock driver
xclock_q1 clock_n buffer_p clock_top gnd npn13G2 nx=3 ; three emitters for vbc
xclock_q2 clock_p buffer_n clock_top gnd npn13G2 nx=3
xclock_q3 clock_top cascode clock_tail gnd npn13G2 nx=2 ; two emitters for vbc
xclock_r1 vcc clock_p gnd rppd w=2u l=0.9u ; 150 ohm, 2 um wide for electromigration margin
xclock_r2 vcc clock_n gnd rppd w=2u l=0.9u
xclock_m1 clock_tail nbl_clk gnd gnd sg13_lv_nmos w=8u l=0.5u m=12 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 1.34 mA

* mux select followers, one per segment
* pre and post run from the tap line, so they stop with their segments in short mode and idle
* pre select follower
xselect_pre_q1 vcc clock_p select_pre_p gnd npn13G2 nx=1
xselect_pre_q2 vcc clock_n select_pre_n gnd npn13G2 nx=1
xselect_pre_m1 select_pre_p cascode select_pre_sink_p gnd sg13_hv_nmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u ; keeps the unit drain near 1 V while the line is off
xselect_pre_m2 select_pre_n cascode select_pre_sink_n gnd sg13_hv_nmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xselect_pre_m3 select_pre_sink_p nbl_tap gnd gnd sg13_lv_nmos w=8u l=0.5u m=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 0.40 mA, 0.42 mA with the bleeder
xselect_pre_m4 select_pre_sink_n nbl_tap gnd gnd sg13_lv_nmos w=8u l=0.5u m=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xselect_pre_r1 select_pre_sink_p gnd gnd rhigh w=0.5u l=8u ; about 26 kohm, keeps the follower conducting while the line is off so that the tap mux tail stays under 1.32 V
xselect_pre_r2 select_pre_sink_n gnd gnd rhigh w=0.5u l=8u
* main select follower
xselect_main_q1 vcc clock_p select_main_p gnd npn13G2 nx=1 ; base load on the clock bus stays small
xselect_main_q2 vcc clock_n select_main_n gnd npn13G2 nx=1
xselect_main_m1 select_main_p nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 0.42 mA, the same as the pre and post followers
xselect_main_m2 select_main_n nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* post select follower
xselect_post_q1 vcc clock_p select_post_p gnd npn13G2 nx=1
xselect_post_q2 vcc clock_n select_post_n gnd npn13G2 nx=1
xselect_post_m1 select_post_p cascode select_post_sink_p gnd sg13_hv_nmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u ; keeps the unit drain near 1 V while the line is off
xselect_post_m2 select_post_n cascode select_post_sink_n gnd sg13_hv_nmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xselect_post_m3 select_post_sink_p nbl_tap gnd gnd sg13_lv_nmos w=8u l=0.5u m=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 0.40 mA, 0.42 mA with the bleeder
xselect_post_m4 select_post_sink_n nbl_tap gnd gnd sg13_lv_nmos w=8u l=0.5u m=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xselect_post_r1 select_post_sink_p gnd gnd rhigh w=0.5u l=8u ; about 26 kohm, keeps the follower conducting while the line is off so that the tap mux tail stays under 1.32 V
xselect_post_r2 select_post_sink_n gnd gnd rhigh w=0.5u l=8u

* latch clock followers, three latches each
* even
xfollow_even_q1 vcc clock_p latch_clock_even_p gnd npn13G2 nx=1 ; base load on the clock bus stays small
xfollow_even_q2 vcc clock_n latch_clock_even_n gnd npn13G2 nx=1
xfollow_even_m1 latch_clock_even_p nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 0.42 mA, slew into three latch clock bases
xfollow_even_m2 latch_clock_even_n nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* odd
xfollow_odd_q1 vcc clock_p latch_clock_odd_p gnd npn13G2 nx=1 ; base load on the clock bus stays small
xfollow_odd_q2 vcc clock_n latch_clock_odd_n gnd npn13G2 nx=1
xfollow_odd_m1 latch_clock_odd_p nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 0.42 mA, slew into three latch clock bases
xfollow_odd_m2 latch_clock_odd_n nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* late
xfollow_late_q1 vcc clock_p latch_clock_late_p gnd npn13G2 nx=1 ; base load on the clock bus stays small
xfollow_late_q2 vcc clock_n latch_clock_late_n gnd npn13G2 nx=1
xfollow_late_m1 latch_clock_late_p nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 0.42 mA, slew into three latch clock bases
xfollow_late_m2 latch_clock_late_n nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* even chain
* The first flip-flop closes on the falling clock edge, about 100 ps after the
* rising ck5o edge that launches e and o, to centre the sample in the data.
* even master
xlatch_e1_q1 even_master_n e_p latch_e1_sample gnd npn13G2 nx=2 ; two emitters halve the collector drop that adds to vbc
xlatch_e1_q2 even_master_p e_n latch_e1_sample gnd npn13G2 nx=2
xlatch_e1_q3 even_master_n even_master_p latch_e1_hold gnd npn13G2 nx=2
xlatch_e1_q4 even_master_p even_master_n latch_e1_hold gnd npn13G2 nx=2
xlatch_e1_q5 latch_e1_sample latch_clock_even_p latch_e1_tail gnd npn13G2 nx=1 ; well inside one emitter
xlatch_e1_q6 latch_e1_hold latch_clock_even_n latch_e1_tail gnd npn13G2 nx=1
xlatch_e1_r1 vcc even_master_p gnd rppd w=1u l=0.85u ; 290 ohm, 195 mV of swing
xlatch_e1_r2 vcc even_master_n gnd rppd w=1u l=0.85u
xlatch_e1_m1 latch_e1_tail nbl_dp gnd gnd sg13_lv_nmos w=8u l=0.5u m=6 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 0.67 mA
xlatch_e1_r3 latch_e1_tail gnd gnd rhigh w=0.5u l=40u ; about 100 kohm, keeps an idle latch's internal nodes defined
* even1
xlatch_e2_q1 even1_n even_master_p latch_e2_sample gnd npn13G2 nx=2 ; two emitters halve the collector drop that adds to vbc
xlatch_e2_q2 even1_p even_master_n latch_e2_sample gnd npn13G2 nx=2
xlatch_e2_q3 even1_n even1_p latch_e2_hold gnd npn13G2 nx=2
xlatch_e2_q4 even1_p even1_n latch_e2_hold gnd npn13G2 nx=2
xlatch_e2_q5 latch_e2_sample latch_clock_even_n latch_e2_tail gnd npn13G2 nx=1 ; well inside one emitter
xlatch_e2_q6 latch_e2_hold latch_clock_even_p latch_e2_tail gnd npn13G2 nx=1
xlatch_e2_r1 vcc even1_p gnd rppd w=1u l=0.85u ; 290 ohm, 195 mV of swing
xlatch_e2_r2 vcc even1_n gnd rppd w=1u l=0.85u
xlatch_e2_m1 latch_e2_tail nbl_dp gnd gnd sg13_lv_nmos w=8u l=0.5u m=6 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 0.67 mA
xlatch_e2_r3 latch_e2_tail gnd gnd rhigh w=0.5u l=40u ; about 100 kohm, keeps an idle latch's internal nodes defined
* even2
xlatch_e3_q1 even2_n even1_p latch_e3_sample gnd npn13G2 nx=2 ; two emitters halve the collector drop that adds to vbc
xlatch_e3_q2 even2_p even1_n latch_e3_sample gnd npn13G2 nx=2
xlatch_e3_q3 even2_n even2_p latch_e3_hold gnd npn13G2 nx=2
xlatch_e3_q4 even2_p even2_n latch_e3_hold gnd npn13G2 nx=2
xlatch_e3_q5 latch_e3_sample latch_clock_even_p latch_e3_tail gnd npn13G2 nx=1 ; well inside one emitter
xlatch_e3_q6 latch_e3_hold latch_clock_even_n latch_e3_tail gnd npn13G2 nx=1
xlatch_e3_r1 vcc even2_p gnd rppd w=1u l=0.85u ; 290 ohm, 195 mV of swing
xlatch_e3_r2 vcc even2_n gnd rppd w=1u l=0.85u
xlatch_e3_m1 latch_e3_tail nbl_dp gnd gnd sg13_lv_nmos w=8u l=0.5u m=6 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 0.67 mA
xlatch_e3_r3 latch_e3_tail gnd gnd rhigh w=0.5u l=40u ; about 100 kohm, keeps an idle latch's internal nodes defined
* even3, on the tap line
xlatch_e4_q1 even3_n even2_p latch_e4_sample gnd npn13G2 nx=2 ; two emitters halve the collector drop that adds to vbc
xlatch_e4_q2 even3_p even2_n latch_e4_sample gnd npn13G2 nx=2
xlatch_e4_q3 even3_n even3_p latch_e4_hold gnd npn13G2 nx=2
xlatch_e4_q4 even3_p even3_n latch_e4_hold gnd npn13G2 nx=2
xlatch_e4_q5 latch_e4_sample latch_clock_late_n latch_e4_tail gnd npn13G2 nx=1 ; well inside one emitter
xlatch_e4_q6 latch_e4_hold latch_clock_late_p latch_e4_tail gnd npn13G2 nx=1
xlatch_e4_r1 vcc even3_p gnd rppd w=1u l=0.85u ; 290 ohm, 195 mV of swing
xlatch_e4_r2 vcc even3_n gnd rppd w=1u l=0.85u
xlatch_e4_m1 latch_e4_tail nbl_tap gnd gnd sg13_lv_nmos w=8u l=0.5u m=6 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 0.67 mA
xlatch_e4_r3 latch_e4_tail gnd gnd rhigh w=0.5u l=40u ; about 100 kohm, keeps an idle latch's internal nodes defined

* odd chain
* odd master
xlatch_o1_q1 odd_master_n o_p latch_o1_sample gnd npn13G2 nx=2 ; two emitters halve the collector drop that adds to vbc
xlatch_o1_q2 odd_master_p o_n latch_o1_sample gnd npn13G2 nx=2
xlatch_o1_q3 odd_master_n odd_master_p latch_o1_hold gnd npn13G2 nx=2
xlatch_o1_q4 odd_master_p odd_master_n latch_o1_hold gnd npn13G2 nx=2
xlatch_o1_q5 latch_o1_sample latch_clock_odd_p latch_o1_tail gnd npn13G2 nx=1 ; well inside one emitter
xlatch_o1_q6 latch_o1_hold latch_clock_odd_n latch_o1_tail gnd npn13G2 nx=1
xlatch_o1_r1 vcc odd_master_p gnd rppd w=1u l=0.85u ; 290 ohm, 195 mV of swing
xlatch_o1_r2 vcc odd_master_n gnd rppd w=1u l=0.85u
xlatch_o1_m1 latch_o1_tail nbl_dp gnd gnd sg13_lv_nmos w=8u l=0.5u m=6 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 0.67 mA
xlatch_o1_r3 latch_o1_tail gnd gnd rhigh w=0.5u l=40u ; about 100 kohm, keeps an idle latch's internal nodes defined
* odd1
xlatch_o2_q1 odd1_n odd_master_p latch_o2_sample gnd npn13G2 nx=2 ; two emitters halve the collector drop that adds to vbc
xlatch_o2_q2 odd1_p odd_master_n latch_o2_sample gnd npn13G2 nx=2
xlatch_o2_q3 odd1_n odd1_p latch_o2_hold gnd npn13G2 nx=2
xlatch_o2_q4 odd1_p odd1_n latch_o2_hold gnd npn13G2 nx=2
xlatch_o2_q5 latch_o2_sample latch_clock_odd_n latch_o2_tail gnd npn13G2 nx=1 ; well inside one emitter
xlatch_o2_q6 latch_o2_hold latch_clock_odd_p latch_o2_tail gnd npn13G2 nx=1
xlatch_o2_r1 vcc odd1_p gnd rppd w=1u l=0.85u ; 290 ohm, 195 mV of swing
xlatch_o2_r2 vcc odd1_n gnd rppd w=1u l=0.85u
xlatch_o2_m1 latch_o2_tail nbl_dp gnd gnd sg13_lv_nmos w=8u l=0.5u m=6 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 0.67 mA
xlatch_o2_r3 latch_o2_tail gnd gnd rhigh w=0.5u l=40u ; about 100 kohm, keeps an idle latch's internal nodes defined
* odd2
xlatch_o3_q1 odd2_n odd1_p latch_o3_sample gnd npn13G2 nx=2 ; two emitters halve the collector drop that adds to vbc
xlatch_o3_q2 odd2_p odd1_n latch_o3_sample gnd npn13G2 nx=2
xlatch_o3_q3 odd2_n odd2_p latch_o3_hold gnd npn13G2 nx=2
xlatch_o3_q4 odd2_p odd2_n latch_o3_hold gnd npn13G2 nx=2
xlatch_o3_q5 latch_o3_sample latch_clock_odd_p latch_o3_tail gnd npn13G2 nx=1 ; well inside one emitter
xlatch_o3_q6 latch_o3_hold latch_clock_odd_n latch_o3_tail gnd npn13G2 nx=1
xlatch_o3_r1 vcc odd2_p gnd rppd w=1u l=0.85u ; 290 ohm, 195 mV of swing
xlatch_o3_r2 vcc odd2_n gnd rppd w=1u l=0.85u
xlatch_o3_m1 latch_o3_tail nbl_dp gnd gnd sg13_lv_nmos w=8u l=0.5u m=6 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 0.67 mA
xlatch_o3_r3 latch_o3_tail gnd gnd rhigh w=0.5u l=40u ; about 100 kohm, keeps an idle latch's internal nodes defined
* odd3
xlatch_o4_q1 odd3_n odd2_p latch_o4_sample gnd npn13G2 nx=2 ; two emitters halve the collector drop that adds to vbc
xlatch_o4_q2 odd3_p odd2_n latch_o4_sample gnd npn13G2 nx=2
xlatch_o4_q3 odd3_n odd3_p latch_o4_hold gnd npn13G2 nx=2
xlatch_o4_q4 odd3_p odd3_n latch_o4_hold gnd npn13G2 nx=2
xlatch_o4_q5 latch_o4_sample latch_clock_late_n latch_o4_tail gnd npn13G2 nx=1 ; well inside one emitter
xlatch_o4_q6 latch_o4_hold latch_clock_late_p latch_o4_tail gnd npn13G2 nx=1
xlatch_o4_r1 vcc odd3_p gnd rppd w=1u l=0.85u ; 290 ohm, 195 mV of swing
xlatch_o4_r2 vcc odd3_n gnd rppd w=1u l=0.85u
xlatch_o4_m1 latch_o4_tail nbl_dp gnd gnd sg13_lv_nmos w=8u l=0.5u m=6 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 0.67 mA
xlatch_o4_r3 latch_o4_tail gnd gnd rhigh w=0.5u l=40u ; about 100 kohm, keeps an idle latch's internal nodes defined
* odd4, on the tap line
xlatch_o5_q1 odd4_n odd3_p latch_o5_sample gnd npn13G2 nx=2 ; two emitters halve the collector drop that adds to vbc
xlatch_o5_q2 odd4_p odd3_n latch_o5_sample gnd npn13G2 nx=2
xlatch_o5_q3 odd4_n odd4_p latch_o5_hold gnd npn13G2 nx=2
xlatch_o5_q4 odd4_p odd4_n latch_o5_hold gnd npn13G2 nx=2
xlatch_o5_q5 latch_o5_sample latch_clock_late_p latch_o5_tail gnd npn13G2 nx=1 ; well inside one emitter
xlatch_o5_q6 latch_o5_hold latch_clock_late_n latch_o5_tail gnd npn13G2 nx=1
xlatch_o5_r1 vcc odd4_p gnd rppd w=1u l=0.85u ; 290 ohm, 195 mV of swing
xlatch_o5_r2 vcc odd4_n gnd rppd w=1u l=0.85u
xlatch_o5_m1 latch_o5_tail nbl_tap gnd gnd sg13_lv_nmos w=8u l=0.5u m=6 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 0.67 mA
xlatch_o5_r3 latch_o5_tail gnd gnd rhigh w=0.5u l=40u ; about 100 kohm, keeps an idle latch's internal nodes defined

* final muxes
* Each mux input moves on the clock edge that deselects it. pre sends even1
* then odd2, main sends even2 then odd3, post sends even3 then odd4.
* pre mux
xmux_pre_q1 pre_n even1_p mux_pre_left gnd npn13G2 nx=3 ; three emitters keep the collector drop out of vbc
xmux_pre_q2 pre_p even1_n mux_pre_left gnd npn13G2 nx=3
xmux_pre_q3 pre_n odd2_p mux_pre_right gnd npn13G2 nx=3
xmux_pre_q4 pre_p odd2_n mux_pre_right gnd npn13G2 nx=3
xmux_pre_q5 mux_pre_left select_pre_p mux_pre_tail gnd npn13G2 nx=2
xmux_pre_q6 mux_pre_right select_pre_n mux_pre_tail gnd npn13G2 nx=2
xmux_pre_r1 vcc pre_p gnd rppd w=2.5u l=0.54u ; 84 ohm, 190 mV at the tail current, which the predriver pair still switches fully
xmux_pre_r2 vcc pre_n gnd rppd w=2.5u l=0.54u
xmux_pre_m1 mux_pre_tail nbl_tap gnd gnd sg13_lv_nmos w=8u l=0.5u m=20 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 2.24 mA, so the 84 ohm load keeps the edge into the predriver's Miller capacitance inside 25 ps
xmux_pre_r3 mux_pre_tail gnd gnd rhigh w=0.5u l=8u ; about 26 kohm, the idle tail current that keeps the tail unit under 1.32 V
* main mux
xmux_main_q1 main_n odd3_p mux_main_left gnd npn13G2 nx=3 ; three emitters keep the collector drop out of vbc
xmux_main_q2 main_p odd3_n mux_main_left gnd npn13G2 nx=3
xmux_main_q3 main_n even2_p mux_main_right gnd npn13G2 nx=3
xmux_main_q4 main_p even2_n mux_main_right gnd npn13G2 nx=3
xmux_main_q5 mux_main_left select_main_p mux_main_tail gnd npn13G2 nx=2
xmux_main_q6 mux_main_right select_main_n mux_main_tail gnd npn13G2 nx=2
xmux_main_r1 vcc main_p gnd rppd w=2.5u l=0.54u ; 84 ohm, 190 mV at the tail current, which the predriver pair still switches fully
xmux_main_r2 vcc main_n gnd rppd w=2.5u l=0.54u
xmux_main_m1 mux_main_tail nbl_dp gnd gnd sg13_lv_nmos w=8u l=0.5u m=20 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 2.24 mA, so the 84 ohm load keeps the edge into the predriver's Miller capacitance inside 25 ps
xmux_main_r3 mux_main_tail gnd gnd rhigh w=0.5u l=8u ; about 26 kohm, the idle tail current that keeps the tail unit under 1.32 V
* post mux
xmux_post_q1 post_n even3_p mux_post_left gnd npn13G2 nx=3 ; three emitters keep the collector drop out of vbc
xmux_post_q2 post_p even3_n mux_post_left gnd npn13G2 nx=3
xmux_post_q3 post_n odd4_p mux_post_right gnd npn13G2 nx=3
xmux_post_q4 post_p odd4_n mux_post_right gnd npn13G2 nx=3
xmux_post_q5 mux_post_left select_post_p mux_post_tail gnd npn13G2 nx=2
xmux_post_q6 mux_post_right select_post_n mux_post_tail gnd npn13G2 nx=2
xmux_post_r1 vcc post_p gnd rppd w=2.5u l=0.54u ; 84 ohm, 190 mV at the tail current, which the predriver pair still switches fully
xmux_post_r2 vcc post_n gnd rppd w=2.5u l=0.54u
xmux_post_m1 mux_post_tail nbl_tap gnd gnd sg13_lv_nmos w=8u l=0.5u m=20 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 2.24 mA, so the 84 ohm load keeps the edge into the predriver's Miller capacitance inside 25 ps
xmux_post_r3 mux_post_tail gnd gnd rhigh w=0.5u l=8u ; about 26 kohm, the idle tail current that keeps the tail unit under 1.32 V
.ends tx_final
