import argparse
import sys

import numpy as np

from intrel import sim

PERIOD = 4.0e-9
PHASE = PERIOD / 5
START = 0.8e-9
EDGE = 30e-12
SOURCE_OHMS = 200
RESET_RELEASE = START + 1.0e-9
WORDS = 6
SEED = 40
# rank 1 samples on the ck1g25 edge, which comes ahead of the next phase edge by the
# cml2cmos and ring5 delay, so the outputs are read 150 ps before the phase ends
SAMPLE_BEFORE_END = 150e-12
CASES = (("late", 2.2e-9), ("early", 0.2e-9))


def make_words():
    rng = np.random.default_rng(SEED)
    # row 0 sits on d before the first word
    words = rng.integers(0, 2, size=(WORDS + 1, 40))
    # the second word inverts the first so that every lane moves at least once
    words[2] = 1 - words[1]
    return words


def pwl(points, vdd):
    """PWL text for a list of (centre time, level) steps with EDGE-long ramps."""
    level = points[0][1]
    text = [f"0 {level * vdd:g}"]
    for time, new in points[1:]:
        if new == level:
            continue
        text.append(f"{time - EDGE / 2:.6g} {level * vdd:g}")
        text.append(f"{time + EDGE / 2:.6g} {new * vdd:g}")
        level = new
    return "pwl(" + " ".join(text) + ")"


def phase_points(p, stop):
    points = [(0.0, 1), (START, 0)] if p == 4 else [(0.0, 0)]
    cycle = 0
    while START + cycle * PERIOD < stop:
        rise = START + cycle * PERIOD + p * PHASE
        points.append((rise, 1))
        points.append((rise + PHASE, 0))
        cycle += 1
    return points


def wclk_points(stop):
    points = [(0.0, 0)]
    cycle = 0
    while START + cycle * PERIOD < stop:
        rise = START + cycle * PERIOD
        points.append((rise, 1))
        points.append((rise + 2 * PHASE, 0))
        cycle += 1
    return points


def driven(node, points, vdd):
    return (f"v{node} {node}_source 0 {pwl(points, vdd)}\n"
            f"r{node} {node}_source {node} {SOURCE_OHMS}\n")


def deck(ctx, words, data_delay, stop, rawname):
    vdd = ctx.vdd
    text = [f"ser40to8 word banks and selectors, {rawname}\n", ctx.header, ctx.netlist]
    text.append(f"vvdd vdd 0 {vdd:g}\n")

    # clocks and reset
    for p in range(5):
        text.append(driven(f"ph{p}", phase_points(p, stop), vdd))
    text.append(driven("wclk", wclk_points(stop), vdd))
    text.append("xcwwclk wclk 0 cparasitic c=5f\n")
    text.append(driven("rst_n", [(0.0, 0), (RESET_RELEASE, 1)], vdd))

    # word bits
    for i in range(40):
        points = [(0.0, int(words[0][i]))]
        for n in range(1, len(words)):
            points.append((START + (n - 1) * PERIOD + data_delay, int(words[n][i])))
        text.append(driven(f"d{i}", points, vdd))

    # cmos2cml inputs
    for k in range(8):
        for out in (f"s{k}", f"sb{k}"):
            text.append(f"xload{out} 0 {out} 0 0 sg13_lv_nmos w=4u l=0.13u "
                        "ad=1.36p as=1.36p pd=8.68u ps=8.68u\n")
            text.append(f"xcw{out} {out} 0 cparasitic c=5f\n")

    ports = ([f"d{i}" for i in range(40)] + [f"ph{p}" for p in range(5)] + ["rst_n"]
             + [f"s{k}" for k in range(8)] + [f"sb{k}" for k in range(8)] + ["vdd", "0"])
    text.append("xdut " + " ".join(ports) + " ser40to8\n")

    saved = ([f"v(ph{p})" for p in range(5)] + ["v(wclk)"]
             + [f"v(s{k})" for k in range(8)] + [f"v(sb{k})" for k in range(8)] + ["i(vvdd)"])
    text.append(".control\nset num_threads=1\n")
    text.append(f"tran 5p {stop:.6g} 0 25p\n")
    text.append(f"write {rawname}.raw " + " ".join(saved) + "\n")
    text.append(".endc\n.end\n")
    return "".join(text)


def crossings(time, wave, level):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def judge(raw, words, vdd):
    time = raw["time"]
    half = vdd / 2
    errors = bits = 0
    settle = 0.0
    for cycle in range(WORDS + 1):
        for p in range(5):
            begin = START + cycle * PERIOD + p * PHASE
            edges = crossings(time, raw[f"v(ph{p})"], half)
            edges = edges[np.abs(edges - begin) < PHASE / 2]
            if edges.size == 0:
                raise sim.SimulationError(f"ph{p} has no edge near {begin * 1e9:.2f} ns")
            edge = edges[0]
            sample = begin + PHASE - SAMPLE_BEFORE_END
            for k in range(8):
                # cycle 0 reads the cleared banks
                expect = 0 if cycle == 0 else int(words[cycle][8 * p + k])
                s_high = np.interp(sample, time, raw[f"v(s{k})"]) > half
                sb_high = np.interp(sample, time, raw[f"v(sb{k})"]) > half
                bits += 1
                if s_high != bool(expect) or sb_high == bool(expect):
                    errors += 1
                for out in (f"s{k}", f"sb{k}"):
                    moves = crossings(time, raw[f"v({out})"], half)
                    moves = moves[(moves > edge) & (moves < begin + PHASE)]
                    if moves.size:
                        settle = max(settle, moves[-1] - edge)
    return errors, bits, settle


def supply_current(raw):
    time = raw["time"]
    window = (time >= START + PERIOD) & (time <= START + (WORDS + 1) * PERIOD)
    current = -raw["i(vvdd)"][window]
    return np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    ctx = sim.Context(args.corner, sim.ROOT / "build" / "run" / "ser40to8", ["ser40to8"])

    words = make_words()
    stop = START + (WORDS + 1) * PERIOD
    results = {}
    currents = []
    settle = 0.0
    total_bits = 0
    try:
        for name, delay in CASES:
            rawname = f"ser_{name}"
            sim.run(deck(ctx, words, delay, stop, rawname), ctx.rundir, name=rawname)
            raw = sim.read_raw(ctx.rundir / f"{rawname}.raw")
            if raw["time"][-1] < stop * 0.999:
                raise sim.SimulationError(f"{rawname} stopped at {raw['time'][-1] * 1e9:.3f} ns")
            errors, bits, worst = judge(raw, words, ctx.vdd)
            results[name] = errors
            total_bits += bits
            settle = max(settle, worst)
            currents.append(supply_current(raw))
    except (sim.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"ser40to8 bench failed: {failure}", file=sys.stderr)
        return 1

    print(f"ser_errors_late = {results['late']}")
    print(f"ser_errors_early = {results['early']}")
    print(f"ser_bits = {total_bits}")
    print(f"ser_settle_ps = {settle * 1e12:.1f}")
    print(f"ser_vdd_ma = {np.mean(currents) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
