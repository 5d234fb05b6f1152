"""Wiring capacitance of chosen nets in an extracted netlist, against the schematic's estimates.

A net's figure is the sum of every capacitor that touches it. For a pair, the coupling between its
two sides is counted once more, as a differential swing sees it twice.
"""

import argparse
from collections import Counter
from pathlib import Path

from tools.merge_fingers import logical_lines, number

# wire loads that cells/tx_final.spice carried before it was drawn, a side, fF
ESTIMATES = {
    "clk5": 10, "buffer": 5, "ck5o": 10, "clock": 20,
    "select_pre": 5, "select_main": 5, "select_post": 5,
    "latch_clock_even": 10, "latch_clock_odd": 10, "latch_clock_late": 10,
    "e": 5, "o": 5, "even1": 5, "even2": 5, "even3": 5, "odd2": 5, "odd3": 5, "odd4": 5,
    "pre": 5, "main": 5, "post": 5,
}


def capacitances(text):
    total, pair = Counter(), Counter()
    for line in logical_lines(text):
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        a, b, value = words[1], words[2], number(words[3])
        total[a] += value
        total[b] += value
        pair[frozenset((a, b))] += value
    return total, pair


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path, nargs="?", default=Path("build/extracted/tx_final.merged.spice"))
    args = parser.parse_args()
    total, pair = capacitances(args.netlist.read_text())
    print(f"# {args.netlist}: {sum(total.values()) / 2 * 1e15:.0f} fF of wiring in all")
    print(f"{'pair':18s} {'estimate':>8s} {'p':>6s} {'n':>6s} {'p-n':>6s} {'differential':>12s}")
    for base, estimate in ESTIMATES.items():
        p, n = f"{base}_p", f"{base}_n"
        if p not in total:
            raise SystemExit(f"{p} is not in {args.netlist}")
        cpn = pair[frozenset((p, n))]
        worst = max(total[p], total[n]) + cpn
        print(f"{base:18s} {estimate:8.1f} {total[p] * 1e15:6.1f} {total[n] * 1e15:6.1f} "
              f"{cpn * 1e15:6.1f} {worst * 1e15:12.1f}")


if __name__ == "__main__":
    main()
