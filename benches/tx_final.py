import argparse
import re
import sys

import numpy as np

from intrel import netlist, sim
from intrel.drivedeck import data_source

PERIOD = 200e-12
UI = 100e-12
EDGE = 25e-12
SEED = 20260
SETTLE = 2.0e-9
BITS = 40
SHORT_BITS = 16
DELAYS_PS = (30, 150)

PORTS = (
    "clk5_p clk5_n ck5o_p ck5o_n e_p e_n o_p o_n pre_p pre_n main_p main_n post_p post_n "
    "dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vcc vdd 0 nbl_clk nbh_clk nbl_dp nbl_tap"
)
SEGMENTS = ("pre", "main", "post")
LINES = {"pre": "nbl_tap", "main": "nbl_dp", "post": "nbl_tap"}
FOLLOWERS = {"pre": (1, 4), "main": (3, 12), "post": (1, 4)}


def predrv_nodes(segment):
    return [f"{segment}_p", f"{segment}_n", f"d{segment}_p", f"d{segment}_n", "vccb", "0", LINES[segment], "nbh_clk"]


def slice_parameters(text):
    """Instance parameters of each segment's predriver in the slice's drive end, as one string."""
    found = {}
    for line in netlist.logical_lines(text):
        words = line.split()
        name, _, master = netlist.instance_words(line)
        segment = name[len("xprd"):]
        if name.startswith("xprd") and segment in SEGMENTS:
            if master != "predrv":
                raise ValueError(f"{name} in the drive end is a {master}, not a predrv")
            found[segment] = " ".join(word for word in words if "=" in word)
    missing = [segment for segment in SEGMENTS if segment not in found]
    if missing:
        raise ValueError(f"no predriver for {', '.join(missing)} in the drive end")
    return found


# netlist walk for device voltages

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _parse_subckts(text):
    """Subcircuit bodies by lower-case name, nested definitions flattened into one table."""
    table, stack = {}, []
    for line in _logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            stack.append((words[1], ports, []))
        elif words[0] == ".ends":
            name, ports, body = stack.pop()
            table[name] = (ports, body)
        elif stack:
            stack[-1][2].append(words)
    return table


