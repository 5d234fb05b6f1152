.subckt driver pre_p pre_n main_p main_n post_p post_n txp txn idle mode_long
+ pre0 pre1 pre2 main0 main1 main2 main3 main4 main5 post0 post1 post2 post3
+ vcc vdd gnd nbl_drv nbh_clk nbh_tap nbh_idle

* output cascodes, 10 x nx=10 a side
* sized for low vbe and collector drop at 16 mA, so vce stays under 1.2 V with the pad at vcc
* and internal vbc under 0.3 V with the pad at vcc - 0.6 V
xqcp1 txp vcb cep gnd npn13G2 Nx=10
xqcp2 txp vcb cep gnd npn13G2 Nx=10
xqcp3 txp vcb cep gnd npn13G2 Nx=10
xqcp4 txp vcb cep gnd npn13G2 Nx=10
xqcp5 txp vcb cep gnd npn13G2 Nx=10
xqcp6 txp vcb cep gnd npn13G2 Nx=10
xqcp7 txp vcb cep gnd npn13G2 Nx=10
xqcp8 txp vcb cep gnd npn13G2 Nx=10
xqcp9 txp vcb cep gnd npn13G2 Nx=10
xqcp10 txp vcb cep gnd npn13G2 Nx=10
xqcn1 txn vcb cen gnd npn13G2 Nx=10
xqcn2 txn vcb cen gnd npn13G2 Nx=10
xqcn3 txn vcb cen gnd npn13G2 Nx=10
xqcn4 txn vcb cen gnd npn13G2 Nx=10
xqcn5 txn vcb cen gnd npn13G2 Nx=10
xqcn6 txn vcb cen gnd npn13G2 Nx=10
xqcn7 txn vcb cen gnd npn13G2 Nx=10
xqcn8 txn vcb cen gnd npn13G2 Nx=10
xqcn9 txn vcb cen gnd npn13G2 Nx=10
xqcn10 txn vcb cen gnd npn13G2 Nx=10

* cascode base, about 0.34 V below vcc
* one line unit in the top resistor adds a drop that follows the rppd corner and not vcc,
* which holds vcb within the narrow window that vce and vbc leave at -40 C
xrb1 vcc vcb gnd rppd w=2u l=4.75u
xrb2 vcb gnd gnd rppd w=2u l=43.7u
xmbs vcb nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xcb vcb vcc cap_cmim w=26u l=26u

* main followers, 1.2 mA each from nbh_clk
* 82 ohm in each collector takes 0.1 V off the follower vce
xqfmp cfmp main_p fmp gnd npn13G2 Nx=3
xqfmn cfmn main_n fmn gnd npn13G2 Nx=3
xrcfmp vcc cfmp gnd rppd w=4u l=1.0u
xrcfmn vcc cfmn gnd rppd w=4u l=1.0u
xmfmp fmp nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=12 ad=1.36p as=1.36p pd=8.7u ps=8.7u
xmfmn fmn nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=12 ad=1.36p as=1.36p pd=8.7u ps=8.7u

* main level shift, about 0.2 mA in 630 ohm
* the 1 pF mim across it carries the edges, at five times the pair input capacitance
* rfcmim with its bottom plate on the follower emitter, which drives the plate's substrate capacitance
* the 7.2 kohm pull-down makes the shift grow with vcc, which narrows the spread of the tail node over corners
xrsmp fmp bmp gnd rppd w=2u l=4.59u
xrsmn fmn bmn gnd rppd w=2u l=4.59u
xcsmp bmp fmp gnd cap_rfcmim w=26u l=26u
xcsmn bmn fmn gnd cap_rfcmim w=26u l=26u
xrpmp bmp gnd gnd rppd w=0.5u l=13.7u
xrpmn bmn gnd gnd rppd w=0.5u l=13.7u

* main data pair, 4 x nx=8 a side for 0.5 mA per emitter at the full 16 mA
xqmp1 cen bmp tm gnd npn13G2 Nx=8
xqmp2 cen bmp tm gnd npn13G2 Nx=8
xqmp3 cen bmp tm gnd npn13G2 Nx=8
xqmp4 cen bmp tm gnd npn13G2 Nx=8
xqmn1 cep bmn tm gnd npn13G2 Nx=8
xqmn2 cep bmn tm gnd npn13G2 Nx=8
xqmn3 cep bmn tm gnd npn13G2 Nx=8
xqmn4 cep bmn tm gnd npn13G2 Nx=8

