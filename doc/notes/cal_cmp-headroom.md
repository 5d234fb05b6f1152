# cal_cmp: input stage headroom

The bridge node and the divider tap sit at 10/11 of vcc, 0.21 V below vcc at tt and ss_cold. The first comparator was a five-transistor stage, an HV nMOS pair with an HV pMOS mirror. The pair's drain-source room is the gap to vcc plus the pair's Vgs less the mirror's Vsg, so it shrinks as the mirror devices are made longer for matching.

With 8 x 4 um mirror devices at 25 uA the HV pMOS needed about 1.6 V of Vsg. In a 32-code operating point at tt the mirror node sat at 0.86 V over a tail node at 0.79 V, so the pair was in triode and the output did not move over the whole code range. With 16 x 1 um mirror devices the stage worked, but the mirror's threshold mismatch (1.1 mV a device) referred to the input through its higher gm came to an estimated 2.9 mV sigma, about 1.4 % of the replica.

The input pair now has 20 kohm rppd loads (0.5 V at 25 uA), which leave the pair 0.7 V or more of drain-source voltage and contribute almost no offset. Their gain of about 6 divides the offset of the mirror stage behind them. These runs were schematic operating points at tt, ss_cold and ff_cold. The offsets over mismatch are in cal_cmp-bridge.md.
