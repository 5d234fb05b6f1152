# bias: idle pull-down line and the driver mirror gate

The driver's 72 idle pull-down units hung on `nbh_clk` together with every follower and div2 buffer of the clock chain. Idle entry switches their sources, and the charge moved `nbh_clk` by -45 mV at entry and +40 mV at exit (an earlier idle run, schematic, not repeated here). `nbl_drv` shared the `lv_mirror` gate with the switched feeds, and `dp_en` kicked it by about 30 mV through that gate.

The bias cell now has an output `nbh_idle` with four diode units and a 400 uA feed, placed after `nbl_drv` in the port list:

`bias ibias dp_en mode_long nbl_clk nbh_clk nbl_dp nbl_tap nbh_tap nbl_drv nbh_idle vcc vdd gnd`

The driver takes the pull-downs from a matching port appended after `nbh_tap`, and `top/tx_slice.spice` wires both. `nbh_idle` shares its HV mirror gate only with the tap feed, so an idle kick never reaches `nbh_clk`. `nbl_drv`, `nbl_clk` and `nbh_clk` each have a mirror gate of their own.

In the bias bench the enable moves `nbl_drv` by 0.03 mV and `nbl_clk` by 0.05 mV at ss_cold (schematic). The idle run with the new driver port was not made here, so the shift of `nbh_clk` at idle entry with the real driver is still to be measured.
