import argparse
import sys

import numpy as np

from intrel import sim

CELLS = ("div2", "cmos2cml", "cml_latch", "cml_latch_slow", "cml_mux2")
LANES = 8
GROUPS = 6
PHASE = 800e-12
UI5 = 200e-12
SETTLE = 1.2e-9
FIRST_PASS = 2.1e-9
POWER_UP = 12e-9
EDGE = 30e-12
WINDOW = 20e-12
GRID = 1e-12

# single-ended cell outputs whose swing is read, as nodes of the bench
SWING_NODES = (
    [f"xtree.lane{k}" for k in range(LANES)] + [f"xtree.held{k}" for k in range(LANES)]
    + [f"xtree.rank{k}" for k in range(LANES)] + [f"xtree.late{k}" for k in range(4, LANES)]
    + [f"xtree.pair{n}" for n in ("04", "26", "15", "37")]
    + ["xtree.half04", "xtree.half15", "xtree.front26", "xtree.front37", "xtree.back26", "xtree.back37", "e", "o"]
)
CLOCK_NODES = ("ck1g25", "ck1g25q", "xtree.ck2g5")


def prbs7(count, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def word_pattern():
    """Bit of lane k in ring phase p, taken from PRBS7 so every lane's sequence is its own."""
    # start state 17 is the first whose six phases give eight distinct lane sequences
    serial = prbs7(LANES * GROUPS, seed=17)
    groups = np.array(serial).reshape(GROUPS, LANES)
    lanes = [tuple(groups[:, k]) for k in range(LANES)]
    if len(set(lanes)) != LANES or any(len(set(lane)) < 2 for lane in lanes):
        raise ValueError("lane sequences are not distinct or do not toggle")
    # a lane that slips one phase must not read as another lane
    for k in range(LANES):
        for j in range(LANES):
            if k != j and lanes[k][1:] == lanes[j][:-1]:
                raise ValueError(f"lane {k} shifted one phase equals lane {j}")
    return groups, serial


def parse_subckts(text):
    subckts, current = {}, None
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0]
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            current = {"ports": [t.lower() for t in tokens[2:] if "=" not in t], "instances": []}
            subckts[tokens[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            nodes = [t.lower() for t in tokens[1:] if "=" not in t]
            current["instances"].append((head, nodes[:-1], nodes[-1]))
    return subckts


def devices(subckts, name, prefix, mapping, model_names, found):
    """Flattened instance name and terminal nodes of every device of MODEL_NAMES under subckt NAME."""
    for inst, nodes, model in subckts[name]["instances"]:
        local = [mapping.get(n, f"{prefix}{n}") for n in nodes]
        if model in model_names:
            found.append((f"{prefix}{inst}", *local))
        elif model in subckts:
            child = dict(zip(subckts[model]["ports"], local))
            child.setdefault("0", "0")
            devices(subckts, model, f"{prefix}{inst}.", child, model_names, found)
    return found


def internal_vbc(instance):
    """Base to internal collector voltage that the kit's VBIC model reports for an npn13G2 instance."""
    return f"@q.{instance}.qnpn13g2[vbc]"


def pwl(times_levels):
    points = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in times_levels)
    return f"pwl({points})"


def lane_sources(ctx, groups, edges, launch):
    lines = []
    for k in range(LANES):
        level = 0
        wave_s = [(0.0, 0.0)]
        wave_b = [(0.0, ctx.vdd)]
        if edges is not None:
            for p in range(GROUPS):
                bit = int(groups[p, k])
                if bit == level:
                    continue
                start = edges[p] + launch
                wave_s += [(start, level * ctx.vdd), (start + EDGE, bit * ctx.vdd)]
                wave_b += [(start, (1 - level) * ctx.vdd), (start + EDGE, (1 - bit) * ctx.vdd)]
                level = bit
        lines.append(f"vs{k} source{k} 0 {pwl(wave_s)}")
        lines.append(f"rs{k} source{k} s{k} 200")
        lines.append(f"vsb{k} sourceb{k} 0 {pwl(wave_b)}")
        lines.append(f"rsb{k} sourceb{k} sb{k} 200")
    return "\n".join(lines)


def save_lines(saved):
    return "\n".join("save " + " ".join(saved[i:i + 16]) for i in range(0, len(saved), 16))


def build_deck(ctx, groups, edges, launch, stop, saved, ramp=None):
    def supply(level):
        return f"pwl(0 0 {ramp * 1e12:.0f}p {level})" if ramp else f"{level}"

    ports = " ".join(f"s{k}" for k in range(LANES)) + " " + " ".join(f"sb{k}" for k in range(LANES))
    return f"""tree bench
{ctx.header}
{ctx.netlist}
.include {sim.TOP / 'tree.spice'}

vcc vcc 0 {supply(ctx.vcc)}
vdd vdd 0 {supply(ctx.vdd)}
vtree vcc vcc_tree 0

* bias lines
ibl_clk vcc bias_clk {supply("100u")}
rbl_clk bias_clk nbl_clk 50
xmbl_clk nbl_clk nbl_clk 0 0 sg13_lv_nmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
ibl_dp vcc bias_dp {supply("100u")}
rbl_dp bias_dp nbl_dp 50
xmbl_dp nbl_dp nbl_dp 0 0 sg13_lv_nmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u
ibh_clk vcc bias_follow {supply("100u")}
rbh_clk bias_follow nbh_clk 50
xmbh_clk nbh_clk nbh_clk 0 0 sg13_hv_nmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* 5 GHz clock, 0.4 V open circuit behind 50 ohm into 50 ohm to vcc
vck5p clock_p vcc pulse(0 -0.4 0 25p 25p 75p 200p)
vck5n clock_n vcc pulse(-0.4 0 0 25p 25p 75p 200p)
rck5p clock_p ck5_p 50
rck5n clock_n ck5_n 50
rtck5p ck5_p vcc 50
rtck5n ck5_n vcc 50

* selector lanes
{lane_sources(ctx, groups, edges, launch)}

xtree {ports} ck5_p ck5_n e_p e_n o_p o_n ck1g25_p ck1g25_n ck1g25q_p ck1g25q_n vcc_tree vdd 0 nbl_clk nbh_clk nbl_dp tree

* next stages, cml2cmos input and the retiming latches
xload_ck vcc vcc ck1g25q_p ck1g25q_n ckload_p ckload_n vcc 0 nbl_clk nbh_clk cml_latch
xcwq_p ck1g25q_p 0 cparasitic c=25f
xcwq_n ck1g25q_n 0 cparasitic c=25f
xload_e1 e_p e_n ck5_p ck5_n eload1_p eload1_n vcc 0 nbl_dp nbh_clk cml_latch
xload_e2 e_p e_n ck5_n ck5_p eload2_p eload2_n vcc 0 nbl_dp nbh_clk cml_latch
xload_o1 o_p o_n ck5_p ck5_n oload1_p oload1_n vcc 0 nbl_dp nbh_clk cml_latch
xload_o2 o_p o_n ck5_n ck5_p oload2_p oload2_n vcc 0 nbl_dp nbh_clk cml_latch

.control
set num_threads=1
{save_lines(saved)}
tran 1p {stop * 1e12:.0f}p
write tree.raw
.endc
.end
"""


def crossings(time, signal, rising=None):
    sign = signal > 0
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    if rising is not None:
        index = index[sign[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def sample(time, signal, at):
    return np.interp(at, time, signal)


def window_extremes(time, signal, centre):
    mask = (time >= centre - WINDOW) & (time <= centre + WINDOW)
    values = np.concatenate([signal[mask], sample(time, signal, [centre - WINDOW, centre + WINDOW])])
    return values.min(), values.max()


def swing(time, signal, start, stop):
    """High less low level of one single-ended node: the medians of the samples above and below
    the middle of its range, on an even grid, so that edges and clock glitches count little."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size or np.any(np.diff(time) < 0):
        raise ValueError("a wave needs increasing times and a level for each")
    if start < time[0] or stop > time[-1] or stop - start < 10 * GRID:
        raise ValueError("the window is not inside the wave")
    levels = np.interp(np.arange(start, stop, GRID), time, signal)
    middle = np.mean(np.percentile(levels, [5, 95]))
    above, below = levels[levels > middle], levels[levels <= middle]
    if above.size == 0:
        return 0.0
    return float(np.median(above) - np.median(below))


def extremes(values):
    """Names and values of the smallest and the largest entry of a dict."""
    if not values:
        raise ValueError("nothing to compare")
    smallest = min(values, key=values.get)
    largest = max(values, key=values.get)
    return (smallest, values[smallest]), (largest, values[largest])


def first_edge(ctx, groups):
    """Time of the first ck1g25 rise after settling, from a run with the lanes held low."""
    rundir = ctx.rundir / "clock"
    deck = build_deck(ctx, groups, None, 0.0, FIRST_PASS, ["v(ck1g25_p)", "v(ck1g25_n)"])
    sim.run(deck, rundir, "clock")
    clock = sim.read_raw(rundir / "tree.raw")
    ck1 = clock["v(ck1g25_p)"] - clock["v(ck1g25_n)"]
    rises = crossings(clock["time"], ck1, rising=True)
    rises = rises[rises > SETTLE]
    if rises.size == 0:
        raise sim.SimulationError("ck1g25 does not toggle")
    return rises[0]


def power_up(ctx, groups):
    """Time from the start of a 1 ns supply and bias ramp until ck1g25 toggles steadily."""
    rundir = ctx.rundir / "power_up"
    deck = build_deck(ctx, groups, None, 0.0, POWER_UP, ["v(ck1g25_p)", "v(ck1g25_n)"], ramp=1e-9)
    sim.run(deck, rundir, "power_up")
    raw = sim.read_raw(rundir / "tree.raw")
    t = raw["time"]
    ck1 = raw["v(ck1g25_p)"] - raw["v(ck1g25_n)"]
    edges = crossings(t, ck1)
    for index in range(edges.size - 4):
        run = edges[index:]
        steady = np.all(np.abs(np.diff(run) - PHASE / 2) < 40e-12)
        swing = np.abs(ck1[t > run[0]]).max() if run.size > 1 else 0.0
        if steady and swing > 0.15:
            return run[0]
    return None


def simulate(ctx, groups, launch, first, saved, hbts, lv_devices):
    rundir = ctx.rundir / f"launch{int(round(launch * 1e12))}"
    edges = first + PHASE * np.arange(GROUPS + 4)
    stop = first + PHASE * (GROUPS + 2.6)

    deck = build_deck(ctx, groups, edges, launch, stop, saved)
    sim.run(deck, rundir, "tree")
    raw = sim.read_raw(rundir / "tree.raw")
    t = raw["time"]

    ck1 = raw["v(ck1g25_p)"] - raw["v(ck1g25_n)"]
    rises = crossings(t, ck1, rising=True)
    rises = rises[rises > SETTLE]
    if rises.size < GROUPS or np.max(np.abs(rises[:GROUPS] - edges[:GROUPS])) > 5e-12:
        raise sim.SimulationError("ck1g25 edges moved between the clock and data runs")

    ck5 = raw["v(ck5_p)"] - raw["v(ck5_n)"]
    ck2 = raw["v(xtree.ck2g5_p)"] - raw["v(xtree.ck2g5_n)"]
    e = raw["v(e_p)"] - raw["v(e_n)"]
    o = raw["v(o_p)"] - raw["v(o_n)"]
    ck5_rises = crossings(t, ck5, rising=True)
    ck2_edges = crossings(t, ck2)

    # delay from the ck5 edge that moved ck2g5 to each e and o crossing
    delays = []
    for signal in (e, o):
        for crossing in crossings(t, signal):
            if crossing < first:
                continue
            before = ck2_edges[ck2_edges < crossing]
            if before.size == 0:
                continue
            cause = ck5_rises[ck5_rises < before[-1]]
            if cause.size:
                delays.append(crossing - cause[-1])
    if not delays:
        raise sim.SimulationError("e and o never cross")
    delay = float(np.median(delays))

    centres = ck5_rises[ck5_rises > first] + delay + UI5 / 2
    centres = centres[centres < t[-1] - WINDOW]
    received_e = (sample(t, e, centres) > 0).astype(int)
    received_o = (sample(t, o, centres) > 0).astype(int)

    _, serial = word_pattern()
    expected_e = np.array(serial[0::2])
    expected_o = np.array(serial[1::2])
    count = expected_e.size
    best = None
    for start in range(centres.size - count + 1):
        errors = int(np.sum(received_e[start:start + count] != expected_e)
                     + np.sum(received_o[start:start + count] != expected_o))
        if best is None or errors < best[0]:
            best = (errors, start)
    if best is None:
        raise sim.SimulationError("run too short for the word")
    errors, start = best

    openings = {}
    for name, signal, expected in (("e", e, expected_e), ("o", o, expected_o)):
        low_high, high_low = -np.inf, np.inf
        for centre, bit in zip(centres[start:start + count], expected):
            lowest, highest = window_extremes(t, signal, centre)
            if bit:
                high_low = min(high_low, lowest)
            else:
                low_high = max(low_high, highest)
        openings[name] = (high_low - low_high) * 1e3

    data = t > first
    data_swings, clock_swings = {}, {}
    for names, found in ((SWING_NODES, data_swings), (CLOCK_NODES, clock_swings)):
        for node in names:
            for side in ("_p", "_n"):
                found[node + side] = swing(t, raw[f"v({node}{side})"], first, t[-1])
    vcc_ma = abs(float(np.mean(raw["i(vtree)"][data]))) * 1e3
    def volt(node):
        return np.zeros_like(t) if node == "0" else raw[f"v({node})"]

    vce = [volt(c) - volt(e_node) for _, c, _, e_node, _ in hbts]
    vbc = [raw[f"v({internal_vbc(name)})"] for name, *_ in hbts]
    vce_peaks = [float(v.max()) for v in vce]
    vbc_peaks = [float(v[data].max()) for v in vbc]
    worst_vce = int(np.argmax(vce_peaks))
    worst_vbc = int(np.argmax(vbc_peaks))
    lv = 0.0
    for _, *terminals in lv_devices:
        levels = [volt(n) for n in terminals]
        for i in range(4):
            for j in range(i + 1, 4):
                lv = max(lv, float(np.abs(levels[i] - levels[j]).max()))
    return {
        "errors": errors,
        "bits": 2 * count,
        "e_open": openings["e"],
        "o_open": openings["o"],
        "delay": delay * 1e12,
        "vcc_ma": vcc_ma,
        "min_vce": float(min(v[data].min() for v in vce)),
        "max_vce": vce_peaks[worst_vce],
        "max_vce_device": hbts[worst_vce][0],
        "max_vbc": vbc_peaks[worst_vbc],
        "max_vbc_device": hbts[worst_vbc][0],
        "max_lv": lv,
        "latency": (centres[start] - UI5 / 2 - first) * 1e12,
        "data_swing": extremes(data_swings),
        "clock_swing": extremes(clock_swings),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--power-up", action="store_true",
                        help="ramp the supplies and bias from zero and report when ck1g25 runs")
    parser.add_argument("--launch-ps", type=float, action="append",
                        help="lane delay after the ck1g25 edge that advances ring5 (default 200 and 600)")
    parser.add_argument("--rundir", help="run folder (default build/run/tree/CORNER)")
    args = parser.parse_args()

    rundir = args.rundir or sim.ROOT / "build" / "run" / "tree" / args.corner
    ctx = sim.Context(args.corner, rundir, CELLS)
    groups, _ = word_pattern()
    netlist = ctx.netlist + (sim.TOP / "tree.spice").read_text()
    subckts = parse_subckts(netlist)
    ports = ([f"s{k}" for k in range(LANES)] + [f"sb{k}" for k in range(LANES)]
             + "ck5_p ck5_n e_p e_n o_p o_n ck1g25_p ck1g25_n ck1g25q_p ck1g25q_n vcc_tree vdd 0 nbl_clk nbh_clk nbl_dp".split())
    mapping = dict(zip(subckts["tree"]["ports"], ports))
    hbts = devices(subckts, "tree", "xtree.", mapping, ("npn13g2",), [])
    lv_devices = devices(subckts, "tree", "xtree.", mapping, ("sg13_lv_nmos", "sg13_lv_pmos"), [])
    nodes = {n for _, *terminals in hbts + lv_devices for n in terminals}
    nodes |= {"ck5_p", "ck5_n", "e_p", "e_n", "o_p", "o_n", "ck1g25_p", "ck1g25_n",
              "xtree.ck2g5_p", "xtree.ck2g5_n"}
    nodes |= {node + side for node in SWING_NODES + list(CLOCK_NODES) for side in ("_p", "_n")}
    saved = [f"v({n})" for n in sorted(nodes) if n not in ("0", "vcc")] + ["v(vcc)", "i(vtree)"]
    saved += [internal_vbc(name) for name, *_ in hbts]

    if args.power_up:
        start = power_up(ctx, groups)
        print(f"div2_started = {int(start is not None)}")
        print(f"div2_start_ns = {(start if start is not None else POWER_UP) * 1e9:.2f}")
        return 0

    launches = [x * 1e-12 for x in (args.launch_ps or [200.0, 600.0])]
    first = first_edge(ctx, groups)
    results = []
    for launch in launches:
        result = simulate(ctx, groups, launch, first, saved, hbts, lv_devices)
        results.append(result)
        print(f"launch {launch * 1e12:.0f} ps: errors {result['errors']}, latency {result['latency']:.0f} ps, "
              f"e {result['e_open']:.1f} mV, o {result['o_open']:.1f} mV")

    print(f"tree_errors = {sum(r['errors'] for r in results)}")
    print(f"tree_bits = {sum(r['bits'] for r in results)}")
    print(f"e_open_mv = {min(r['e_open'] for r in results):.1f}")
    print(f"o_open_mv = {min(r['o_open'] for r in results):.1f}")
    print(f"eo_delay_ps = {max(r['delay'] for r in results):.1f}")
    print(f"tree_vcc_ma = {max(r['vcc_ma'] for r in results):.2f}")
    print(f"min_vce_v = {min(r['min_vce'] for r in results):.3f}")
    print(f"max_vce_v = {max(r['max_vce'] for r in results):.3f}")
    print(f"max_vbc_v = {max(r['max_vbc'] for r in results):.3f}")
    print(f"max_lv_mos_v = {max(r['max_lv'] for r in results):.3f}")
    for kind in ("data", "clock"):
        narrow = min((r[f"{kind}_swing"][0] for r in results), key=lambda item: item[1])
        wide = max((r[f"{kind}_swing"][1] for r in results), key=lambda item: item[1])
        print(f"{kind}_swing_min_mv = {narrow[1] * 1e3:.1f}")
        print(f"{kind}_swing_max_mv = {wide[1] * 1e3:.1f}")
        print(f"{kind} swing: narrowest {narrow[0]}, widest {wide[0]}", file=sys.stderr)

    vce_worst = max(results, key=lambda r: r["max_vce"])
    vbc_worst = max(results, key=lambda r: r["max_vbc"])
    print(f"largest Vce: {vce_worst['max_vce_device']} {vce_worst['max_vce']:.3f} V", file=sys.stderr)
    print(f"largest internal Vbc: {vbc_worst['max_vbc_device']} {vbc_worst['max_vbc']:.3f} V", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
