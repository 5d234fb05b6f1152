.subckt tx_final clk5_p clk5_n ck5o_p ck5o_n e_p e_n o_p o_n pre_p pre_n main_p main_n post_p post_n
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vcc vdd gnd nbl_clk nbh_clk nbl_dp nbl_tap

* buffer stage
.subckt amplifier a_p a_n y_p y_n cascode vcc gnd nbl units=12 length=1.3u emitters=1
xq1 y_n a_p top gnd npn13G2 nx={emitters} ; two emitters where vbc is tight, else one near peak ft
xq2 y_p a_n top gnd npn13G2 nx={emitters}
xq3 top cascode tail gnd npn13G2 nx=2 ; keeps the tail under 1 V and the pair vce under 1.4 V, two emitters for vbc
xr1 vcc y_p gnd rppd w=2u l={length} ; 200 ohm at l=1.3u, 2 um for electromigration margin
xr2 vcc y_n gnd rppd w=2u l={length}
xm1 tail nbl gnd gnd sg13_lv_nmos w=8u l=0.5u m={units} ad=2.72p as=2.72p pd=16.68u ps=16.68u ; unit tail
.ends amplifier

* emitter-follower pair
.subckt follower a_p a_n y_p y_n vcc gnd nbh units=4
xq1 vcc a_p y_p gnd npn13G2 nx=1 ; base load on the clock bus stays small
xq2 vcc a_n y_n gnd npn13G2 nx=1
xm1 y_p nbh gnd gnd sg13_hv_nmos w=4u l=0.5u m={units} ad=1.36p as=1.36p pd=8.68u ps=8.68u ; pull-down slew into three clock bases
xm2 y_n nbh gnd gnd sg13_hv_nmos w=4u l=0.5u m={units} ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends follower

* emitter-follower pair on a switched lv line, under hv cascodes
.subckt switched_follower a_p a_n y_p y_n cascode vcc gnd nbl units=4
xq1 vcc a_p y_p gnd npn13G2 nx=1
xq2 vcc a_n y_n gnd npn13G2 nx=1
xm1 y_p cascode s_p gnd sg13_hv_nmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u ; holds s_p under 1.2 V while the line is off
xm2 y_n cascode s_n gnd sg13_hv_nmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xm3 s_p nbl gnd gnd sg13_lv_nmos w=8u l=0.5u m={units} ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm4 s_n nbl gnd gnd sg13_lv_nmos w=8u l=0.5u m={units} ad=2.72p as=2.72p pd=16.68u ps=16.68u
xr1 s_p gnd gnd rhigh w=0.5u l=40u ; about 100 kohm, pulls an idle source further below 1.32 V
xr2 s_n gnd gnd rhigh w=0.5u l=40u
.ends switched_follower

* latch, transparent while ck_p is high
.subckt latch d_p d_n ck_p ck_n q_p q_n vcc gnd nbl
xq1 q_n d_p sample gnd npn13G2 nx=2 ; two emitters halve the collector drop that adds to vbc
xq2 q_p d_n sample gnd npn13G2 nx=2
xq3 q_n q_p hold gnd npn13G2 nx=2
xq4 q_p q_n hold gnd npn13G2 nx=2
xq5 sample ck_p tail gnd npn13G2 nx=1 ; 0.6 mA, well inside one emitter
xq6 hold ck_n tail gnd npn13G2 nx=1
xr1 vcc q_p gnd rppd w=1u l=0.85u ; 290 ohm, 190 mV at the 0.66 mA that the tail gives at 0.7 V
xr2 vcc q_n gnd rppd w=1u l=0.85u
xm1 tail nbl gnd gnd sg13_lv_nmos w=8u l=0.5u m=6 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 0.6 mA
xr3 tail gnd gnd rhigh w=0.5u l=40u ; about 100 kohm, keeps an idle cell's internal nodes defined
.ends latch

