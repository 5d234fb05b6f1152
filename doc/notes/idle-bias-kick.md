# Common-mode shift from the bias line kick

At DC the driver leg current is the same with dp_en high or low (8.918 mA a side at tt, idle on), so the settled common-mode shift is near zero. In the idle run the mean leg current was 8.99 mA while active and 8.63 mA in idle, which gives 16 mV through the 50 ohm termination.

The shift comes from the bias cell. The switched nbl_dp and nbl_tap mirror legs share the lv_mirror gate with nbl_drv. When dp_en falls, the switched pMOS drains rise to vdd and their gate-drain capacitance lifts lv_mirror by 30 mV, and when dp_en rises it falls by 35 mV. The gate recovers over more than 10 ns, and nbl_drv and the driver tail DACs follow it. The active mean after idle exit was 9.24 mA against 8.99 mA before entry for the same reason.

The row limit is 40 mV, so the figure passes, but it measures this recovery and not the driver. A separate mirror gate for nbl_drv in the bias cell would remove it.
