.subckt cml2cmos a_p a_n y yb vcc vdd gnd nbl nbh

* followers
xqfp vcc a_p follow_p gnd npn13G2 nx=1 $ 100 uA, far below peak ft current
xqfn vcc a_n follow_n gnd npn13G2 nx=1 $ 100 uA, far below peak ft current
* the 0.2 V drop keeps the pair's base-collector junction under 0.3 V forward
xrfp follow_p base_p gnd rppd w=0.5u l=3.7u $ 2 kohm at 100 uA
xrfn follow_n base_n gnd rppd w=0.5u l=3.7u $ 2 kohm at 100 uA
xnfp base_p nbh gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ one nbh unit
xnfn base_n nbh gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ one nbh unit

* pair
xqpp collector_n base_p tail gnd npn13G2 nx=1 $ 670 uA peak, within one emitter
xqpn collector_p base_n tail gnd npn13G2 nx=1 $ 670 uA peak, within one emitter
xntail tail nbl gnd gnd sg13_lv_nmos w=8u l=0.5u m=6 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ six nbl units, 670 uA at tt

* loads hang one vbe below vcc, so the collectors track the follower outputs
xqref vcc vcc load_top gnd npn13G2 nx=2 $ two emitters, 335 uA each
xrlp load_top collector_p gnd rppd w=1u l=2.2u $ 0.42 V swing at 670 uA at tt
xrln load_top collector_n gnd rppd w=1u l=2.2u $ 0.42 V swing at 670 uA at tt

* ac coupling
xccp collector_p couple_p cap_cmim w=9u l=9u $ 120 fF, eight times the inverter gate
xccn collector_n couple_n cap_cmim w=9u l=9u $ 120 fF, eight times the inverter gate

* trip point replica
xnrep trip trip gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ first stage ratio at a quarter size
xprep trip trip vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ first stage ratio at a quarter size
xctrip trip gnd cap_cmim w=10u l=10u $ 150 fF keeps the kick of both paths off trip
xrbp trip couple_p gnd rppd w=0.5u l=17u $ 9 kohm, 1.2 ns restore after a held clock
xrbn trip couple_n gnd rppd w=0.5u l=17u $ 9 kohm, 1.2 ns restore after a held clock

* gain stages
xn1p stage1_p couple_p gnd gnd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ wide enough to swing stage 2 near the rails at ss_cold
xp1p stage1_p couple_p vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ wide enough to swing stage 2 near the rails at ss_cold
xn1n stage1_n couple_n gnd gnd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ wide enough to swing stage 2 near the rails at ss_cold
xp1n stage1_n couple_n vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ wide enough to swing stage 2 near the rails at ss_cold
* stages 2 to 4 favour the edge that ends a high output, so rise and fall delays match
xn2p stage2_p stage1_p gnd gnd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ strong fall
xp2p stage2_p stage1_p vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ weak rise
xn2n stage2_n stage1_n gnd gnd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ strong fall
xp2n stage2_n stage1_n vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ weak rise
xn3p stage3_p stage2_p gnd gnd sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ weak fall
xp3p stage3_p stage2_p vdd vdd sg13_lv_pmos w=7u l=0.13u ad=2.38p as=2.38p pd=14.68u ps=14.68u $ strong rise
xn3n stage3_n stage2_n gnd gnd sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ weak fall
xp3n stage3_n stage2_n vdd vdd sg13_lv_pmos w=7u l=0.13u ad=2.38p as=2.38p pd=14.68u ps=14.68u $ strong rise

* output drivers
xn4p y stage3_p gnd gnd sg13_lv_nmos w=7u l=0.13u ad=2.38p as=2.38p pd=14.68u ps=14.68u $ 50 fF of ring5 clock gates
xp4p y stage3_p vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 50 fF of ring5 clock gates
xn4n yb stage3_n gnd gnd sg13_lv_nmos w=7u l=0.13u ad=2.38p as=2.38p pd=14.68u ps=14.68u $ 50 fF of ring5 clock gates
xp4n yb stage3_n vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 50 fF of ring5 clock gates

* wiring
xcwap a_p gnd cparasitic c=5f
xcwan a_n gnd cparasitic c=5f
xcwy y gnd cparasitic c=10f
xcwyb yb gnd cparasitic c=10f
.ends