* pre followers, 0.4 mA each from nbh_tap for the small pre pair
xqfpp cfpp pre_p fpp gnd npn13G2 Nx=1
xqfpn cfpn pre_n fpn gnd npn13G2 Nx=1
xrcfpp vcc cfpp gnd rppd w=2u l=1.65u
xrcfpn vcc cfpn gnd rppd w=2u l=1.65u
xmfpp fpp nbh_tap gnd gnd sg13_hv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.7u ps=8.7u
xmfpn fpn nbh_tap gnd gnd sg13_hv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.7u ps=8.7u

* pre level shift, mim scaled to the pre pair
* its resistor pull-down keeps the pair bases low while the segment is off
xrspp fpp bpp gnd rppd w=2u l=4.59u
xrspn fpn bpn gnd rppd w=2u l=4.59u
xcspp bpp fpp gnd cap_rfcmim w=14u l=14u
xcspn bpn fpn gnd cap_rfcmim w=14u l=14u
xrppp bpp gnd gnd rppd w=0.5u l=13.7u
xrppn bpn gnd gnd rppd w=0.5u l=13.7u

* pre data pair, crossed at the pads
* nx=3 and nx=6 for post put the full-code density near the main pair's
xqpp cep bpp tpre gnd npn13G2 Nx=3
xqpn cen bpn tpre gnd npn13G2 Nx=3

* post followers, as for pre
xqfqp cfqp post_p fqp gnd npn13G2 Nx=1
xqfqn cfqn post_n fqn gnd npn13G2 Nx=1
xrcfqp vcc cfqp gnd rppd w=2u l=1.65u
xrcfqn vcc cfqn gnd rppd w=2u l=1.65u
xmfqp fqp nbh_tap gnd gnd sg13_hv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.7u ps=8.7u
xmfqn fqn nbh_tap gnd gnd sg13_hv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.7u ps=8.7u

* post level shift, mim scaled to the post pair
xrsqp fqp bqp gnd rppd w=2u l=4.59u
xrsqn fqn bqn gnd rppd w=2u l=4.59u
xcsqp bqp fqp gnd cap_rfcmim w=18u l=18u
xcsqn bqn fqn gnd cap_rfcmim w=18u l=18u
xrpqp bqp gnd gnd rppd w=0.5u l=13.7u
xrpqn bqn gnd gnd rppd w=0.5u l=13.7u

* post data pair, crossed at the pads
xqqp cep bqp tpost gnd npn13G2 Nx=6
xqqn cen bqn tpost gnd npn13G2 Nx=6

* idle pull-down of every data-pair base, 1.2 mA in 630 ohm
* lv switches under the line units, which hold their drains near 0.4 V when off
* the units hang on their own line, because switching 72 of them kicked nbh_clk by 45 mV
xmsmp bmp nbh_idle imp gnd sg13_hv_nmos w=4u l=0.5u m=12 ad=1.36p as=1.36p pd=8.7u ps=8.7u
xmsmn bmn nbh_idle imn gnd sg13_hv_nmos w=4u l=0.5u m=12 ad=1.36p as=1.36p pd=8.7u ps=8.7u
xmspp bpp nbh_idle ipp gnd sg13_hv_nmos w=4u l=0.5u m=12 ad=1.36p as=1.36p pd=8.7u ps=8.7u
xmspn bpn nbh_idle ipn gnd sg13_hv_nmos w=4u l=0.5u m=12 ad=1.36p as=1.36p pd=8.7u ps=8.7u
xmsqp bqp nbh_idle iqp gnd sg13_hv_nmos w=4u l=0.5u m=12 ad=1.36p as=1.36p pd=8.7u ps=8.7u
xmsqn bqn nbh_idle iqn gnd sg13_hv_nmos w=4u l=0.5u m=12 ad=1.36p as=1.36p pd=8.7u ps=8.7u
xmimp imp idle gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.4p as=3.4p pd=21u ps=21u
xmimn imn idle gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.4p as=3.4p pd=21u ps=21u
xmipp ipp idle gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.4p as=3.4p pd=21u ps=21u
xmipn ipn idle gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.4p as=3.4p pd=21u ps=21u
xmiqp iqp idle gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.4p as=3.4p pd=21u ps=21u
xmiqn iqn idle gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.4p as=3.4p pd=21u ps=21u