* 2:1 mux, y follows a while s_p is high
.subckt mux a_p a_n b_p b_n s_p s_n y_p y_n vcc gnd nbl
xq1 y_n a_p left gnd npn13G2 nx=3 ; three emitters keep the collector drop out of vbc at 1.6 mA
xq2 y_p a_n left gnd npn13G2 nx=3
xq3 y_n b_p right gnd npn13G2 nx=3
xq4 y_p b_n right gnd npn13G2 nx=3
xq5 left s_p tail gnd npn13G2 nx=2
xq6 right s_n tail gnd npn13G2 nx=2
xr1 vcc y_p gnd rppd w=2u l=0.54u ; 105 ohm, 170 mV at 1.6 mA, which the predriver pair still switches fully
xr2 vcc y_n gnd rppd w=2u l=0.54u
xm1 tail nbl gnd gnd sg13_lv_nmos w=8u l=0.5u m=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 1.6 mA for the 25 ps edge into the predriver pair
xr3 tail gnd gnd rhigh w=0.5u l=40u ; about 100 kohm, keeps an idle cell's internal nodes defined
.ends mux

* input terminations
xrt1 clk5_p vcc gnd rppd w=10u l=1.65u ; 50 ohm, 10 um carries the 8 mA of a low input
xrt2 clk5_n vcc gnd rppd w=10u l=1.65u
xcw1 clk5_p gnd cparasitic c=10f
xcw2 clk5_n gnd cparasitic c=10f

* cascode bias, one vbe and 50 mV below vcc
* the 50 mV keeps the cascode internal vbc under 0.3 V while the pair inputs cross
xqb1 vcc vcc cascode_top gnd npn13G2 nx=1
xrb1 cascode_top cascode gnd rppd w=1u l=0.7u
xmb1 cascode nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 0.2 mA covers the cascode base currents
xcb1 cascode gnd cap_cmim w=10u l=10u ; 150 fF holds the node against clock feedthrough

* input stage, dcc offset enters its loads
xa1 clk5_p clk5_n buffer_p buffer_n cascode vcc gnd nbl_clk amplifier units=10 length=0.8u emitters=4 ; 140 ohm and four emitters leave vbc room for the dac current at codes 0 and 63
xcs1 buffer_p gnd cap_cmim w=4.1u l=4.1u ; 25 fF slows the edge so the dac range covers 5 % duty
xcs2 buffer_n gnd cap_cmim w=4.1u l=4.1u
xcw3 buffer_p gnd cparasitic c=5f
xcw4 buffer_n gnd cparasitic c=5f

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
xa2 buffer_p buffer_n ck5o_p ck5o_n cascode vcc gnd nbl_clk amplifier units=12 length=0.9u emitters=3 ; 150 ohm and three emitters for vbc
xcw5 ck5o_p gnd cparasitic c=10f
xcw6 ck5o_n gnd cparasitic c=10f

* internal clock driver
xa3 buffer_p buffer_n clock_p clock_n cascode vcc gnd nbl_clk amplifier units=12 length=0.9u emitters=3
xcw7 clock_p gnd cparasitic c=20f
xcw8 clock_n gnd cparasitic c=20f

* mux select followers, one per segment
* pre and post run from the tap line, so they stop with their segments in short mode and idle
xfs1 clock_p clock_n select_pre_p select_pre_n cascode vcc gnd nbl_tap switched_follower units=4
xfs2 clock_p clock_n select_main_p select_main_n vcc gnd nbh_clk follower units=4
xfs3 clock_p clock_n select_post_p select_post_n cascode vcc gnd nbl_tap switched_follower units=4
xcw9 select_pre_p gnd cparasitic c=5f
xcw10 select_pre_n gnd cparasitic c=5f
xcw11 select_main_p gnd cparasitic c=5f
xcw12 select_main_n gnd cparasitic c=5f
xcw13 select_post_p gnd cparasitic c=5f
xcw14 select_post_n gnd cparasitic c=5f

