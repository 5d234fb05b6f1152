# Model against the first lane

The lane runs so far used the first-guess taps 2/40/8 and term code 13 at every corner. The model was run at those taps on the pulses of `benches/pulse.py` to compare it with them. Both figures are the noise-free eye of the 127-bit PRBS7 pattern at the far-end pad of the long channel, the lane's from the schematic lane runs recorded in the README and the model's from schematic block runs.

| corner | term code in the pulse runs | model, 2/40/8 | lane, 2/40/8 | difference |
|---|---|---|---|---|
| tt | 13 | 103.1 mV | 100.5 mV | 2.6 % |
| ss_hot | 22 | 80.0 mV | 35.3 mV | 127 % |

At tt the model falls well inside the 20 % of the specification's agreement row. At ss_hot it does not, but the two runs differ in more than the model. The pulse bench picks the term code nearest 50 ohm at its corner (22 at ss_hot), while the lane held code 13, so its terminations and swing were not those of the pulse runs. The lane also carries the whole tree, whose timing at ss_hot is tighter than in the block runs. A pulse run at ss_hot with code 13 has not been made, so the share of each is not known. The agreement row itself is judged by the lane at the model's own codes, which has not been run yet.
