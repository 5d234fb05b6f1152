# Idle bench operating point

With the kit's mismatch sections the operating point of the idle deck failed for two of the first four seeds. The self-heating node of an HBT in the tx_final clock buffer received a NaN, and gmin and source stepping then ran for up to 3 CPU minutes before giving up. The nominal deck also passes through a NaN on its way, but recovers.

A 1 Gohm shunt from every node (rshunt) made all six seeds tried converge in 5 to 7 s, and the shunts move the pad voltages by well under 1 uV. The same shunts made ff_cold fail, which converges without them. The bench therefore runs with the shunts first and repeats the run without them when the operating point fails, which costs about 30 s at ff_cold. A robust fix belongs in tx_final, whose operating point was already found fragile with the data path off.