* idle-pair base, follower at 0.3 mA for 50 uA of idle-pair base current
* 100 uA in 5.5 kohm holds vib 0.55 V low while active, in idle it rises to one vbe under vcc
* the collector drops 0.3 V in 1 kohm, so the follower vce stays under 1.2 V while vib is low
xrib vcc nib gnd rppd w=0.5u l=10.4u
xmib nib idle_b nibs gnd sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=21u ps=21u
xmibs nibs nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xcib nib gnd cap_cmim w=10u l=10u
xqib cib nib eib gnd npn13G2 Nx=2
* 300 ohm puts the idle tails near the active ones
xreib eib vib gnd rppd w=2u l=2.05u
xrcib vcc cib gnd rppd w=1u l=3.75u
xmvib vib nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=3 ad=1.36p as=1.36p pd=8.7u ps=8.7u

* main idle pair, 8 instances a side with 0.1 V of rppd degeneration
* split and degenerated because the kit draws each instance's area with 10 % sigma
xqimp1 cep vib eim1 gnd npn13G2 Nx=2
xqimp2 cep vib eim2 gnd npn13G2 Nx=2
xqimp3 cep vib eim3 gnd npn13G2 Nx=2
xqimp4 cep vib eim4 gnd npn13G2 Nx=2
xqimp5 cep vib eim5 gnd npn13G2 Nx=2
xqimp6 cep vib eim6 gnd npn13G2 Nx=2
xqimp7 cep vib eim7 gnd npn13G2 Nx=2
xqimp8 cep vib eim8 gnd npn13G2 Nx=2
xqimn1 cen vib eim9 gnd npn13G2 Nx=2
xqimn2 cen vib eim10 gnd npn13G2 Nx=2
xqimn3 cen vib eim11 gnd npn13G2 Nx=2
xqimn4 cen vib eim12 gnd npn13G2 Nx=2
xqimn5 cen vib eim13 gnd npn13G2 Nx=2
xqimn6 cen vib eim14 gnd npn13G2 Nx=2
xqimn7 cen vib eim15 gnd npn13G2 Nx=2
xqimn8 cen vib eim16 gnd npn13G2 Nx=2
xreim1 eim1 tm gnd rppd w=4u l=1.27u
xreim2 eim2 tm gnd rppd w=4u l=1.27u
xreim3 eim3 tm gnd rppd w=4u l=1.27u
xreim4 eim4 tm gnd rppd w=4u l=1.27u
xreim5 eim5 tm gnd rppd w=4u l=1.27u
xreim6 eim6 tm gnd rppd w=4u l=1.27u
xreim7 eim7 tm gnd rppd w=4u l=1.27u
xreim8 eim8 tm gnd rppd w=4u l=1.27u
xreim9 eim9 tm gnd rppd w=4u l=1.27u
xreim10 eim10 tm gnd rppd w=4u l=1.27u
xreim11 eim11 tm gnd rppd w=4u l=1.27u
xreim12 eim12 tm gnd rppd w=4u l=1.27u
xreim13 eim13 tm gnd rppd w=4u l=1.27u
xreim14 eim14 tm gnd rppd w=4u l=1.27u
xreim15 eim15 tm gnd rppd w=4u l=1.27u
xreim16 eim16 tm gnd rppd w=4u l=1.27u

* pre idle pair, 0.1 V of degeneration at full code
xqipp1 cep vib eip1 gnd npn13G2 Nx=1
xqipp2 cep vib eip2 gnd npn13G2 Nx=1
xqipn1 cen vib eip3 gnd npn13G2 Nx=1
xqipn2 cen vib eip4 gnd npn13G2 Nx=1
xreip1 eip1 tpre gnd rppd w=2u l=1.12u
xreip2 eip2 tpre gnd rppd w=2u l=1.12u
xreip3 eip3 tpre gnd rppd w=2u l=1.12u
xreip4 eip4 tpre gnd rppd w=2u l=1.12u

* post idle pair, 0.1 V of degeneration at full code
xqiqp1 cep vib eiq1 gnd npn13G2 Nx=2
xqiqp2 cep vib eiq2 gnd npn13G2 Nx=2
xqiqn1 cen vib eiq3 gnd npn13G2 Nx=2
xqiqn2 cen vib eiq4 gnd npn13G2 Nx=2
xreiq1 eiq1 tpost gnd rppd w=4u l=1.0u
xreiq2 eiq2 tpost gnd rppd w=4u l=1.0u
xreiq3 eiq3 tpost gnd rppd w=4u l=1.0u
xreiq4 eiq4 tpost gnd rppd w=4u l=1.0u

