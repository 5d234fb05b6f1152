.subckt cml_latch_slow d_p d_n ck_p ck_n q_p q_n vcc gnd nbl nbh

* clock followers
xqf1 vcc ck_p ckf_p gnd npn13G2 Nx=1
xqf2 vcc ck_n ckf_n gnd npn13G2 Nx=1
xmf1 ckf_p nbh gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmf2 ckf_n nbh gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* data and hold pairs
xqd1 q_n d_p track gnd npn13G2 Nx=2
xqd2 q_p d_n track gnd npn13G2 Nx=2
xqh1 q_n q_p hold gnd npn13G2 Nx=2
xqh2 q_p q_n hold gnd npn13G2 Nx=2

* clock pair and tail
xqc1 track ckf_p tail gnd npn13G2 Nx=1
xqc2 hold ckf_n tail gnd npn13G2 Nx=1
xmt tail nbl gnd gnd sg13_lv_nmos w=8u l=0.5u m=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u ; 235 uA at tt for 1.25 GHz
* with nbl off the tail would float up to a leakage vbe under the followers, past 1.32 V when hot,
* so a small always-on hv sink keeps the lv tail drain under 1.32 V
xmk tail nbh gnd gnd sg13_hv_nmos w=1.5u l=1u ad=0.5p as=0.5p pd=3.7u ps=3.7u

* loads
xrl1 vcc q_p gnd rppd w=0.5u l=1.6u ; 962 ohm, 240 mV at tt
xrl2 vcc q_n gnd rppd w=0.5u l=1.6u
.ends cml_latch_slow
