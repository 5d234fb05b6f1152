.subckt bias ibias dp_en mode_long nbl_clk nbh_clk nbl_dp nbl_tap nbh_tap nbl_drv nbh_idle vcc vdd gnd

* reference
xnref ibias ibias gnd gnd sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ lv unit, matches the tails
xcref ibias gnd cap_cmim w=13u l=13u $ 0.25 pF against pickup on the ibias lead, small for a fast start

* lv gates from vdd
* each always-on line has its own mirror gate, so a kick on one line or on the switched feeds
* never reaches another through a shared gate
xnlclk lv_clock ibias gnd gnd sg13_lv_nmos w=8u l=0.5u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 200 uA pulls the gate down within 2 ns of ibias
xplclk lv_clock lv_clock vdd vdd sg13_lv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ low vsg for headroom at 1.14 V
xcplclk vdd lv_clock cap_cmim w=9u l=9u $ 0.12 pF

xnldrv lv_drive ibias gnd gnd sg13_lv_nmos w=8u l=0.5u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 200 uA
xpldrv lv_drive lv_drive vdd vdd sg13_lv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ low vsg for headroom at 1.14 V
xcpldrv vdd lv_drive cap_cmim w=9u l=9u $ 0.12 pF

xnlv lv_mirror ibias gnd gnd sg13_lv_nmos w=8u l=0.5u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 200 uA for 24 feed units
xplv lv_mirror lv_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ low vsg for headroom at 1.14 V
xcplv vdd lv_mirror cap_cmim w=18u l=18u $ 0.5 pF holds the gate through a feed switch-over

* hv gates from vcc
* the diode-connected hv device holds each cascode node between 0.3 and 0.9 V, so the lv mirror
* below stays under 1.32 V. Without ibias the node would float to 1.45 V, so a weak diode holds it down.
xnhclk hv_clock_cascode ibias gnd gnd sg13_lv_nmos w=8u l=0.5u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 200 uA
xnclampclk hv_clock_cascode hv_clock_cascode gnd gnd sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.28u ps=1.28u $ a few uA in use
* the stack of two diodes only conducts near 1 V, where the vcc ramp lifts the node before ibias arrives
xnstackclk1 hv_clock_cascode hv_clock_cascode clock_stack gnd sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ off in use
xnstackclk2 clock_stack clock_stack gnd gnd sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ off in use
xnhvcclk hv_clock hv_clock hv_clock_cascode gnd sg13_hv_nmos w=20u l=0.5u m=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ wide for a low vgs
xphclkref hv_clock hv_clock vcc vcc sg13_hv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ hv pmos unit, 100 uA each
xcphclk vcc hv_clock cap_cmim w=9u l=9u $ 0.12 pF

xnhv hv_cascode ibias gnd gnd sg13_lv_nmos w=8u l=0.5u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 200 uA
xnclamp hv_cascode hv_cascode gnd gnd sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.28u ps=1.28u $ a few uA in use
xnstack1 hv_cascode hv_cascode mirror_stack gnd sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ off in use
xnstack2 mirror_stack mirror_stack gnd gnd sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ off in use
xnhvc hv_mirror hv_mirror hv_cascode gnd sg13_hv_nmos w=20u l=0.5u m=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ wide for a low vgs
xphv hv_mirror hv_mirror vcc vcc sg13_hv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ hv pmos unit, 100 uA each
xcphv vcc hv_mirror cap_cmim w=13u l=13u $ 0.25 pF gate hold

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

* switch drivers
* the weak shifter pull-ups would take over 10 ns to lift the wide switch gates, so hv inverters drive them
xndpg dp_gate dp_shifted_b gnd gnd sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 80 fF of switch gate in 0.3 ns
xpdpg dp_gate dp_shifted_b vcc vcc sg13_hv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 80 fF of switch gate in 0.3 ns
xndpd dp_dump_gate dp_shifted gnd gnd sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 80 fF of switch gate in 0.3 ns
xpdpd dp_dump_gate dp_shifted vcc vcc sg13_hv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 80 fF of switch gate in 0.3 ns
xntpg tap_gate tap_shifted_b gnd gnd sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ minimum hv
xptpg tap_gate tap_shifted_b vcc vcc sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 40 fF of switch gate
xntpd tap_dump_gate tap_shifted gnd gnd sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ minimum hv
xptpd tap_dump_gate tap_shifted vcc vcc sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 40 fF of switch gate