* tail switches, wide enough for about 0.3 V at full tail
* hv devices, so that an lv dac drain with its code at zero rises only to the lower of the tail node
* and gm less a threshold, under 1.32 V
xmtm tm gm dm gnd sg13_hv_nmos w=800u l=0.45u ng=80 ad=272p as=272p pd=1650u ps=1650u
xmtp tpre gp dp gnd sg13_hv_nmos w=72u l=0.45u ng=8 ad=24p as=24p pd=150u ps=150u
* post at main's 16 um a unit, because 150 um left its dac 45 mV of margin at ss_hot
xmtq tpost gq dq gnd sg13_hv_nmos w=240u l=0.45u ng=24 ad=81.6p as=81.6p pd=504u ps=504u

* switch gate buffer, a flipped follower that holds gm about one pmos vgs above gref
* pmos pass, because an npn follower tops out one vbe under vcc, below the 1.8 V and more
* that the pre and post dacs need at ss
* 15 kohm load, because a unit of nbh_clk as the load made the loop ring for 20 ns after power-up
* 4 um pass, because with 20 um the sense device left saturation at vcc 2.625 V and 105 C,
* and gm floated to 2.02 V and an idle dac drain to 1.34 V
xmgpass gm gloop vcc vcc sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xmgsense gloop gref gm gm sg13_hv_pmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xrgy gloop gnd gnd rppd w=0.5u l=28.8u
* gref at 0.31 vcc, 22 uA, with a mim divider of the same ratio so it follows vcc at power-up
xrgr1 vcc gref gnd rppd w=0.5u l=150u
xrgr2 gref gnd gnd rppd w=0.5u l=68u
xcgr1 vcc gref cap_cmim w=7.8u l=7.8u
xcgr2 gref gnd cap_cmim w=11.5u l=11.5u
* 0.15 pF on gm, less by the gate that the wider post switch adds, so gm charges as fast as before
* the pass current sets its power-up: 1.35 pF took 24 ns at ss_hot
xcgm gm gnd cap_cmim w=10u l=10u

* pre and post gates through pmos passes, held low by the pull-downs in short mode
* 10 um passes tie the switch gates to the gm mim against the kick of their tails turning on
xmgpp gm long_off gp vcc sg13_hv_pmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xmgqp gm long_off gq vcc sg13_hv_pmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xmgp gp long_b gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xmgq gq long_b gnd gnd sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.7u ps=2.7u

* mode level shifter to vcc, long_off low in long mode
xmlsa long_off mode_long gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xmlsb long_on long_b gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xmlsc long_off long_on vcc vcc sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xmlsd long_on long_off vcc vcc sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.7u ps=1.7u

* main dac, 0.32 mA units at the slow corners, from nbl_drv behind 8 um code switches
* 22 um rather than 25.6 um, because the narrow 8 um unit of the line carries more current per width
xmwm0 dm main0 sm0 gnd sg13_lv_nmos w=8u l=0.13u m=1 ad=2.7p as=2.7p pd=16.7u ps=16.7u
xmwm1 dm main1 sm1 gnd sg13_lv_nmos w=8u l=0.13u m=2 ad=2.7p as=2.7p pd=16.7u ps=16.7u
xmwm2 dm main2 sm2 gnd sg13_lv_nmos w=8u l=0.13u m=4 ad=2.7p as=2.7p pd=16.7u ps=16.7u
xmwm3 dm main3 sm3 gnd sg13_lv_nmos w=8u l=0.13u m=8 ad=2.7p as=2.7p pd=16.7u ps=16.7u
xmwm4 dm main4 sm4 gnd sg13_lv_nmos w=8u l=0.13u m=16 ad=2.7p as=2.7p pd=16.7u ps=16.7u
xmwm5 dm main5 sm5 gnd sg13_lv_nmos w=8u l=0.13u m=32 ad=2.7p as=2.7p pd=16.7u ps=16.7u
xmum0 sm0 nbl_drv gnd gnd sg13_lv_nmos w=22u l=0.5u m=1 ad=7.5p as=7.5p pd=45u ps=45u
xmum1 sm1 nbl_drv gnd gnd sg13_lv_nmos w=22u l=0.5u m=2 ad=7.5p as=7.5p pd=45u ps=45u
xmum2 sm2 nbl_drv gnd gnd sg13_lv_nmos w=22u l=0.5u m=4 ad=7.5p as=7.5p pd=45u ps=45u
xmum3 sm3 nbl_drv gnd gnd sg13_lv_nmos w=22u l=0.5u m=8 ad=7.5p as=7.5p pd=45u ps=45u
xmum4 sm4 nbl_drv gnd gnd sg13_lv_nmos w=22u l=0.5u m=16 ad=7.5p as=7.5p pd=45u ps=45u
xmum5 sm5 nbl_drv gnd gnd sg13_lv_nmos w=22u l=0.5u m=32 ad=7.5p as=7.5p pd=45u ps=45u

