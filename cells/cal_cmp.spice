.subckt cal_cmp rref cal_out vcc vdd gnd nbh_clk

* reference divider
* rref is the replica leg's foot, wired to the pad, so the replica over the 4.99 kohm
* reference and this 1:10 divider form a bridge that balances at 10 x 49.9 ohm
xra1 vcc ref gnd rppd w=2u l=77u $ two 10 kohm units in parallel
xra2 vcc ref gnd rppd w=2u l=77u
xrb1 ref rb1 gnd rppd w=2u l=77u $ five in series
xrb2 rb1 rb2 gnd rppd w=2u l=77u
xrb3 rb2 rb3 gnd rppd w=2u l=77u
xrb4 rb3 rb4 gnd rppd w=2u l=77u
xrb5 rb4 gnd gnd rppd w=2u l=77u

* preamplifier
* resistor loads leave the pair room under an input 0.2 V below vcc, and match far better than hv pmos
xm1 a_n rref tail_a gnd sg13_hv_nmos w=80u l=2u ng=4 ad=13.6p as=20.4p pd=87.4u ps=124.1u
xm2 a_p ref tail_a gnd sg13_hv_nmos w=80u l=2u ng=4 ad=13.6p as=20.4p pd=87.4u ps=124.1u
xr1 vcc a_n gnd rppd w=1u l=77u $ 20 kohm, 0.5 V at 25 uA
xr2 vcc a_p gnd rppd w=1u l=77u
xmta tail_a nbh_clk gnd gnd sg13_hv_nmos w=1u l=0.5u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 50 uA

* second stage
xm3 b_n a_n tail_b gnd sg13_hv_nmos w=32u l=2u ng=2 ad=5.44p as=10.9p pd=34.7u ps=65.4u
xm4 b_p a_p tail_b gnd sg13_hv_nmos w=32u l=2u ng=2 ad=5.44p as=10.9p pd=34.7u ps=65.4u
xm5 b_n b_n vcc vcc sg13_hv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u
xm6 b_p b_n vcc vcc sg13_hv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u
xmtb tail_b nbh_clk gnd gnd sg13_hv_nmos w=1u l=0.5u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 50 uA

* gain stage and shift to vdd
* the sink carries half the tail, so c flips where b_p sits at the mirror voltage
xm7 c b_p vcc vcc sg13_hv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u
xm8 c nbh_clk gnd gnd sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm9 z c gnd gnd sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ takes c up to vcc on its gate
xm10 z gnd vdd vdd sg13_lv_pmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.28u ps=1.28u $ weak pull-up

* output buffer
xm11 zb z gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm12 zb z vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm13 cal_out zb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm14 cal_out zb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends
