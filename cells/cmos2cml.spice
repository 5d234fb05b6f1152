.subckt cmos2cml a ab y_p y_n vcc vdd gnd nbl nbh

* cmos input pair
xmi1 low_n a common gnd sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; a switch, 400 uA at under 0.1 V
xmi2 low_p ab common gnd sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmt common nbl gnd gnd sg13_lv_nmos w=8u l=0.5u m=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u ; 400 uA at tt

* two cascode levels
* one level would put 1.9 V across its HBT, so the drop from the loads down to
* the input pair is split between two and the off drain stays under 1.3 V
xql1 mid_n base_low low_n gnd npn13G2 Nx=1
xql2 mid_p base_low low_p gnd npn13G2 Nx=1
xqu1 y_n base_high mid_n gnd npn13G2 Nx=1
xqu2 y_p base_high mid_p gnd npn13G2 Nx=1

* bleeds
* 20 uA keeps the off cascodes conducting, so their emitters cannot be left low
* after a switch and the lower hbt never sees more than its share of the drop
xrk1 low_n gnd gnd rppd w=0.5u l=42u
xrk2 low_p gnd gnd rppd w=0.5u l=42u

* loads
xrl1 vcc y_p gnd rppd w=1u l=2.2u ; 232 mV at tt with the bleed
xrl2 vcc y_n gnd rppd w=1u l=2.2u

* cascode bias
* base_low is 1.6 vbe from a vbe multiplier, base_high about 0.3 V below vcc
xrb1 vcc base_high gnd rppd w=0.5u l=14u ; 30 % of the drop from vcc to base_low
xrb2 base_high base_low gnd rppd w=0.5u l=34u
xqm base_low multiplier gnd gnd npn13G2 Nx=1 ; about 20 uA
xrm1 base_low multiplier gnd rppd w=0.5u l=52u ; 0.6 of rm2 for 1.6 vbe
xrm2 multiplier gnd gnd rppd w=0.5u l=86u
xcb1 base_high gnd cap_cmim w=5u l=5u ; 37 fF holds the bases through a switch
xcb2 base_low gnd cap_cmim w=5u l=5u
.ends cmos2cml
