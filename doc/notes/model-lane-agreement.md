# Model against the first lane

The lane runs so far used the first-guess taps 2/40/8 and term code 13 at every corner. The model was run at those taps on the pulses of `benches/pulse.py` to compare it with them. Both figures are the noise-free eye of the 127-bit PRBS7 pattern at the far-end pad of the long channel, the lane's from the schematic lane runs recorded in the README and the model's from schematic block runs.

| corner | term code in the pulse runs | model, 2/40/8 | lane, 2/40/8 | difference |
|---|---|---|---|---|
| tt | 13 | 103.1 mV | 100.5 mV | 2.6 % |
| ss_hot | 22 | 80.0 mV | 35.3 mV | 127 % |

At tt the model falls well inside the 20 % of the specification's agreement row. At ss_hot it does not, but the two runs differ in more than the model. The pulse bench picks the term code nearest 50 ohm at its corner (22 at ss_hot), while the lane held code 13, so its terminations and swing were not those of the pulse runs. The lane also carries the whole tree, whose timing at ss_hot is tighter than in the block runs. A pulse run at ss_hot with code 13 has not been made, so the share of each is not known. The agreement row itself is judged by the lane at the model's own codes, which has not been run yet.

## ss_hot at 22.4 %

The clean-clone signoff run at commit a5f24cb failed model_agreement at ss_hot only: 22.42 % against 20, with 2.16 to 7.6 % at the other corners. A lane run by hand at ss_hot on the same tree (`benches/lane.py --corner ss_hot --no-modes`, schematic) repeated it exactly: 0 errors in 127 bits, transistor eye 119.9 mV and 0.849 UI, model 146.8 mV, codes 22 / 32 / 4-31-15.

### Attempt 1: a window with PRBS ahead of it, a shorter hold

The first reading was that the window opened on a run of zeros that the pipeline sends ahead of the first word. The model's far end, synthesised outside the project for the lane's bits by superposing the ss_hot unit pulses (`benches/pulse.py --corner ss_hot`, term code 22) at the lane's codes, gave 146.8 mV for the periodic pattern, 128.8 mV with 72 zeros ahead of the window and 146.8 mV again with 40 PRBS bits between the zeros and the window. The lane was changed to compare the 127 bits one word into the PRBS, with the idle exit a word sooner and the clock held 12 ns in place of 20 to save lane time (commit 77ea01b). The four corners run by hand on that tree (`make lane CORNER=...`, results/lane-hold12-*.txt):

| corner | bit errors | eye | model | apart |
|---|---|---|---|---|
| tt | 0 of 127 | 168.4 mV, 0.878 UI | 176.3 mV | 4.7 % |
| ss_hot | 0 of 127 | 111.6 mV, 0.828 UI | 146.8 mV | 31.6 % |
| ss_cold | 0 of 127 | 151.3 mV, 0.874 UI | 160.7 mV | 6.2 % |
| ff_cold | 0 of 127 | 211.0 mV | 216.4 mV | 2.6 % |

ss_hot got worse. Reading those runs showed the premise wrong: the far end carries PRBS bits from the first word on (stream position 0 arrives about 3.4 ns after the first real wclk edge), and the aligner's earliest zero-error window is found a PRBS period later. What the runs do show is that the slow corners are still settling while the window runs. In the 12 ns-hold ss_hot lane the near-end swing grew from 566 mVpp just after idle exit (22 ns) to 750 mVpp at 44 ns, the pad common mode fell from 2.157 V at 14 ns to 2.059 V at 46 ns, and the eye of the same lane read over successive 127-bit windows was 63 mV at 26 ns and 111.6 mV at 35 ns; at ss_cold 108.9, 140.0 and 151.3 mV at 27, 32 and 36 ns. At tt the same windows read 168.4 to 170.3 mV. The model's pulses come from operating points, which are settled electrically and thermally, so the lane must be read once the slice has settled. The shorter hold was taken back; doc/notes/lane-settling.md has the settling itself.

### Attempt 2: settled pads for the coupling capacitors

With the 20 ns hold back and an 80 ns settling run for the pads' levels (doc/notes/lane-settling.md), the ss_hot lane (`make lane CORNER=ss_hot`, commit ec1118a) gave 0 errors, 120.2 mV and 0.849 UI against the model's 146.8 mV: 22.1 % apart, so the coupling capacitors' charge was not the cause. tt gave 169.6 mV against 176.3 mV, 4.0 %.

Three checks on that ss_hot run, each outside the project:

- The channel with the kit's pads at the far end, one side in an AC run at tt, ss_hot and ss_cold, matches the model's far-end S21 (200 fF pad) within 0.23 dB from 1 to 10 GHz at every one of them.
- The lane's near-end differential against the model's unit pulses superposed for the same bits: equal rms (fitted gain 0.999, 15 mV rms apart of 228 mV), but the eye at the pads over 113 bits is 195.5 mV in the lane against 217.8 mV in the model. At the far end the fitted gain is 0.915 and the eyes are 120.2 and 146.8 mV.
- The pads' zero crossings over 37 to 50 ns: even and odd UIs 102.1 ps apart at ss_hot and 101.5 ps at tt, 10 ps peak to peak of crossing spread at ss_hot against 7 ps at tt.

The gap is therefore at the pads already, in what reaches them through the tree and tx_final at ss_hot, which the pulse bench replaces by ideal e and o sources. Closing it needs either tx_final's retiming to clean that up at ss_hot or pulses taken behind the real tree. model_agreement stays in signoff/pending at ss_hot with these two attempts (results/attempts/model_agreement-1.txt and -2.txt).

### A check on the tree's data phase (no attempt)

The e and o inputs of tx_final in the four lane runs at commit ec1118a (results/lane-*.txt), read from their saved waveforms outside the project over 40 to 52 ns: their differential crossings come 75 ps (tt), 99 ps (ss_hot), 84 ps (ss_cold) and 56 ps (ff_cold) after the rising crossing of the clock source's clk5_p side, with under 0.3 ps of spread, and they swing 260, 256, 232 and 267 mV a side with 20 to 80 % edges of about 32, 40, 40 and 24 ps (read at the lane's 4 ps output step). The pulse bench changes e and o at that rising crossing, with 300 mV a side. The pulse bench at ss_hot (term code 22, codes 4/31/15) with its data moved 99 ps later, to the lane's phase, gave a model eye of 146.58 mV against 146.80 mV, so the phase alone does not explain the gap. Swing and edge are no worse at ss_hot than at ss_cold, where the model and the lane are 7.6 % apart. The pulse bench at ss_hot with e and o at the lane's 256 mV a side and 60 ps ramps gave 146.70 mV against 146.80 mV with its own 300 mV and 25 ps, so the tree's swing and edges do not explain it either. What stays outside the model's pulses is whatever reaches the pads through the real clock chain, the shared bias lines and supplies, or a tail longer than the pulse bench's eight-bit steps; none of these has been run apart yet.
