.subckt predrv a_p a_n y_p y_n vcc gnd nbl nbh

* data pair and loads
* nx=10 keeps the collector drop small, so the on device stays near 0.3 V internal vbc
xq1 y_n a_p tail gnd npn13G2 Nx=10
xq2 y_p a_n tail gnd npn13G2 Nx=10
* 74 ohm gives 245 mV at 3.3 mA, which keeps the pair inside 0.3 V of internal vbc
xrl1 vcc y_p gnd rppd w=8u l=2.01u
xrl2 vcc y_n gnd rppd w=8u l=2.01u

* tail, 33 units of 100 uA from nbl
* the hv device keeps the lv tail under 1.32 V while the pair floats up with nbl at gnd
xmc tail cas mid gnd sg13_hv_nmos w=100u l=0.45u ng=10 ad=34p as=34p pd=220u ps=220u
xmt mid nbl gnd gnd sg13_lv_nmos w=8u l=0.5u m=33 ad=2.7p as=2.7p pd=16.7u ps=16.7u

* cascode gate one vbe under vcc, from a follower at about 60 uA on nbh
* vcc less vbe rises at 105 C, where the hv cascode needs most vgs to keep its lv tail saturated
xqc vcc vcc cas gnd npn13G2 Nx=1
xmcs cas nbh gnd gnd sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xcc cas gnd cap_cmim w=26u l=26u

xcw1 y_p gnd cparasitic c=5f
xcw2 y_n gnd cparasitic c=5f
.ends
