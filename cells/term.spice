.subckt term pad rep t0 t1 t2 t3 t4 vcc vdd gnd

* fixed leg, always on, 58.9 ohm at ff_cold with every leg off
* every leg is at least 4 um long, which holds rppd under 1.2 mA/um with 16 mA static in the side
xrf pad vcc gnd rppd w=17u l=4u
* replica, every replica leg 43 um long for ten times the resistance
xrrf rep vcc gnd rppd w=17u l=43u

* binary calibration legs, 0.8 um of rppd and 5 um of pmos per unit
* the pmos is about a tenth of its leg and sits at the vcc end, so its body and source stay at vcc
xr0 pad leg0 gnd rppd w=0.8u l=4u
xms0 leg0 off0 vcc vcc sg13_hv_pmos w=5u l=0.45u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xrr0 rep repleg0 gnd rppd w=0.8u l=43u
xmr0 repleg0 off0 vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xr1 pad leg1 gnd rppd w=1.6u l=4u
xms1 leg1 off1 vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
xrr1 rep repleg1 gnd rppd w=1.6u l=43u
xmr1 repleg1 off1 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr2 pad leg2 gnd rppd w=3.2u l=4u
xms2 leg2 off2 vcc vcc sg13_hv_pmos w=20u l=0.45u ng=2 ad=6.8p as=6.8p pd=41.4u ps=41.4u
xrr2 rep repleg2 gnd rppd w=3.2u l=43u
xmr2 repleg2 off2 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xr3 pad leg3 gnd rppd w=6.4u l=4u
xms3 leg3 off3 vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4 ad=13.6p as=13.6p pd=82.7u ps=82.7u
xrr3 rep repleg3 gnd rppd w=6.4u l=43u
xmr3 repleg3 off3 vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xr4 pad leg4 gnd rppd w=12.8u l=4u
xms4 leg4 off4 vcc vcc sg13_hv_pmos w=80u l=0.45u ng=8 ad=27.2p as=27.2p pd=165u ps=165u
xrr4 rep repleg4 gnd rppd w=12.8u l=43u
xmr4 repleg4 off4 vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u

* level shifters, off is at vcc while t is low
* the weak 2 um long pmos loads let the hv nmos flip them from a 1.14 V gate
xmi0n tb0 t0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi0p tb0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xml0a off0 t0 gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml0b on0 tb0 gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml0c off0 on0 vcc vcc sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xml0d on0 off0 vcc vcc sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi1n tb1 t1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi1p tb1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xml1a off1 t1 gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml1b on1 tb1 gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml1c off1 on1 vcc vcc sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xml1d on1 off1 vcc vcc sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi2n tb2 t2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi2p tb2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xml2a off2 t2 gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml2b on2 tb2 gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml2c off2 on2 vcc vcc sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xml2d on2 off2 vcc vcc sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi3n tb3 t3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi3p tb3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xml3a off3 t3 gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml3b on3 tb3 gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml3c off3 on3 vcc vcc sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xml3d on3 off3 vcc vcc sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi4n tb4 t4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi4p tb4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xml4a off4 t4 gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml4b on4 tb4 gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml4c off4 on4 vcc vcc sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xml4d on4 off4 vcc vcc sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u

xcw1 pad gnd cparasitic c=5f
xcw2 rep gnd cparasitic c=5f
.ends
