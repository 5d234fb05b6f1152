# Rank 1 timing against the ring clock

Rank 1 closes on the rise of ck1g25. The lanes it samples move after a ring5 phase edge, through cml2cmos, ring5, the ser40to8 selector and cmos2cml, all CMOS except the converter's input pair. Every lane bit lasts one ck1g25 period (800 ps), so the lane moves must stay at least 200 ps away from every ck1g25 rise.

## Failure

With ring5 clocked from ck1g25 itself, the lane moves came 809 to 861 ps after the launching edge at ss_cold, 538 to 559 ps at tt and 386 to 399 ps at ff_cold (`benches/r1_clock.py` with the real ser40to8 phase loads and cmos2cml lane loads, schematic). At ss_cold that is up to 61 ps past the next capturing edge. The old clockpath bench also loaded each phase with 12 um of gate against the 22.6 and 15.6 um that ser40to8 presents, so it read about 25 ps short.

## Fix

- ring5 is clocked through cml2cmos from ck1g25q, the master output of the second div2, which leads ck1g25 by half a 2.5 GHz period. The measured lead is 206 to 209 ps. The selectors therefore move about 200 ps earlier against the rank 1 edge. The tree has two more ports, `ck1g25q_p ck1g25q_n`, after `ck1g25_n`.
- The faster cml2cmos first stage (clockpath-start-restore.md) removes about 75 ps at ss_cold.
- clockpath.py loads the phases with the ser40to8 gate widths.

## Results

`rank1_margins()` in `benches/r1_clock.py` drives the second div2 from a 2.5 GHz CML source, loads ck1g25 with 24 latch clock inputs, and runs cml2cmos, ring5, ser40to8 and eight cmos2cml into the rank 1 masters. Hold margin is the shortest time from a ck1g25 rise to the next lane move, setup margin the shortest time from a lane move to the next rise (schematic, trapezoidal integration except at tt, where the trapezoidal run stalled on a master latch's clock pair 55 ps after the clock started and gear was used):

| corner | lane delay from ck1g25q (ps) | hold margin (ps) | setup margin (ps) | CPU (s) |
|---|---|---|---|---|
| tt | 499 to 522 | 291 | 487 | 193 |
| ss_hot | 703 to 745 | 492 | 266 | 142 |
| ss_cold | 733 to 784 | 524 | 225 | 222 |
| ff_cold | 359 to 373 | 153 | 633 | 226 |

## Open

The ff_cold hold margin is 47 ps short. The lane delay spreads by 425 ps between ff_cold and ss_cold, more than the 400 ps that a 800 ps period leaves for two 200 ps margins. No choice of ring clock phase can then meet both margins at every corner. At ss_cold the delay splits into about 330 ps in cml2cmos, 130 ps in ring5 and 300 ps in the selector, with the rest in cmos2cml, against 146, 71 and 156 ps at ff_cold. The spread has to fall by at least 25 ps, most likely in the selector and the cml2cmos inverters, and the lanes then have to move about 50 ps later against ck1g25 (for example through a constant delay in the ring clock path), before both margins reach 200 ps at every corner.

## Trials against the spread

Three changes to the ring clock path were run in `rank1_margins()` on copies (schematic, results/treefind-r1*-CORNER.txt, attempts in results/attempts/rank1_hold-*.txt). The figures before are those of results/r1_clock-ff_cold.txt and results/r1_clock-ss_cold.txt.

| change | hold at ff_cold (ps) | setup at ss_cold (ps) | spread of the lane moves after the capture edge (ps) |
|---|---|---|---|
| none | 158.6 | 215.2 | 426.2 |
| a CML buffer between ck1g25q and cml2cmos | 167.9 | 202.7 | 429.4 |
| ck1g25q retimed by a cml_latch transparent while ck5 is low | 217.8 | 173.8 | 408.4 |
| the same, with stages 2 and 3 out of cml2cmos | 192.2 | 201.0 | 406.8 |

Each change moves the lanes by about the same time at both corners, so what it gives the ff_cold hold it takes from the ss_cold setup. The retiming latch cut the spread by 18 ps, because the ck5 edge that releases it comes earlier against ck1g25 where the dividers are slow. Taking two inverters out of cml2cmos cut its delay by 26 to 27 ps at both corners and the spread by only 1.6 ps, and it parted the converter's rise and fall delays at ss_cold. None of them brings the spread under the 400 ps that two 200 ps margins need, so the row stands. A capture clock that follows the CMOS delay, for example rank 1 closing on a clock taken back from ring5's clock through a cmos2cml and handed to the ck1g25 domain by a half-period latch, would cancel the converter's share of the spread; it was not built.
