.subckt bias ibias dp_en mode_long nbl_clk nbh_clk nbl_dp nbl_tap nbh_tap nbl_drv nbh_idle vcc vdd gnd

* reference
xnref ibias ibias gnd gnd sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcref ibias gnd cap_cmim w=13u l=13u $ 0.25 pF, small for a fast start

* lv mirror gates
* nbl_clk and nbl_drv have mirror gates of their own, so a kick on the switched feeds
* never reaches them. The pmos diodes are wide for a low vsg at 1.14 V.
xnlclk lv_clock ibias gnd gnd sg13_lv_nmos w=8u l=0.5u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xplclk lv_clock lv_clock vdd vdd sg13_lv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xcplclk vdd lv_clock cap_cmim w=9u l=9u

xnldrv lv_drive ibias gnd gnd sg13_lv_nmos w=8u l=0.5u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xpldrv lv_drive lv_drive vdd vdd sg13_lv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xcpldrv vdd lv_drive cap_cmim w=9u l=9u

xnlv lv_mirror ibias gnd gnd sg13_lv_nmos w=8u l=0.5u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xplv lv_mirror lv_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xcplv vdd lv_mirror cap_cmim w=18u l=18u

* hv mirror gates
* the hv cascode keeps the lv mirror device under 1.32 V. A weak diode holds the
* cascode node down without ibias, and the stack of two diodes conducts only near 1 V,
* where the vcc ramp lifts the node before ibias arrives.
xnhclk hv_clock_cascode ibias gnd gnd sg13_lv_nmos w=8u l=0.5u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnclampclk hv_clock_cascode hv_clock_cascode gnd gnd sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xnstackclk1 hv_clock_cascode hv_clock_cascode clock_stack gnd sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnstackclk2 clock_stack clock_stack gnd gnd sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnhvcclk hv_clock hv_clock hv_clock_cascode gnd sg13_hv_nmos w=20u l=0.5u m=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ wide for a low vgs
xphclkref hv_clock hv_clock vcc vcc sg13_hv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xcphclk vcc hv_clock cap_cmim w=9u l=9u

xnhv hv_cascode ibias gnd gnd sg13_lv_nmos w=8u l=0.5u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnclamp hv_cascode hv_cascode gnd gnd sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xnstack1 hv_cascode hv_cascode mirror_stack gnd sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnstack2 mirror_stack mirror_stack gnd gnd sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnhvc hv_mirror hv_mirror hv_cascode gnd sg13_hv_nmos w=20u l=0.5u m=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ wide for a low vgs
xphv hv_mirror hv_mirror vcc vcc sg13_hv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xcphv vcc hv_mirror cap_cmim w=13u l=13u

* enables
xndpb dp_en_b dp_en gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdpb dp_en_b dp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xntb1 tap_b dp_en tap_stack gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xntb2 tap_stack mode_long gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xptb1 tap_b dp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xptb2 tap_b mode_long vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xntap tap tap_b gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xptap tap tap_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xndpon dp_on dp_en_b gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdpon dp_on dp_en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* level shifters
xnls3 dp_shifted_b dp_on gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnls4 dp_shifted dp_en_b gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpls3 dp_shifted_b dp_shifted vcc vcc sg13_hv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpls4 dp_shifted dp_shifted_b vcc vcc sg13_hv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnls1 tap_shifted_b tap gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnls2 tap_shifted tap_b gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpls1 tap_shifted_b tap_shifted vcc vcc sg13_hv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpls2 tap_shifted tap_shifted_b vcc vcc sg13_hv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* switch drivers
* hv inverters drive the switch gates, 32 um2 each on dp_gate and dp_dump_gate and 16 um2
* each on tap_gate and tap_dump_gate, which the weak shifter pull-ups would lift too slowly
xndpg dp_gate dp_shifted_b gnd gnd sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpdpg dp_gate dp_shifted_b vcc vcc sg13_hv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xndpd dp_dump_gate dp_shifted gnd gnd sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpdpd dp_dump_gate dp_shifted vcc vcc sg13_hv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xntpg tap_gate tap_shifted_b gnd gnd sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xptpg tap_gate tap_shifted_b vcc vcc sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xntpd tap_dump_gate tap_shifted gnd gnd sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xptpd tap_dump_gate tap_shifted vcc vcc sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* nbl_clk, eight units for 56 tail units and 66 dcc cells
xpclk nbl_clk lv_clock vdd vdd sg13_lv_pmos w=16u l=0.5u m=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xnclk nbl_clk nbl_clk gnd gnd sg13_lv_nmos w=8u l=0.5u m=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcclk nbl_clk gnd cap_cmim w=26u l=26u

