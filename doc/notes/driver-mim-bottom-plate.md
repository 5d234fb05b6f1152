# Driver level-shift capacitors

Each follower in the driver reaches its data-pair base through an rppd level shift bridged by a MIM capacitor (1 pF for main, 0.3 pF for pre, 0.5 pF for post). Both plates of these capacitors move with the data. The kit's cap_cmim models the plate capacitance alone, so the schematic carried no bottom-plate parasitic at all, and as drawn the bottom plate (the MINUS pin) sat on the pair base, the higher-impedance side.

The six capacitors are now the kit's cap_rfcmim, whose model carries the bottom plate's oxide and substrate network to its bulk pin (tied to gnd). The bottom plate is placed on the follower emitter, which drives the parasitic, and the top plate on the pair base. For the 26 um main capacitor the model's bottom-plate network is about 10 fF of oxide capacitance in series with 65 fF to the substrate behind 555 ohm, from the parameter equations in the kit's capacitors_mod.lib.

Every other MIM in the cells owned here has one plate on a supply or on gnd (pad capacitors, bias and cascode holds, the clock buffer's edge capacitors), so cap_cmim stays there.

After the change, benches/driver.py at ss_hot gives a swing of 762.6 mVppd, a 25.7 ps edge and a de-emphasis ladder of 0 to 7.26 dB in steps of at most 0.63 dB (schematic). The change to the predriver loads entered the same run (driver-predrv-swing.md), and the edge was not compared on its own.