def devices(text, top_name, top_nodes, prefix="x1"):
    """Kit devices of one instance as (kind, path, nodes), nodes named as ngspice saves them."""
    table = _parse_subckts(text)
    found = []

    def walk(cell, prefix, mapping):
        ports, body = table[cell]
        for words in body:
            name = words[0]
            if not name.startswith("x"):
                continue
            args = [w for w in words[1:] if "=" not in w]
            model, nodes = args[-1], args[:-1]

            def full(node):
                if node in mapping:
                    return mapping[node]
                if node in ("0", "gnd"):
                    return "0"
                return f"{prefix}.{node}"

            nodes = [full(n) for n in nodes]
            if model in table:
                walk(model, f"{prefix}.{name}", dict(zip(table[model][0], nodes)))
            elif model in ("npn13g2", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"):
                found.append((model, f"{prefix}.{name}", nodes))

    ports = table[top_name][0]
    walk(top_name, prefix, dict(zip(ports, top_nodes)))
    return found


def worst_hbt(vbc, vce):
    """Device with the largest internal Vbc and device with the smallest Vce, each as (name, volts).

    VBC and VCE map device names to a value or an array of values over time.
    """
    if not vbc or not vce:
        raise ValueError("no device voltages to judge")
    peaks = {name: float(np.max(value)) for name, value in vbc.items()}
    lows = {name: float(np.min(value)) for name, value in vce.items()}
    if not all(np.isfinite(v) for v in list(peaks.values()) + list(lows.values())):
        raise ValueError("a device voltage is not a number")
    high = max(peaks, key=peaks.get)
    low = min(lows, key=lows.get)
    return (high, peaks[high]), (low, lows[low])


def print_window(corner, vbc, vce, names=("max_internal_vbc_v", "min_vce_v")):
    """Figures and device names of the worst HBTs."""
    (high, peak), (low, least) = worst_hbt(vbc, vce)
    print(f"{names[0]} = {peak:.4f}")
    print(f"{names[1]} = {least:.4f}")
    print(f"# {corner}: largest internal vbc {peak:.3f} V in {high}, smallest vce {least:.3f} V in {low}")


# waveform measures

def crossings(time, wave, rising=None):
    sign = np.sign(wave)
    index = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if rising is True:
        index = index[wave[index] < 0]
    elif rising is False:
        index = index[wave[index] > 0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 - w0 * (t1 - t0) / (w1 - w0)


def duty(time, wave, start):
    rise = crossings(time, wave, True)
    fall = crossings(time, wave, False)
    rise = rise[rise > start]
    if len(rise) < 3:
        raise ValueError("clock does not toggle")
    high = []
    for r0, r1 in zip(rise[:-1], rise[1:]):
        f = fall[(fall > r0) & (fall < r1)]
        if len(f) != 1:
            raise ValueError("clock has extra crossings")
        high.append((f[0] - r0) / (r1 - r0))
    return 100.0 * float(np.mean(high))


def eye_phase(time, wave, start):
    """Circular mean of the data crossings modulo one UI."""
    cross = crossings(time, wave)
    cross = cross[cross > start]
    angle = 2 * np.pi * (cross % UI) / UI
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return (mean % (2 * np.pi)) / (2 * np.pi) * UI


def edge_times(time, wave, bits, centres):
    """20-80 % times of transitions that follow two equal bits."""
    grid = np.arange(time[0], time[-1], 0.1e-12)
    fine = np.interp(grid, time, wave)
    high = np.median(np.interp(centres[bits == 1], time, wave))
    low = np.median(np.interp(centres[bits == 0], time, wave))
    lo20, hi80 = low + 0.2 * (high - low), low + 0.8 * (high - low)
    result = []
    for j in range(2, len(bits)):
        if bits[j] == bits[j - 1] or bits[j - 1] != bits[j - 2]:
            continue
        window = (grid > centres[j - 1]) & (grid < centres[j])
        if bits[j]:
            seg, first, second = fine[window], lo20, hi80
        else:
            seg, first, second = -fine[window], -hi80, -lo20
        a = np.nonzero(seg > first)[0]
        b = np.nonzero(seg > second)[0]
        if len(a) and len(b):
            result.append(grid[window][b[0]] - grid[window][a[0]])
    return np.array(result)


def align(sampled, stream, first):
    """Fewest bit misses over the latencies tried, as (misses, latency in UI, bits compared).

    SAMPLED holds each mux's bits at the UI centres numbered from FIRST. main carries the interleaved
    STREAM at the latency, pre one UI ahead of it and post one behind.
    """
    count = len(sampled["main"])
    best = None
    for lag in range(-4, 24):
        index = np.arange(first, first + count) - lag
        ok = (index - 1 >= 0) & (index + 1 < len(stream))
        if ok.sum() < count // 2:
            continue
        miss = sum(
            int(np.sum(sampled[s][ok] != stream[index[ok] + shift]))
            for s, shift in (("pre", 1), ("main", 0), ("post", -1))
        )
        if best is None or miss < best[0]:
            best = (miss, lag, 3 * int(ok.sum()))
    if best is None:
        raise ValueError("too few bits to align")
    return best


# deck

SOURCE_NODES = ("vcc", "vccb", "vdd", "ck_srcp", "ck_srcn")


def nodeset(data, off=()):
    """.nodeset line from the first point of a run, less the source nodes and the lines in OFF."""
    skip = {f"v({node})" for node in SOURCE_NODES + tuple(off)}
    pairs = [
        f"{name}={values[0]:.5f}"
        for name, values in data.items()
        if name.startswith("v(") and not name.startswith("v(@") and name not in skip
    ]
    if not pairs:
        raise ValueError("no node voltages to start from")
    return ".nodeset " + " ".join(pairs)


def deck(ctx, code, stop, even=None, odd=None, first_edge=0.0, save=(), off=(), max_step=1e-12, start=None):
    vcc, vdd = ctx.vcc, ctx.vdd
    lines = ["tx_final testbench", ctx.header, ctx.netlist]
    lines.append(f"vcc vcc 0 {vcc}\nvbench vccb 0 {vcc}\nvdd vdd 0 {vdd}")

    lines.append("* clock source, 50 ohm, open-circuit levels vcc and vcc-0.8")
    low = vcc - 0.8
    width = (PERIOD - 2 * EDGE) / 2
    lines.append(f"vckp ck_srcp 0 pulse({low} {vcc} 0 {EDGE} {EDGE} {width} {PERIOD})")
    lines.append(f"vckn ck_srcn 0 pulse({vcc} {low} 0 {EDGE} {EDGE} {width} {PERIOD})")
    lines.append("rckp ck_srcp clk5_p 50\nrckn ck_srcn clk5_n 50")

    lines.append("* bias lines, diode-connected units")
    for line, device in (
        ("nbl_clk", "sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u"),
        ("nbl_dp", "sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u"),
        ("nbl_tap", "sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u"),
        ("nbh_clk", "sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u"),
    ):
        if line in off:
            lines.append(f"r{line} {line} 0 50")
            continue
        lines.append(f"i{line} vccb {line}_feed 100u\nr{line} {line}_feed {line} 50")
        lines.append(f"xd{line} {line} {line} 0 0 {device}")

    lines.append("* dcc code")
    for bit in range(6):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"vdcc{bit} dcc{bit}_src 0 {level}\nrdcc{bit} dcc{bit}_src dcc{bit} 1k")

    lines.append("* data")
    if even is None:
        lines.append(f"vep e_p 0 {vcc}\nven e_n 0 {vcc - 0.3}\nvop o_p 0 {vcc}\nvon o_n 0 {vcc - 0.3}")
    else:
        lines.append(data_source("e", "e_p", "e_n", even, first_edge, vcc))
        lines.append(data_source("o", "o_p", "o_n", odd, first_edge, vcc))

    lines.append(f"x1 {PORTS} tx_final")

    lines.append("* ck5o into two div2 follower bases a side")
    hv_tail = "sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u"
    for side in "pn":
        for k in range(2):
            lines.append(f"xlq_ck5o{side}{k} vccb ck5o_{side} lf_ck5o{side}{k} 0 npn13G2 nx=1")
            lines.append(f"xlm_ck5o{side}{k} lf_ck5o{side}{k} nbh_clk 0 0 {hv_tail}")
        lines.append(f"xcl_ck5o{side} ck5o_{side} 0 cparasitic c=20f")

    lines.append("* predrivers, each into the driver's followers of its segment, sized as the slice has them")
    sizes = slice_parameters((sim.TOP / "drive.spice").read_text())
    for segment in SEGMENTS:
        lines.append(f"xprd{segment} {' '.join(predrv_nodes(segment))} predrv {sizes[segment]}".rstrip())
        nx, units = FOLLOWERS[segment]
        for side in "pn":
            lines.append(f"xcl_{segment}{side} {segment}_{side} 0 cparasitic c=10f")
            lines.append(f"xcl_d{segment}{side} d{segment}_{side} 0 cparasitic c=15f")
            lines.append(f"xlq_{segment}{side} vccb d{segment}_{side} lf_{segment}{side} 0 npn13G2 nx={nx}")
            lines.append(f"xlm_{segment}{side} lf_{segment}{side} nbh_clk 0 0 {hv_tail} m={units}")

    if start:
        lines.append(start)
    lines.append(".control\nset num_threads=1\noption method=gear")
    lines.append("save " + " ".join(save))
    lines.append(f"tran 0.5p {stop * 1e9:.4f}n 0 {max_step * 1e12:g}p")
    lines.append("write tx_final.raw\n.endc\n.end")
    return "\n".join(lines) + "\n"


# runs

def simulate(ctx, name, text):
    try:
        sim.run(text, ctx.rundir, name=name)
    except sim.SimulationError as failure:
        # ss MOS and HBTs with bcs passives reach the operating point only with 1 gohm from every
        # node to ground, while the amplifiers' cascode diode is not yet conducting
        # (doc/notes/crossed-tx_final.md)
        if "operating point" not in str(failure):
            raise
        print(f"{name}: operating point retried with 1 gohm shunts", file=sys.stderr)
        sim.run(text.replace("\n.control\n", "\n.options rshunt=1e9\n.control\n", 1), ctx.rundir, name=name)
    raw = ctx.rundir / "tx_final.raw"
    data = sim.read_raw(raw)
    (ctx.rundir / f"{name}.raw").write_bytes(raw.read_bytes())
    return data


def simulate_started(ctx, name, make, make32, off=()):
    """Run the deck that MAKE(start) writes, from the code-32 operating point if its own fails.

    With the extracted block, code 0 at tt found no operating point even with 1 gohm shunts
    (doc/notes/tx_final-layout.md), while code 32 does, and its node voltages start the run.
    MAKE32() writes the same bench at code 32.
    """
    try:
        return simulate(ctx, name, make(None))
    except sim.SimulationError as failure:
        if "operating point" not in str(failure):
            raise
        print(f"{name}: started from the code-32 operating point", file=sys.stderr)
        head, control = make32().split("\n.control\n", 1)
        control = re.sub(r"save [^\n]*\ntran [^\n]*\n", "op\n", control)
        start = nodeset(simulate(ctx, f"{name}_op", head + "\n.control\n" + control), off)
        return simulate(ctx, name, make(start))


def voltage(data, node):
    if node == "0":
        return 0.0
    return data[f"v({node})"] if f"v({node})" in data else data[node]


def device_limits(data, found, start):
    """Extreme terminal voltages of the HBTs and LV MOS after START, with the device that set each."""
    time = data["time"]
    keep = time > start
    report = {"min_vce": 9.0, "max_vce": -9.0, "max_vbc": -9.0, "max_reverse_vbe": -9.0, "max_lv": 0.0}
    worst = {}

    def note(key, value, path):
        if (value < report[key]) if key == "min_vce" else (value > report[key]):
            report[key], worst[key] = value, path

    for model, path, nodes in found:
        v = [(voltage(data, n) + 0 * time)[keep] for n in nodes]
        if model == "npn13g2":
            c, b, e = v[:3]
            note("min_vce", float(np.min(c - e)), path)
            note("max_vce", float(np.max(c - e)), path)
            note("max_vbc", float(np.max(b - c)), path)
            note("max_reverse_vbe", float(np.max(e - b)), path)
        elif model.startswith("sg13_lv"):
            terminals = np.array(v)
            note("max_lv", float(np.max(terminals.max(axis=0) - terminals.min(axis=0))), path)
    return report, worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir", default=str(sim.ROOT / "build" / "run" / "tx_final"))
    args = parser.parse_args()
    ctx = sim.Context(args.corner, args.rundir, cells=["tx_final", "predrv"])
    found = devices(ctx.netlist, "tx_final", PORTS.lower().split())
    for segment in SEGMENTS:
        found += devices(ctx.netlist, "predrv", predrv_nodes(segment), prefix=f"xprd{segment}")
    terminals = sorted({n for _, _, nodes in found for n in nodes if n != "0"})

    signals = ["ck5o_p", "ck5o_n", "clk5_p", "clk5_n", "ck_srcp", "ck_srcn", "i(vcc)", "i(vdd)"]
    for segment in SEGMENTS:
        signals += [f"{segment}_p", f"{segment}_n", f"x1.select_{segment}_p", f"x1.select_{segment}_n"]
    internal = [f"@q.{path}.qnpn13g2[vbc]" for model, path, _ in found if model == "npn13g2"]
    save = sorted(set(signals + terminals)) + internal

    figures = {}
    limits = {"min_vce": 9.0, "max_vce": -9.0, "max_vbc": -9.0, "max_reverse_vbe": -9.0, "max_lv": 0.0}
    where = {}

    hbt_vbc, hbt_vce = {}, {}

    def merge(report, worst):
        for key, value in report.items():
            better = value < limits[key] if key == "min_vce" else value > limits[key]
            if better:
                limits[key], where[key] = value, worst.get(key, "")

    def note_window(data):
        keep = data["time"] > 1.0e-9
        for model, path, nodes in found:
            if model != "npn13g2":
                continue
            name = f"@q.{path}.qnpn13g2[vbc]"
            trace = data.get(f"v({name})", data.get(name))
            if trace is None:
                raise SystemExit(f"internal vbc of {path} was not saved")
            vbc = float(np.max(trace[keep]))
            vce = float(np.min((voltage(data, nodes[0]) - voltage(data, nodes[2]) + 0 * data["time"])[keep]))
            hbt_vbc[path] = max(vbc, hbt_vbc.get(path, -9.0))
            hbt_vce[path] = min(vce, hbt_vce.get(path, 9.0))

    # duty against code, and the ck5o phase
    duties = {}
    phase = None
    for code in (32, 0, 63):
        data = simulate(ctx, f"duty{code}", deck(ctx, code, 4e-9, save=save))
        time = data["time"]
        select = voltage(data, "x1.select_main_p") - voltage(data, "x1.select_main_n")
        duties[code] = duty(time, select, 1.5e-9)
        merge(*device_limits(data, found, 1.0e-9))
        note_window(data)
        if code == 32:
            on_state = data
            ck5o = voltage(data, "ck5o_p") - voltage(data, "ck5o_n")
            rise = crossings(time, ck5o, True)
            rise = rise[rise > 1.5e-9]
            angle = 2 * np.pi * (rise % PERIOD) / PERIOD
            phase = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) / (2 * np.pi) * PERIOD
            figures["ck5o_duty_pct"] = duty(time, ck5o, 1.5e-9)
    figures["ck5o_phase_ps"] = phase * 1e12
    figures["duty_pct"] = duties[32]
    figures["duty_code0_pct"] = duties[0]
    figures["duty_code63_pct"] = duties[63]
    figures["duty_min_pct"] = min(duties[0], duties[63])
    figures["duty_max_pct"] = max(duties[0], duties[63])

    # data runs
    rng = np.random.default_rng(SEED)
    errors = compared = 0
    edges, skews, currents = [], [], []
    for delay in DELAYS_PS:
        even = rng.integers(0, 2, BITS)
        odd = rng.integers(0, 2, BITS)
        first_edge = phase + delay * 1e-12
        stop = first_edge + (BITS + 1) * PERIOD
        data = simulate(ctx, f"data{delay}", deck(ctx, 32, stop, even, odd, first_edge, save))
        time = data["time"]
        merge(*device_limits(data, found, 1.0e-9))
        note_window(data)

        waves = {s: voltage(data, f"{s}_p") - voltage(data, f"{s}_n") for s in SEGMENTS}
        centre = eye_phase(time, waves["main"], SETTLE) + UI / 2
        first = int(np.ceil((SETTLE - centre) / UI))
        last = int(np.floor((time[-1] - centre) / UI)) - 1
        centres = centre + UI * np.arange(first, last + 1)
        sampled = {s: (np.interp(centres, time, waves[s]) > 0).astype(int) for s in SEGMENTS}
        stream = np.ravel(np.column_stack([even, odd]))

        best = align(sampled, stream, first)
        errors += best[0]
        compared += best[2]
        figures[f"latency_ui_{delay}ps"] = best[1]

        edges.append(edge_times(time, waves["main"], sampled["main"], centres))

        clocks = {s: voltage(data, f"x1.select_{s}_p") - voltage(data, f"x1.select_{s}_n") for s in SEGMENTS}
        for rising in (True, False):
            marks = {s: crossings(time, clocks[s], rising) for s in SEGMENTS}
            marks = {s: m[m > SETTLE] for s, m in marks.items()}
            count = min(len(m) for m in marks.values())
            means = [np.mean(marks[s][:count] - marks["main"][:count]) for s in SEGMENTS]
            skews.append(max(means) - min(means))

        cycles = int((time[-1] - SETTLE) / PERIOD)
        window = (time > time[-1] - cycles * PERIOD)
        t = time[window]
        supply = -data["i(vcc)"][window]
        into_p = (data["v(ck_srcp)"] - data["v(clk5_p)"])[window] / 50
        into_n = (data["v(ck_srcn)"] - data["v(clk5_n)"])[window] / 50
        span = t[-1] - t[0]
        currents.append(
            (np.trapezoid(supply + into_p + into_n, t) / span, np.trapezoid(-data["i(vdd)"][window], t) / span)
        )

    # idle: data path lines off, clock running
    # the solver starts from the code 32 operating point, because from zero its first newton step puts
    # nan in the hbt self-heating and gmin and source stepping fail at tt (doc/notes/tx_final-idle-start.md)
    off = ("nbl_dp", "nbl_tap")
    data = simulate(ctx, "idle", deck(ctx, 32, 2e-9, save=save, off=off, start=nodeset(on_state, off)))
    report, _ = device_limits(data, found, 1.0e-9)
    figures["idle_max_vce_v"] = report["max_vce"]
    figures["idle_max_reverse_vbe_v"] = report["max_reverse_vbe"]
    figures["idle_max_lv_mos_v"] = report["max_lv"]

    # short mode: tap line off, data running
    even = rng.integers(0, 2, SHORT_BITS)
    odd = rng.integers(0, 2, SHORT_BITS)
    first_edge = phase + DELAYS_PS[0] * 1e-12
    stop = first_edge + (SHORT_BITS + 1) * PERIOD
    off = ("nbl_tap",)
    start = nodeset(on_state, off)
    data = simulate(ctx, "short", deck(ctx, 32, stop, even, odd, first_edge, save, off=off, start=start))
    report, _ = device_limits(data, found, 1.0e-9)
    figures["short_max_lv_mos_v"] = report["max_lv"]
    keep = data["time"] > SETTLE
    swings = []
    for segment in ("pre", "post"):
        wave = voltage(data, f"{segment}_p") - voltage(data, f"{segment}_n")
        swings.append(float(np.ptp(wave[keep])))
    figures["short_tap_swing_mv"] = 1e3 * max(swings)

    edges = np.concatenate(edges)
    figures["final_errors"] = errors
    figures["final_bits"] = compared
    figures["mux_edge_ps"] = float(np.mean(edges)) * 1e12
    figures["mux_edge_max_ps"] = float(np.max(edges)) * 1e12
    figures["segment_skew_ps"] = float(max(skews)) * 1e12
    figures["tx_final_vcc_ma"] = float(np.mean([c[0] for c in currents])) * 1e3
    figures["tx_final_vdd_ma"] = float(np.mean([c[1] for c in currents])) * 1e3
    figures["max_vce_v"] = limits["max_vce"]
    figures["max_vbc_v"] = limits["max_vbc"]
    figures["max_reverse_vbe_v"] = limits["max_reverse_vbe"]
    figures["max_lv_mos_v"] = limits["max_lv"]

    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    print_window(ctx.corner, hbt_vbc, hbt_vce)
    for key in ("max_vce", "max_vbc", "max_reverse_vbe", "max_lv"):
        print(f"# worst {key} at {where[key]}")


if __name__ == "__main__":
    try:
        main()
    except sim.SimulationError as failure:
        print(f"simulation failed: {failure}", file=sys.stderr)
        sys.exit(1)