* latch clock followers, three latches each
xfl1 clock_p clock_n latch_clock_even_p latch_clock_even_n vcc gnd nbh_clk follower units=4
xfl2 clock_p clock_n latch_clock_odd_p latch_clock_odd_n vcc gnd nbh_clk follower units=4
xfl3 clock_p clock_n latch_clock_late_p latch_clock_late_n vcc gnd nbh_clk follower units=4
xcw15 latch_clock_even_p gnd cparasitic c=10f
xcw16 latch_clock_even_n gnd cparasitic c=10f
xcw17 latch_clock_odd_p gnd cparasitic c=10f
xcw18 latch_clock_odd_n gnd cparasitic c=10f
xcw19 latch_clock_late_p gnd cparasitic c=10f
xcw20 latch_clock_late_n gnd cparasitic c=10f

* even chain
* The first flip-flop closes on the falling clock edge, about 100 ps after the
* rising ck5o edge that launches e and o, to centre the sample in the data.
xcw21 e_p gnd cparasitic c=5f
xcw22 e_n gnd cparasitic c=5f
xl1 e_p e_n latch_clock_even_p latch_clock_even_n even_master_p even_master_n vcc gnd nbl_dp latch
xl2 even_master_p even_master_n latch_clock_even_n latch_clock_even_p even1_p even1_n vcc gnd nbl_dp latch
xl3 even1_p even1_n latch_clock_even_p latch_clock_even_n even2_p even2_n vcc gnd nbl_dp latch
xl4 even2_p even2_n latch_clock_late_n latch_clock_late_p even3_p even3_n vcc gnd nbl_tap latch
xcw23 even1_p gnd cparasitic c=5f
xcw24 even1_n gnd cparasitic c=5f
xcw25 even2_p gnd cparasitic c=5f
xcw26 even2_n gnd cparasitic c=5f
xcw27 even3_p gnd cparasitic c=5f
xcw28 even3_n gnd cparasitic c=5f

* odd chain
xcw29 o_p gnd cparasitic c=5f
xcw30 o_n gnd cparasitic c=5f
xl5 o_p o_n latch_clock_odd_p latch_clock_odd_n odd_master_p odd_master_n vcc gnd nbl_dp latch
xl6 odd_master_p odd_master_n latch_clock_odd_n latch_clock_odd_p odd1_p odd1_n vcc gnd nbl_dp latch
xl7 odd1_p odd1_n latch_clock_odd_p latch_clock_odd_n odd2_p odd2_n vcc gnd nbl_dp latch
xl8 odd2_p odd2_n latch_clock_late_n latch_clock_late_p odd3_p odd3_n vcc gnd nbl_dp latch
xl9 odd3_p odd3_n latch_clock_late_p latch_clock_late_n odd4_p odd4_n vcc gnd nbl_tap latch
xcw31 odd2_p gnd cparasitic c=5f
xcw32 odd2_n gnd cparasitic c=5f
xcw33 odd3_p gnd cparasitic c=5f
xcw34 odd3_n gnd cparasitic c=5f
xcw35 odd4_p gnd cparasitic c=5f
xcw36 odd4_n gnd cparasitic c=5f

* final muxes
* Each mux input moves on the clock edge that deselects it. pre sends even1
* then odd2, main sends even2 then odd3, post sends even3 then odd4.
xm1 even1_p even1_n odd2_p odd2_n select_pre_p select_pre_n pre_p pre_n vcc gnd nbl_tap mux
xm2 odd3_p odd3_n even2_p even2_n select_main_p select_main_n main_p main_n vcc gnd nbl_dp mux
xm3 even3_p even3_n odd4_p odd4_n select_post_p select_post_n post_p post_n vcc gnd nbl_tap mux
xcw37 pre_p gnd cparasitic c=5f
xcw38 pre_n gnd cparasitic c=5f
xcw39 main_p gnd cparasitic c=5f
xcw40 main_n gnd cparasitic c=5f
xcw41 post_p gnd cparasitic c=5f
xcw42 post_n gnd cparasitic c=5f
.ends tx_final
