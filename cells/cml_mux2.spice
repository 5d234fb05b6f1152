.subckt cml_mux2 a_p a_n b_p b_n s_p s_n y_p y_n vcc gnd nbl nbh

* select followers
xqf1 vcc s_p sf_p gnd npn13G2 Nx=1
xqf2 vcc s_n sf_n gnd npn13G2 Nx=1
xmf1 sf_p nbh gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmf2 sf_n nbh gnd gnd sg13_hv_nmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* input pairs
* three emitters keep the collector drop at 720 uA small enough for 0.3 V internal vbc
xqa1 y_n a_p pair_a gnd npn13G2 Nx=3
xqa2 y_p a_n pair_a gnd npn13G2 Nx=3
xqb1 y_n b_p pair_b gnd npn13G2 Nx=3
xqb2 y_p b_n pair_b gnd npn13G2 Nx=3

* select pair and tail
xqs1 pair_a sf_p tail gnd npn13G2 Nx=1
xqs2 pair_b sf_n tail gnd npn13G2 Nx=1
xmt tail nbl gnd gnd sg13_lv_nmos w=8u l=0.5u m=6 ad=2.4p as=2.4p pd=16.6u ps=16.6u ; 705 uA at tt drives the retiming latches at 5 Gb/s
* with nbl off the tail would float up to a leakage vbe under the followers, past 1.32 V when hot,
* so a small always-on hv sink keeps the lv tail drain under 1.32 V (1.30 V at ff, 105 C, 2.625 V)
xmk tail nbh gnd gnd sg13_hv_nmos w=1.5u l=1u ad=0.5p as=0.5p pd=3.7u ps=3.7u ; about 19 uA from the nbh line

* loads
xrl1 vcc y_p gnd rppd w=1.5u l=1.6u ; 323 ohm, 225 mV at tt
xrl2 vcc y_n gnd rppd w=1.5u l=1.6u
.ends cml_mux2
