.subckt ring5 ck ckb ph0 ph1 ph2 ph3 ph4 wclk vdd gnd

* a one is injected while q0 to q3 are all low
xninject0 inject q0 gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, a whole ck period to settle
xninject1 inject q1 gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, a whole ck period to settle
xninject2 inject q2 gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, a whole ck period to settle
xninject3 inject q3 gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, a whole ck period to settle
xpinject0 inject_stack1 q0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ doubled for the four-high stack
xpinject1 inject_stack2 q1 inject_stack1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ doubled for the four-high stack
xpinject2 inject_stack3 q2 inject_stack2 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ doubled for the four-high stack
xpinject3 inject q3 inject_stack3 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ doubled for the four-high stack

* stage 0
xnmaster0 inject ckb master0 gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, the input has a whole period
xpmaster0 inject ck master0 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, the input has a whole period
xnmaster_inv0 master_b0 master0 gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the slave node through its gate
xpmaster_inv0 master_b0 master0 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives the slave node through its gate
xnmaster_fb0 master_hold0 master_b0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpmaster_fb0 master_hold0 master_b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak keeper
xnmaster_hold0 master_hold0 ck master0 gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpmaster_hold0 master_hold0 ckb master0 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xnslave0 master_b0 ck slave0 gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide, it sets the ck to ph delay
xpslave0 master_b0 ckb slave0 vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ wide, it sets the ck to ph delay
xnslave_inv0 q0 slave0 gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light, q only feeds logic
xpslave_inv0 q0 slave0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ light, q only feeds logic
xnslave_fb0 slave_hold0 q0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpslave_fb0 slave_hold0 q0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak keeper
xnslave_hold0 slave_hold0 ckb slave0 gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpslave_hold0 slave_hold0 ck slave0 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xnout0 ph0 slave0 gnd gnd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives four inverters and 20 fF
xpout0 ph0 slave0 vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives four inverters and 20 fF

* stage 1
xnmaster1 q0 ckb master1 gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, the input has a whole period
xpmaster1 q0 ck master1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, the input has a whole period
xnmaster_inv1 master_b1 master1 gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the slave node through its gate
xpmaster_inv1 master_b1 master1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives the slave node through its gate
xnmaster_fb1 master_hold1 master_b1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpmaster_fb1 master_hold1 master_b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak keeper
xnmaster_hold1 master_hold1 ck master1 gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpmaster_hold1 master_hold1 ckb master1 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xnslave1 master_b1 ck slave1 gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide, it sets the ck to ph delay
xpslave1 master_b1 ckb slave1 vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ wide, it sets the ck to ph delay
xnslave_inv1 q1 slave1 gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light, q only feeds logic
xpslave_inv1 q1 slave1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ light, q only feeds logic
xnslave_fb1 slave_hold1 q1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpslave_fb1 slave_hold1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak keeper
xnslave_hold1 slave_hold1 ckb slave1 gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpslave_hold1 slave_hold1 ck slave1 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xnout1 ph1 slave1 gnd gnd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives four inverters and 20 fF
xpout1 ph1 slave1 vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives four inverters and 20 fF

* stage 2
xnmaster2 q1 ckb master2 gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, the input has a whole period
xpmaster2 q1 ck master2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, the input has a whole period
xnmaster_inv2 master_b2 master2 gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the slave node through its gate
xpmaster_inv2 master_b2 master2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives the slave node through its gate
xnmaster_fb2 master_hold2 master_b2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpmaster_fb2 master_hold2 master_b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak keeper
xnmaster_hold2 master_hold2 ck master2 gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpmaster_hold2 master_hold2 ckb master2 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xnslave2 master_b2 ck slave2 gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide, it sets the ck to ph delay
xpslave2 master_b2 ckb slave2 vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ wide, it sets the ck to ph delay
xnslave_inv2 q2 slave2 gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light, q only feeds logic
xpslave_inv2 q2 slave2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ light, q only feeds logic
xnslave_fb2 slave_hold2 q2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpslave_fb2 slave_hold2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak keeper
xnslave_hold2 slave_hold2 ckb slave2 gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpslave_hold2 slave_hold2 ck slave2 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xnout2 ph2 slave2 gnd gnd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives four inverters and 20 fF
xpout2 ph2 slave2 vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives four inverters and 20 fF

* stage 3
xnmaster3 q2 ckb master3 gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, the input has a whole period
xpmaster3 q2 ck master3 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, the input has a whole period
xnmaster_inv3 master_b3 master3 gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the slave node through its gate
xpmaster_inv3 master_b3 master3 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives the slave node through its gate
xnmaster_fb3 master_hold3 master_b3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpmaster_fb3 master_hold3 master_b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak keeper
xnmaster_hold3 master_hold3 ck master3 gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpmaster_hold3 master_hold3 ckb master3 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xnslave3 master_b3 ck slave3 gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide, it sets the ck to ph delay
xpslave3 master_b3 ckb slave3 vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ wide, it sets the ck to ph delay
xnslave_inv3 q3 slave3 gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light, q only feeds logic
xpslave_inv3 q3 slave3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ light, q only feeds logic
xnslave_fb3 slave_hold3 q3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpslave_fb3 slave_hold3 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak keeper
xnslave_hold3 slave_hold3 ckb slave3 gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpslave_hold3 slave_hold3 ck slave3 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xnout3 ph3 slave3 gnd gnd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives four inverters and 20 fF
xpout3 ph3 slave3 vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives four inverters and 20 fF

* stage 4
xnmaster4 q3 ckb master4 gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, the input has a whole period
xpmaster4 q3 ck master4 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, the input has a whole period
xnmaster_inv4 master_b4 master4 gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the slave node through its gate
xpmaster_inv4 master_b4 master4 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives the slave node through its gate
xnmaster_fb4 master_hold4 master_b4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpmaster_fb4 master_hold4 master_b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak keeper
xnmaster_hold4 master_hold4 ck master4 gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpmaster_hold4 master_hold4 ckb master4 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xnslave4 master_b4 ck slave4 gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide, it sets the ck to ph delay
xpslave4 master_b4 ckb slave4 vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ wide, it sets the ck to ph delay
xnslave_inv4 q4 slave4 gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light, q only feeds logic
xpslave_inv4 q4 slave4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ light, q only feeds logic
xnslave_fb4 slave_hold4 q4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpslave_fb4 slave_hold4 q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak keeper
xnslave_hold4 slave_hold4 ckb slave4 gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xpslave_hold4 slave_hold4 ck slave4 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper
xnout4 ph4 slave4 gnd gnd sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives four inverters and 20 fF
xpout4 ph4 slave4 vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives four inverters and 20 fF

* wclk
xnwclk0 wclk_b q0 gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum
xnwclk1 wclk_b q1 gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum
xpwclk0 wclk_stack q0 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ stacked, so wider
xpwclk1 wclk_b q1 wclk_stack vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ stacked, so wider
xnwclk_out wclk wclk_b gnd gnd sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives 30 fF of logic clock
xpwclk_out wclk wclk_b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives 30 fF of logic clock

* wiring
xcwph0 ph0 gnd cparasitic c=5f
xcwph1 ph1 gnd cparasitic c=5f
xcwph2 ph2 gnd cparasitic c=5f
xcwph3 ph3 gnd cparasitic c=5f
xcwph4 ph4 gnd cparasitic c=5f
xcwwclk wclk gnd cparasitic c=5f
.ends
