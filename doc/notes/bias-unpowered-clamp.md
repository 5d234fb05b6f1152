# bias: LV mirror over 1.32 V without ibias

With ibias absent, the off-state run of the bias cell showed 1.45 V across the
LV nMOS (`xnhv`) under the HV cascode of the vcc feed at tt. Nothing drew
current from `hv_cascode`, so the diode-connected HV device let it float up
to one threshold below the pMOS diode. A weak diode-connected LV nMOS
(0.15/8 um) now holds the node down. It takes under 1 uA in normal use, and
the unpowered case reads 1.2 V, the vdd across the enable logic.
