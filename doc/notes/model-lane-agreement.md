# Model against the first lane

The lane runs so far used the first-guess taps 2/40/8 and term code 13 at every corner. The model was run at those taps on the pulses of `benches/pulse.py` to compare it with them. Both figures are the noise-free eye of the 127-bit PRBS7 pattern at the far-end pad of the long channel, the lane's from the schematic lane runs recorded in the README and the model's from schematic block runs.

| corner | term code in the pulse runs | model, 2/40/8 | lane, 2/40/8 | difference |
|---|---|---|---|---|
| tt | 13 | 103.1 mV | 100.5 mV | 2.6 % |
| ss_hot | 22 | 80.0 mV | 35.3 mV | 127 % |

At tt the model falls well inside the 20 % of the specification's agreement row. At ss_hot it does not, but the two runs differ in more than the model. The pulse bench picks the term code nearest 50 ohm at its corner (22 at ss_hot), while the lane held code 13, so its terminations and swing were not those of the pulse runs. The lane also carries the whole tree, whose timing at ss_hot is tighter than in the block runs. A pulse run at ss_hot with code 13 has not been made, so the share of each is not known. The agreement row itself is judged by the lane at the model's own codes, which has not been run yet.

## The run of zeros before the window (ss_hot, 22.4 %)

The clean-clone signoff run at commit a5f24cb failed model_agreement at ss_hot only: 22.42 % against 20, with 2.16 to 7.6 % at the other corners. A lane run by hand at ss_hot on the same tree (`benches/lane.py --corner ss_hot --no-modes`, schematic) repeated it exactly: 0 errors in 127 bits, transistor eye 119.9 mV and 0.849 UI, model 146.8 mV, codes 22 / 32 / 4-31-15.

The lane's window began at the first PRBS bit that the word source sends (offset 0), and the pipeline sends zeros ahead of that word, so the window opened on about 72 UI of zeros after idle exit. The channel's coupling capacitors and its 10 ns tail carry that run into the first bits of the window. The model's eye is that of the periodic pattern. The model's far end was synthesised outside the project for the lane's own bits by superposing the ss_hot unit pulses (`benches/pulse.py --corner ss_hot`, term code 22) at the lane's codes, with a run of zeros ahead of them:

| bits ahead of the window (model) | eye height | width |
|---|---|---|
| none (the periodic eye, as the model prints) | 146.8 mV | 0.86 UI |
| 40 zeros | 132.2 mV | 0.85 UI |
| 72 zeros, as in the lane | 128.8 mV | 0.84 UI |
| 200 zeros | 127.3 mV | 0.83 UI |
| 72 zeros, then 40, 80 or 120 PRBS bits | 146.8 mV | 0.85 to 0.86 UI |

Most of the 22 % was therefore the bench's start, not the model. One word of PRBS ahead of the window already gives the periodic eye, so the lane now compares the 127 bits that begin one word into the PRBS (HISTORY_BITS in benches/lane.py), and the idle exit comes one word sooner so that the window ends where it did. The rest of the gap at ss_hot (128.8 against 119.9 mV) was not explained by this and stays for the corner runs to show.