* nbl_drv, eight units for the 85 dac units of the driver
xpdrv nbl_drv lv_drive vdd vdd sg13_lv_pmos w=16u l=0.5u m=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xndrv nbl_drv nbl_drv gnd gnd sg13_lv_nmos w=8u l=0.5u m=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcdrv nbl_drv gnd cap_cmim w=18u l=18u

* nbl_dp, sixteen units for 227 tail units
* the feed is steered into a dummy diode while the line is off, so its drain never
* jumps and kicks lv_mirror
xpdp dp_feed lv_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u m=16 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xswdp dp_feed dp_gate nbl_dp gnd sg13_hv_nmos w=16u l=0.5u m=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xdumpdp dp_feed dp_dump_gate dp_dummy gnd sg13_hv_nmos w=16u l=0.5u m=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xndummydp dp_dummy dp_dummy gnd gnd sg13_lv_nmos w=8u l=0.5u m=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xndp nbl_dp nbl_dp gnd gnd sg13_lv_nmos w=8u l=0.5u m=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xoffdp nbl_dp dp_en_b gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* nbl_tap, eight units for 92 tail units
xpltap tap_feed lv_mirror vdd vdd sg13_lv_pmos w=16u l=0.5u m=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xswtap tap_feed tap_gate nbl_tap gnd sg13_hv_nmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xdumptap tap_feed tap_dump_gate tap_dummy gnd sg13_hv_nmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xndummytap tap_dummy tap_dummy gnd gnd sg13_lv_nmos w=8u l=0.5u m=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnltap nbl_tap nbl_tap gnd gnd sg13_lv_nmos w=8u l=0.5u m=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xofftap nbl_tap tap_b gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* nbh_clk, eight units for 147 hv units, 32 tail sinks and 13 small sinks
xphclk nbh_clk hv_clock vcc vcc sg13_hv_pmos w=16u l=0.5u m=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xnhdiode nbh_clk nbh_clk gnd gnd sg13_hv_nmos w=4u l=0.5u m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xchclk nbh_clk gnd cap_cmim w=26u l=26u

* nbh_idle, four units for the 72 idle pull-down units of the driver
xphidle nbh_idle hv_mirror vcc vcc sg13_hv_pmos w=16u l=0.5u m=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xnhidle nbh_idle nbh_idle gnd gnd sg13_hv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xchidle nbh_idle gnd cap_cmim w=26u l=26u

* nbh_tap, two units for the 16 follower units of the pre and post taps
xphtap hv_tap_feed hv_mirror vcc vcc sg13_hv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xswhtap nbh_tap tap_shifted_b hv_tap_feed vcc sg13_hv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ wide for a small drop
xnhtap nbh_tap nbh_tap gnd gnd sg13_hv_nmos w=4u l=0.5u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xoffhtap nbh_tap tap_b gnd gnd sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xchtap nbh_tap gnd cap_cmim w=13u l=13u

* line wiring across the slice
xcwclk nbl_clk gnd cparasitic c=100f
xcwhclk nbh_clk gnd cparasitic c=100f
xcwdp nbl_dp gnd cparasitic c=100f
xcwtap nbl_tap gnd cparasitic c=100f
xcwhtap nbh_tap gnd cparasitic c=100f
xcwdrv nbl_drv gnd cparasitic c=100f
xcwidle nbh_idle gnd cparasitic c=100f
.ends
