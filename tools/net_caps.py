"""Wiring capacitance of chosen nets in an extracted netlist, against the schematic's estimates.

A net's figure is the sum of every capacitor that touches it. For a pair, the coupling between its
two sides is counted once more, as a differential swing sees it twice. The second table holds every
pair of the extraction, a net NAME_p with its NAME_n, and the imbalance between its sides relative
to the smaller side.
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
        if len(words) < 4:
            raise ValueError(f"capacitor without a value: {line}")
        a, b, value = words[1], words[2], number(words[3])
        total[a] += value
        total[b] += value
        pair[frozenset((a, b))] += value
    return total, pair


def pairs(total):
    """(base, p, n) in farads for every NAME_p of TOTAL that has its NAME_n, by name."""
    found = [(net[:-2], total[net], total[net[:-2] + "_n"]) for net in total
             if net.endswith("_p") and net[:-2] + "_n" in total]
    if not found:
        raise ValueError("no pair NAME_p and NAME_n among the capacitors")
    return sorted(found)


def imbalance(p, n):
    """p minus n, and the difference in percent of the smaller side."""
    smaller = min(p, n)
    if smaller <= 0:
        raise ValueError("a side without capacitance")
    return p - n, abs(p - n) / smaller * 100


def estimate_table(total, pair, name):
    lines = [f"{'pair':18s} {'estimate':>8s} {'p':>6s} {'n':>6s} {'p-n':>6s} {'differential':>12s}"]
    for base, estimate in ESTIMATES.items():
        p, n = f"{base}_p", f"{base}_n"
        if p not in total or n not in total:
            raise ValueError(f"{base} is not in {name}")
        cpn = pair[frozenset((p, n))]
        worst = max(total[p], total[n]) + cpn
        lines.append(f"{base:18s} {estimate:8.1f} {total[p] * 1e15:6.1f} {total[n] * 1e15:6.1f} "
                     f"{cpn * 1e15:6.1f} {worst * 1e15:12.1f}")
    return lines


def pair_table(total):
    lines = [f"{'pair':24s} {'p fF':>7s} {'n fF':>7s} {'p-n fF':>7s} {'imbalance %':>11s}"]
    worst = None
    for base, p, n in pairs(total):
        difference, percent = imbalance(p, n)
        lines.append(f"{base:24s} {p * 1e15:7.2f} {n * 1e15:7.2f} {difference * 1e15:7.2f} {percent:11.1f}")
        if worst is None or percent > worst[2]:
            worst = (base, difference, percent)
    base, difference, percent = worst
    lines += ["", f"largest imbalance: {base}, {abs(difference) * 1e15:.2f} fF, {percent:.1f} %",
              f"imbalance_max_pct = {percent:.2f}", f"imbalance_max_ff = {abs(difference) * 1e15:.3f}"]
    return lines


def report(text, name):
    total, pair = capacitances(text)
    head = [f"# {name}: {sum(total.values()) / 2 * 1e15:.0f} fF of wiring in all"]
    return "\n".join(head + estimate_table(total, pair, name) + [""] + pair_table(total))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path, nargs="?", default=Path("build/extracted/tx_final.merged.spice"))
    args = parser.parse_args()
    try:
        print(report(args.netlist.read_text(), args.netlist))
    except (OSError, ValueError) as failure:
        raise SystemExit(f"error: {failure}")


if __name__ == "__main__":
    main()
