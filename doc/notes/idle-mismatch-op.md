# Idle bench operating point under mismatch

With the kit's mismatch sections the operating point of the idle deck failed for two of the first four seeds. The self-heating node of an HBT in the tx_final clock buffer received a NaN, and gmin and source stepping both ran for about 3 CPU minutes before giving up. The nominal deck also passes through a NaN on its way, but recovers.

The deck now sets rshunt to 1 Gohm, which gives every node a path to ground. All six seeds tried then converge in 5 to 7 s. The shunts draw a few nA a node, which moves the pad voltages by well under 1 uV.
