.subckt div2 ck_p ck_n i_p i_n master_p master_n vcc gnd nbl nbh

* master_p and master_n leave the cell unbuffered, so their load must stay
* at a few follower bases and about 40 fF of wire

* clock followers, shared by both latches
xqf1 vcc ck_p ckf_p gnd npn13G2 Nx=1
xqf2 vcc ck_n ckf_n gnd npn13G2 Nx=1
xmf1 ckf_p nbh gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmf2 ckf_n nbh gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* master, transparent while ck_p is low
* two emitters on the upper pairs keep the internal base-collector under 0.3 V forward
xqmd1 master_n slave_n master_track gnd npn13G2 Nx=2
xqmd2 master_p slave_p master_track gnd npn13G2 Nx=2
xqmh1 master_n master_p master_hold gnd npn13G2 Nx=2
xqmh2 master_p master_n master_hold gnd npn13G2 Nx=2
xqmc1 master_track ckf_n master_tail gnd npn13G2 Nx=1
xqmc2 master_hold ckf_p master_tail gnd npn13G2 Nx=1
xmmt master_tail nbl gnd gnd sg13_lv_nmos w=8u l=0.5u m=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u ; 475 uA at tt toggles at 5 GHz
* master_p load 3 % long so the loop leaves its balanced state at power-up
xrml1 vcc master_p gnd rppd w=1u l=1.7u
xrml2 vcc master_n gnd rppd w=1u l=1.65u ; 496 ohm, about 220 mV at tt

* slave, transparent while ck_p is high
xqsd1 slave_n master_p slave_track gnd npn13G2 Nx=2
xqsd2 slave_p master_n slave_track gnd npn13G2 Nx=2
xqsh1 slave_n slave_p slave_hold gnd npn13G2 Nx=2
xqsh2 slave_p slave_n slave_hold gnd npn13G2 Nx=2
xqsc1 slave_track ckf_p slave_tail gnd npn13G2 Nx=1
xqsc2 slave_hold ckf_n slave_tail gnd npn13G2 Nx=1
xmst slave_tail nbl gnd gnd sg13_lv_nmos w=8u l=0.5u m=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u
xrsl1 vcc slave_p gnd rppd w=1u l=1.65u
xrsl2 vcc slave_n gnd rppd w=1u l=1.65u

* output buffer
* the pair takes the slave collectors directly, so its emitters sit near 1.5 V and
* its tail is an hv unit on nbh, which stands that voltage and stays on with the clock chain
xqi1 i_n slave_p i_emit gnd npn13G2 Nx=3 ; three emitters for the collector drop at 770 uA
xqi2 i_p slave_n i_emit gnd npn13G2 Nx=3
xmit i_emit nbh gnd gnd sg13_hv_nmos w=4u l=0.5u m=7 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 770 uA at tt
xril1 vcc i_p gnd rppd w=2u l=2.0u ; 294 ohm, 220 mV at tt
xril2 vcc i_n gnd rppd w=2u l=2.0u
.ends div2
