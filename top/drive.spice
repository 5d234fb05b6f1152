* drive end of the slice, included in tx_slice and, on the same net names, in the benches of the drive end

* bias lines
xbias ibias dp_en mode_long nbl_clk nbh_clk nbl_dp nbl_tap nbh_tap nbl_drv nbh_idle vcc vdd gnd bias

* clock buffer, retiming and final muxes
xfinal clk5_p clk5_n ck5o_p ck5o_n e_p e_n o_p o_n pre_p pre_n main_p main_n post_p post_n
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vcc vdd gnd nbl_clk nbh_clk nbl_dp nbl_tap tx_final

* predrivers, tap segments on the switched tap line
* the tap predrivers drive only the driver's nx=1 tap followers, so they run at 1.2 mA into
* 205 ohm for the main predriver's 245 mV swing
xprdpre pre_p pre_n dpre_p dpre_n vcc gnd nbl_tap nbh_clk predrv nx=4 units=12 fingers=4 wload=3u lload=2.1u
xprdmain main_p main_n dmain_p dmain_n vcc gnd nbl_dp nbh_clk predrv
xprdpost post_p post_n dpost_p dpost_n vcc gnd nbl_tap nbh_clk predrv nx=4 units=12 fingers=4 wload=3u lload=2.1u

* driver, terminations and pads
xdrv dpre_p dpre_n dmain_p dmain_n dpost_p dpost_n dtxp dtxn idle mode_long pre0 pre1 pre2
+ main0 main1 main2 main3 main4 main5 post0 post1 post2 post3 vcc vdd gnd nbl_drv nbh_clk
+ nbh_tap nbh_idle driver
* zero-volt sources between the driver and the pads: the benches read the leg currents from them
vsensep txp dtxp 0
vsensen txn dtxn 0
* the p side's replica leg runs to the reference resistor for calibration
xtermp txp rref t0 t1 t2 t3 t4 vcc vdd gnd term
xtermn txn repn t0 t1 t2 t3 t4 vcc vdd gnd term
xpadp txp vcc gnd pad
xpadn txn vcc gnd pad

* wire-load estimates between these blocks
xcw_ck5op ck5o_p gnd cparasitic c=20f
xcw_ck5on ck5o_n gnd cparasitic c=20f
xcw_prep pre_p gnd cparasitic c=10f
xcw_pren pre_n gnd cparasitic c=10f
xcw_mainp main_p gnd cparasitic c=10f
xcw_mainn main_n gnd cparasitic c=10f
xcw_postp post_p gnd cparasitic c=10f
xcw_postn post_n gnd cparasitic c=10f
xcw_dprep dpre_p gnd cparasitic c=10f
xcw_dpren dpre_n gnd cparasitic c=10f
xcw_dmainp dmain_p gnd cparasitic c=10f
xcw_dmainn dmain_n gnd cparasitic c=10f
xcw_dpostp dpost_p gnd cparasitic c=10f
xcw_dpostn dpost_n gnd cparasitic c=10f
xcw_txp txp gnd cparasitic c=20f
xcw_txn txn gnd cparasitic c=20f