* pre dac
xmwp0 dp pre0 sp0 gnd sg13_lv_nmos w=8u l=0.13u m=1 ad=2.7p as=2.7p pd=16.7u ps=16.7u
xmwp1 dp pre1 sp1 gnd sg13_lv_nmos w=8u l=0.13u m=2 ad=2.7p as=2.7p pd=16.7u ps=16.7u
xmwp2 dp pre2 sp2 gnd sg13_lv_nmos w=8u l=0.13u m=4 ad=2.7p as=2.7p pd=16.7u ps=16.7u
xmup0 sp0 nbl_drv gnd gnd sg13_lv_nmos w=22u l=0.5u m=1 ad=7.5p as=7.5p pd=45u ps=45u
xmup1 sp1 nbl_drv gnd gnd sg13_lv_nmos w=22u l=0.5u m=2 ad=7.5p as=7.5p pd=45u ps=45u
xmup2 sp2 nbl_drv gnd gnd sg13_lv_nmos w=22u l=0.5u m=4 ad=7.5p as=7.5p pd=45u ps=45u

* post dac
xmwq0 dq post0 sq0 gnd sg13_lv_nmos w=8u l=0.13u m=1 ad=2.7p as=2.7p pd=16.7u ps=16.7u
xmwq1 dq post1 sq1 gnd sg13_lv_nmos w=8u l=0.13u m=2 ad=2.7p as=2.7p pd=16.7u ps=16.7u
xmwq2 dq post2 sq2 gnd sg13_lv_nmos w=8u l=0.13u m=4 ad=2.7p as=2.7p pd=16.7u ps=16.7u
xmwq3 dq post3 sq3 gnd sg13_lv_nmos w=8u l=0.13u m=8 ad=2.7p as=2.7p pd=16.7u ps=16.7u
xmuq0 sq0 nbl_drv gnd gnd sg13_lv_nmos w=22u l=0.5u m=1 ad=7.5p as=7.5p pd=45u ps=45u
xmuq1 sq1 nbl_drv gnd gnd sg13_lv_nmos w=22u l=0.5u m=2 ad=7.5p as=7.5p pd=45u ps=45u
xmuq2 sq2 nbl_drv gnd gnd sg13_lv_nmos w=22u l=0.5u m=4 ad=7.5p as=7.5p pd=45u ps=45u
xmuq3 sq3 nbl_drv gnd gnd sg13_lv_nmos w=22u l=0.5u m=8 ad=7.5p as=7.5p pd=45u ps=45u

* mode inverters, minimum size for static loads
xmi1n idle_b idle gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xmi1p idle_b idle vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xmi2n long_b mode_long gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xmi2p long_b mode_long vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u

* wire loads
xcw1 cep gnd cparasitic c=10f
xcw2 cen gnd cparasitic c=10f
xcw3 txp gnd cparasitic c=10f
xcw4 txn gnd cparasitic c=10f
xcw5 tm gnd cparasitic c=5f
xcw6 tpre gnd cparasitic c=5f
xcw7 tpost gnd cparasitic c=5f
xcw8 vib gnd cparasitic c=10f
xcw9 main_p gnd cparasitic c=5f
xcw10 main_n gnd cparasitic c=5f
xcw11 pre_p gnd cparasitic c=5f
xcw12 pre_n gnd cparasitic c=5f
xcw13 post_p gnd cparasitic c=5f
xcw14 post_n gnd cparasitic c=5f
.ends
