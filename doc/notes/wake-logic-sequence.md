# Wake bench: the logic's entry and exit

`benches/wake.py` drives idle and dp_en exactly as `logic/rtl/line.sv` does with power_down set. The
earlier bench dropped dp_en at the word boundary at which idle rose and raised it one word before idle
fell, so neither edge was the one that the logic makes. In the RTL, dp_en is computed from the state
that idle has just left, so it falls one word after idle rises. At exit the line is ready once dp_en
has been high for WAKE_WORDS (6) words, and idle falls on the next word, so dp_en leads idle by 7 words
(28 ns). An Icarus run of line.sv alone with power_down set gave exactly these edges, and the logic
bench's dp_en lead after power-down is the same 28 ns.

| word from the first boundary | idle | dp_en | e, o from the 4:2 rank |
|---|---|---|---|
| 0 | falls | high | PRBS7 |
| 2 | rises | high | zero word |
| 3 | high | falls | zero word |
| 5 | high | rises | zero word |
| 12 | falls | high | PRBS7 |

The run opens in idle with dp_en high from its operating point and stops 4 ns after the exit, 53.1 ns
in all (531 UI). The bench has no pipeline, so the rank's outputs carry the zero word exactly while
idle is high, where the slice would delay it by its latency. `tests/test_wake.py` checks the lead
against WAKE_WORDS in line.sv.

## Common-mode step

entry_cm_step_mv and exit_cm_step_mv are the largest distance of the pad common mode, averaged over one
UI, from its settled value after the edge. The settled value at entry is the mean over the last
nanosecond before dp_en falls, and at exit the mean over the last 1.5 ns of the run. entry_cm_step_ns
and exit_cm_step_ns are the time that the excursion holding that peak stays above 10 mV, which is
above the 7.4 mV that the averaged common mode of active data moves at ff_cold. An excursion that
reaches the end of its window fails the bench. dp_off_cm_step_mv and dp_on_cm_step_mv give the peak
for the dp_en edges alone, against the level before the next edge. The cause of the step is in
idle-steering-overlap.md.

## Wake time against the logic's lead

wake_ns is still read from dp_en rising to the first bit from which the pads carry the sent stream.
With the logic's lead it is the 28 ns lead and the exit latency (exit_valid_ns, idle falling to valid
data), so it reads 28.7 to 29.0 ns and is over the 20 ns of its row at every corner, whatever the data
path does. The row no longer measures how long the data path takes to wake. data_path_ready_ns gives
that time from the same run: dp_en rising to the moment from which every predriver output, averaged
over a clock period, stays within 1 % of its level on the held word before the exit. It is 5.6 to
9.2 ns, so a lead of three words (12 ns) would still cover it. Either the logic's lead is cut or the
row reads the data path's own wake time. Neither change has been made.

## Results

From `python3 benches/wake.py --corner CORNER` (tx_final extracted, the other blocks as schematics),
one corner at a time, on the cells of commit 24f1675. Other cells were being changed in the work
tree at the time, so each run used a copy of that commit taken with git archive into its run folder,
with the new bench copied into the second copy, and the records name those copies. Where a cell holds
two figures, the first is
the earlier bench as committed there (results/wake-before-CORNER.txt) and the second the bench that
follows the logic (results/wake-CORNER.txt). The term code and the operating point are the same in
both.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| wake, dp_en to valid data at the pads (ns) | 4.786 to 28.886 | 5.202 to 29.002 | 4.991 to 28.991 | 4.573 to 28.673 |
| idle falling to valid data at the pads (ns) | 0.886 | 1.002 | 0.991 | 0.673 |
| dp_en to every predriver output within 1 % (ns) | 7.002 | 9.217 | 7.164 | 5.563 |
| differential before the exit, dp_en and idle high (mV) | 1.03 to 1.35 | 0.80 to 1.07 | 1.09 to 1.34 | 1.24 to 1.51 |
| common mode from its active mean after entry (mV) | 39.99 to 41.08 | 29.48 to 31.25 | 44.77 to 45.62 | 51.69 to 52.91 |
| common-mode step at entry (mV) | 43.39 | 33.23 | 47.92 | 54.86 |
| time over 10 mV at entry (ns) | 1.060 | 1.085 | 1.419 | 1.013 |
| common-mode step at exit (mV) | 28.26 | 19.35 | 29.57 | 38.87 |
| time over 10 mV at exit (ns) | 0.791 | 0.746 | 0.999 | 0.670 |
| common-mode step at dp_en falling (mV) | 2.58 | 2.48 | 3.45 | 2.27 |
| common-mode step at dp_en rising (mV) | 0.32 | 0.25 | 0.34 | 0.37 |
| nbh_clk kick after entry (mV) | 1.22 to 1.23 | 1.07 to 1.07 | 0.96 to 0.96 | 1.32 to 1.34 |
| differential peak after the exit (mV) | 493.9 to 489.6 | 413.5 to 406.9 | 436.7 to 429.9 | 574.4 to 572.6 |
| active differential peak (mV) | 486.0 to 486.0 | 410.3 to 410.3 | 429.6 to 429.6 | 565.6 to 565.6 |
| active pad common mode (V) | 2.0450 to 2.0450 | 1.9789 to 1.9789 | 1.9741 to 1.9741 | 2.1059 to 2.1059 |
| UI simulated | 241 to 531 | 241 to 531 | 241 to 531 | 241 to 531 |
| CPU (s) | 113.3 to 263.2 | 98.2 to 216.2 | 175.4 to 372.1 | 173.7 to 387.1 |

The common-mode steps of the earlier runs, read afterwards with the same function and with windows
that end before dp_en rose, were 38.9, 28.6, 43.1 and 50.2 mV at entry and 30.2, 19.2, 29.6 and
41.9 mV at exit, in the order of the table. With dp_en held high over the entry word, the entry step
is 4.5 to 4.8 mV larger at every corner. The run costs about 2.2 times as much CPU as before, because
the logic's lead adds 7 words.
