.subckt predrv a_p a_n y_p y_n vcc gnd nbl nbh nx=10 units=33 fingers=10 wload=8u lload=2.01u

* data pair and loads
* nx=10 at 33 units keeps the collector drop small, so the on device stays near 0.3 V internal vbc
xq1 y_n a_p tail gnd npn13G2 Nx={nx}
xq2 y_p a_n tail gnd npn13G2 Nx={nx}
* 74 ohm gives 245 mV at 3.3 mA, which keeps the pair inside 0.3 V of internal vbc
xrl1 vcc y_p gnd rppd w={wload} l={lload}
xrl2 vcc y_n gnd rppd w={wload} l={lload}

* miller neutralization
* a replica of each pair device, base and emitter on its input and collector on the output of its
* own side, cancels the miller charge that the pair's base-collector junction puts on the mux.
* a cascode needs a base above vcc with the inputs at vcc, and a follower costs a vbe of tail headroom
xqn1 y_p a_p a_p gnd npn13G2 Nx={nx}
xqn2 y_n a_n a_n gnd npn13G2 Nx={nx}

* tail, units of 100 uA from nbl, 33 on main and 12 on the taps
* the hv device keeps the lv tail under 1.32 V while the pair floats up with nbl at gnd
xmc tail cas mid gnd sg13_hv_nmos w={fingers*10e-6} l=0.45u ng={fingers} ad={fingers*3.4e-12}
+ as={fingers*3.4e-12} pd={fingers*22e-6} ps={fingers*22e-6}
xmt mid nbl gnd gnd sg13_lv_nmos w=8u l=0.5u m={units} ad=2.7p as=2.7p pd=16.7u ps=16.7u

* cascode gate one vbe under vcc, from a follower at about 60 uA on nbh
* vcc less vbe rises at 105 C, where the hv cascode needs most vgs to keep its lv tail saturated
xqc vcc vcc cas gnd npn13G2 Nx=1
xmcs cas nbh gnd gnd sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xcc cas gnd cap_cmim w=26u l=26u

xcw1 y_p gnd cparasitic c=5f
xcw2 y_n gnd cparasitic c=5f
.ends
