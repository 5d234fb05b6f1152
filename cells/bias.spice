.subckt bias ibias dp_en mode_long nbl_clk nbh_clk nbl_dp nbl_tap nbh_tap nbl_drv vcc vdd gnd

* reference
xnref ibias ibias gnd gnd sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ lv unit, matches the tails
xcref ibias gnd cap_cmim w=18u l=18u $ 0.5 pF against pickup on the ibias lead

* lv feed from vdd
xnlv lv_mirror ibias gnd gnd sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ one unit, 100 uA
xplv lv_mirror lv_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ low vsg for headroom at 1.14 V
xcplv vdd lv_mirror cap_cmim w=26u l=26u $ 1 pF holds the gate while switched legs open

* hv feed from vcc
xnhv hv_cascode ibias gnd gnd sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ one unit, 100 uA
* the diode-connected hv device holds hv_cascode between 0.3 and 0.9 V, so the lv mirror below stays under 1.32 V
* without ibias the hv diode lets hv_cascode float to 1.45 V, so a weak diode holds it down
xnclamp hv_cascode hv_cascode gnd gnd sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.28u ps=1.28u $ a few uA in use
xnhvc hv_mirror hv_mirror hv_cascode gnd sg13_hv_nmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.68u ps=40.68u $ wide for a low vgs
xphv hv_mirror hv_mirror vcc vcc sg13_hv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ hv pmos unit, 100 uA
xcphv vcc hv_mirror cap_cmim w=18u l=18u $ 0.5 pF gate hold

* enables
xndpb dp_en_b dp_en gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
xpdpb dp_en_b dp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ minimum logic
xntb1 tap_b dp_en tap_stack gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ doubled for the stack
xntb2 tap_stack mode_long gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ doubled for the stack
xptb1 tap_b dp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ minimum logic
xptb2 tap_b mode_long vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ minimum logic
xntap tap tap_b gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
xptap tap tap_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ minimum logic
xndpon dp_on dp_en_b gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum logic
xpdpon dp_on dp_en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ minimum logic

* level shifters
xnls3 dp_shifted_b dp_on gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ strong, gate only at vdd
xnls4 dp_shifted dp_en_b gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ strong, gate only at vdd
xpls3 dp_shifted_b dp_shifted vcc vcc sg13_hv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak so the pull-down wins
xpls4 dp_shifted dp_shifted_b vcc vcc sg13_hv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak so the pull-down wins
xnls1 tap_shifted_b tap gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ strong, gate only at vdd
xnls2 tap_shifted tap_b gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ strong, gate only at vdd
xpls1 tap_shifted_b tap_shifted vcc vcc sg13_hv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak so the pull-down wins
xpls2 tap_shifted tap_shifted_b vcc vcc sg13_hv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak so the pull-down wins

* nbl_clk
xpclk nbl_clk lv_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 200 uA
xnclk nbl_clk nbl_clk gnd gnd sg13_lv_nmos w=8u l=0.5u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ two units halve the line impedance
xcclk nbl_clk gnd cap_cmim w=36u l=36u $ 2 pF against tail drain coupling

* nbl_drv
xpdrv nbl_drv lv_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 200 uA
xndrv nbl_drv nbl_drv gnd gnd sg13_lv_nmos w=8u l=0.5u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ two units halve the line impedance
xcdrv nbl_drv gnd cap_cmim w=36u l=36u $ 2 pF against tail drain coupling

* nbl_dp
xpdp dp_feed lv_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u m=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 400 uA
* hv switches with vcc on their gates, since an lv gate at vdd has too little drive over a 0.5 V line
xswdp dp_feed dp_shifted nbl_dp gnd sg13_hv_nmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ wide, 400 uA with 70 mV of drop
xndp nbl_dp nbl_dp gnd gnd sg13_lv_nmos w=8u l=0.5u m=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ four units charge 100 tail gates within 20 ns
xoffdp nbl_dp dp_en_b gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds an idle line only
xcdp nbl_dp gnd cap_cmim w=26u l=26u $ 1 pF, the 100 tail gates add the rest

* nbl_tap
xpltap tap_feed lv_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 200 uA
xswtap tap_feed tap_shifted nbl_tap gnd sg13_hv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ wide, 200 uA with 70 mV of drop
xnltap nbl_tap nbl_tap gnd gnd sg13_lv_nmos w=8u l=0.5u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ two units for the settling time
xofftap nbl_tap tap_b gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds an idle line only
xcltap nbl_tap gnd cap_cmim w=18u l=18u $ 0.5 pF, the 40 tail gates add the rest

* nbh_clk
xphclk nbh_clk hv_mirror vcc vcc sg13_hv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 200 uA
xnhclk nbh_clk nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ two hv units halve the line impedance
xchclk nbh_clk gnd cap_cmim w=26u l=26u $ 1 pF against follower coupling

* nbh_tap
xphtap hv_tap_feed hv_mirror vcc vcc sg13_hv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 100 uA
xswhtap nbh_tap tap_shifted_b hv_tap_feed vcc sg13_hv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ wide, it sees only 1.4 V of vsg
xnhtap nbh_tap nbh_tap gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ one hv unit, 15 followers is a light load
xoffhtap nbh_tap tap_b gnd gnd sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds an idle line only
xchtap nbh_tap gnd cap_cmim w=13u l=13u $ 0.25 pF against follower coupling

* line wiring across the slice
xcwclk nbl_clk gnd cparasitic c=100f
xcwhclk nbh_clk gnd cparasitic c=100f
xcwdp nbl_dp gnd cparasitic c=100f
xcwtap nbl_tap gnd cparasitic c=100f
xcwhtap nbh_tap gnd cparasitic c=100f
xcwdrv nbl_drv gnd cparasitic c=100f
.ends