* nbl_clk
xpclk nbl_clk lv_clock vdd vdd sg13_lv_pmos w=16u l=0.5u m=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 800 uA settles 60 tails within 10 ns of power-up
xnclk nbl_clk nbl_clk gnd gnd sg13_lv_nmos w=8u l=0.5u m=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ eight units at 100 uA each
xcclk nbl_clk gnd cap_cmim w=26u l=26u $ 1 pF against tail drain coupling

* nbl_drv
xpdrv nbl_drv lv_drive vdd vdd sg13_lv_pmos w=16u l=0.5u m=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 800 uA, the 85 dac gates hold 8 pF
xndrv nbl_drv nbl_drv gnd gnd sg13_lv_nmos w=8u l=0.5u m=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ eight units at 100 uA each
xcdrv nbl_drv gnd cap_cmim w=18u l=18u $ 0.5 pF, the dac gates add the rest

* nbl_dp
* the feed is steered to a dummy diode while the line is off, so its drain never jumps and kicks lv_mirror
xpdp dp_feed lv_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u m=16 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 1.6 mA charges 263 tail gates within 10 ns
xswdp dp_feed dp_gate nbl_dp gnd sg13_hv_nmos w=16u l=0.5u m=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 1.6 mA with 70 mV of drop
xdumpdp dp_feed dp_dump_gate dp_dummy gnd sg13_hv_nmos w=16u l=0.5u m=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ matches the line switch
xndummydp dp_dummy dp_dummy gnd gnd sg13_lv_nmos w=8u l=0.5u m=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ same diode as the line
xndp nbl_dp nbl_dp gnd gnd sg13_lv_nmos w=8u l=0.5u m=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ sixteen units at 100 uA each
xoffdp nbl_dp dp_en_b gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds an idle line only

* nbl_tap
xpltap tap_feed lv_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u m=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 800 uA for 126 tail gates
xswtap tap_feed tap_gate nbl_tap gnd sg13_hv_nmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 800 uA with 70 mV of drop
xdumptap tap_feed tap_dump_gate tap_dummy gnd sg13_hv_nmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ matches the line switch
xndummytap tap_dummy tap_dummy gnd gnd sg13_lv_nmos w=8u l=0.5u m=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ same diode as the line
xnltap nbl_tap nbl_tap gnd gnd sg13_lv_nmos w=8u l=0.5u m=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ eight units at 100 uA each
xofftap nbl_tap tap_b gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds an idle line only

* nbh_clk
xphclk nbh_clk hv_clock vcc vcc sg13_hv_pmos w=16u l=0.5u m=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 800 uA settles 175 followers within 10 ns of power-up
xnhclk nbh_clk nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ eight hv units at 100 uA each
xchclk nbh_clk gnd cap_cmim w=26u l=26u $ 1 pF against follower coupling

* nbh_idle
xphidle nbh_idle hv_mirror vcc vcc sg13_hv_pmos w=16u l=0.5u m=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 400 uA
xnhidle nbh_idle nbh_idle gnd gnd sg13_hv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ four hv units for 72 pull-downs
xchidle nbh_idle gnd cap_cmim w=26u l=26u $ 1 pF takes the idle switching kick

* nbh_tap
xphtap hv_tap_feed hv_mirror vcc vcc sg13_hv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 200 uA
xswhtap nbh_tap tap_shifted_b hv_tap_feed vcc sg13_hv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ wide, it sees only 1.4 V of vsg
xnhtap nbh_tap nbh_tap gnd gnd sg13_hv_nmos w=4u l=0.5u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ two hv units, 16 followers
xoffhtap nbh_tap tap_b gnd gnd sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds an idle line only
xchtap nbh_tap gnd cap_cmim w=13u l=13u $ 0.25 pF against follower coupling

* line wiring across the slice
xcwclk nbl_clk gnd cparasitic c=100f
xcwhclk nbh_clk gnd cparasitic c=100f
xcwdp nbl_dp gnd cparasitic c=100f
xcwtap nbl_tap gnd cparasitic c=100f
xcwhtap nbh_tap gnd cparasitic c=100f
xcwdrv nbl_drv gnd cparasitic c=100f
xcwidle nbh_idle gnd cparasitic c=100f
.ends
