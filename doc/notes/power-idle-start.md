# power: idle low from power-up stopped the run

The bench first held idle low and dp_en high from power-up, so that the driver's tails would settle on the data pairs during the clock hold. Three runs then stopped or stalled at the driver's idle pair:

| run | netlists | result |
|---|---|---|
| results/power-34531ff-tt.txt, gear at 5 ps | `cells/` and `top/` of commit 34531ff | "Timestep too small" at 24.08 ns, 6 ns after the clock started, at xslice.xdrv.xqiqn2, after 343 CPU s |
| results/power-34531ff-trap-tt.txt, trapezoidal at 3 ps | the same | step under 1 ps from about 13 ns, still in the held clock; stopped at 13.4 ns after 184 CPU s, since it would have taken over 20 CPU minutes |
| results/power-tt.txt, gear at 5 ps | the work tree on commit 24f1675 with cell changes in progress | "Timestep too small" at 1.035 ns, in the supply ramp, at xslice.xdrv.xqiqn2, after 340 CPU s |

The same device stopped the lane when its held clock ran at a 20 ps step limit (lane-cost.md). The lane itself powers up with idle high and lets it fall at the first word that the logic's wake lead allows.

The bench now does the same (`slicedeck.idle_exit_word`), and its window opens at the first wclk rise 2.5 ns after idle falls. On the netlists of commit 24f1675, whose device lines are those of commit 34531ff, it then ran at tt, ss_hot and ff_cold (power-bench.md).

The work tree with later cell changes in progress (netlist sha256 e4e6c14449b2) still stepped under 1 ps in the supply ramp with idle high and had reached 0.46 ns after 148 CPU s, when it was stopped. Its cause was not isolated. The runs of the work tree that did finish (sha256 89a8a18781bd and 0b39fafda4e8) held idle low from power-up.
