# oob: the whole sequences at the 4 ps step limit did not fit the time at hand

The first runs of `benches/oob.py` took the wake bench's 4 ps step limit at tt and ss_cold. One
COMWAKE burst and gap at tt (237 ns, 2,371 bits) took 1,560 CPU s on a machine shared with other
runs, 6.6 CPU s a nanosecond, and ngspice's step stayed at the limit (67,400 time points, 3.5 ps on
average). At that cost COMWAKE (1,317 ns) needs about 2.4 CPU hours at tt and COMRESET (2,633 ns)
about 4.8, and the slow and fast corners more. The tt and ss_cold runs at 4 ps were stopped after
half an hour, since none could end in the time left.

Cause: the step limit, not the saved vectors. The bench saves only the four pad nodes, idle and
dp_en, so the raw file of the short piece is 3.8 MB, and the cost is ngspice's steps.

The same short piece at 8 and 10 ps at tt gave the same figures (results/oob-short-comwake-tt.txt,
results/oob-short-comwake-tt-8ps.txt, results/oob-short-comwake-tt-10ps.txt, schematic with tx_final
extracted):

| figure | 4 ps | 8 ps | 10 ps |
|---|---|---|---|
| far-end burst (ns) | 108.12 | 108.12 | 108.12 |
| near-end burst (ns) | 108.31 | 108.31 | 108.31 |
| smallest far-end burst (mVppd) | 444.5 | 440.9 | 440.2 |
| largest differential in the gap, near and far end (mV) | 0.86, 0.36 | 0.70, 0.36 | 0.67, 0.36 |
| far-end common-mode deviation (mV) | 22.75 | 22.71 | 22.71 |
| common-mode step at the burst start (mV, ns over 10 mV) | 28.39, 0.743 | 28.38, 0.743 | 28.45, 0.743 |
| common-mode step at the burst end (mV, ns over 10 mV) | 41.83, 1.072 | 41.77, 1.071 | 41.78, 1.071 |
| time points | 67,400 | 44,323 | 42,457 |
| CPU (s) | 1,560 | 1,127 | 1,103 |

Above 4 ps ngspice's own error control sets most steps, so 8 ps saves 28 % and 10 ps little more.

Fix: the bench keeps 4 ps as its default, and `make oob` runs at 4 ps. A run at a higher limit
names it with `--step-limit-ps`, and only at a corner where a short piece at 4 ps and at that limit
agree, which so far is tt alone.
