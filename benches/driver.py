import argparse
import math
import re
import sys

import numpy as np

from benches import drvbias, tx_final
from intrel import measure, sim, slicedeck
from intrel.drivedeck import term_codes

UI = 100e-12
EDGE = 25e-12
CELLS = ["bias", "predrv", "driver", "term", "pad"]
SEGMENTS = ("pre", "main", "post")
CODE_BITS = {"pre": 3, "main": 6, "post": 4}
RUN_BITS = 6
LOAD_OHM = 100.0
BIAS_TOLERANCE = 0.01
PAD_HZ = 5e9
# bias lines and the gates behind them, which must hold their operating point through the pattern
BIAS_NODES = ("nbl_drv", "nbh_clk", "nbl_dp", "nbl_tap", "nbh_tap", "nbh_idle", "xdrv.gm", "xdrv.gp", "xdrv.gq",
              "xdrv.vcb", "xpdpre.cas", "xpdmain.cas", "xpdpost.cas")


def code_sources(name, value, width, vdd):
    return "".join(f"v{name}{k} {name}{k} 0 {vdd if (value >> k) & 1 else 0}\n" for k in range(width))


def bias_cell(vdd, data_on, long_mode):
    """the bias cell as the slice places it, fed and switched as in the lane, with the other blocks' gates on its lines"""
    lines = drvbias.instance_lines(("xbias",))
    lines.append(slicedeck.bias_input(slicedeck.Setup()))
    lines.append(f"vdpen sdpen 0 {vdd if data_on else 0}\nrdpen sdpen dp_en 200")
    lines.append(f"vlong slong 0 {vdd if long_mode else 0}\nrlong slong mode_long 1k")
    for line, kind, units, drain in drvbias.OTHER_LOADS:
        lines.append(f"vload_{line} load_{line} 0 {drain}")
        lines.append(f"xload_{line} load_{line} {line} 0 0 {drvbias.UNITS[kind]} m={units}")
    return "\n".join(lines) + "\n"


def pwl(bits, high, low):
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            t = index * UI
            points.append((t - EDGE / 2, high if bits[index - 1] else low))
            points.append((t + EDGE / 2, high if bits[index] else low))
    return "pwl(" + " ".join(f"{t:.4g} {v:.5g}" for t, v in points) + ")"


def input_pair(segment, bits, vcc):
    """collector-level cml from a 300 ohm source, high at vcc and low 300 mV under it"""
    low = vcc - 0.3
    inverse = [1 - b for b in bits]
    return (
        f"vs{segment}p s{segment}p 0 {pwl(bits, vcc, low)}\n"
        f"vs{segment}n s{segment}n 0 {pwl(inverse, vcc, low)}\n"
        f"rs{segment}p s{segment}p a{segment}p 300\n"
        f"rs{segment}n s{segment}n a{segment}n 300\n"
    )


def slice_deck(
    ctx,
    codes,
    term_code,
    patterns,
    long_mode=True,
    idle=False,
    load=True,
    pads=None,
    control="",
):
    """predrivers, driver, terms and pads with bench sources, patterns giving each segment its bits"""
    vcc, vdd = ctx.vcc, ctx.vdd
    lines = [ctx.header, ctx.netlist]
    lines.append(f"vvdrv vccd 0 {vcc}\nvvpd vccp 0 {vcc}\nvvcc vcc 0 {vcc}\nvvdd vdd 0 {vdd}\n")

    # bias, dp_en low in idle
    data_on = not idle
    lines.append(bias_cell(vdd, data_on, long_mode))

    # predrivers, sized as the slice has them
    sizes = tx_final.slice_parameters((sim.TOP / "drive.spice").read_text())
    for segment in SEGMENTS:
        bits = patterns[segment] if data_on else None
        if bits is None:
            lines.append(f"vs{segment}p a{segment}p 0 {vcc}\nvs{segment}n a{segment}n 0 {vcc}\n")
        else:
            lines.append(input_pair(segment, bits, vcc))
        line = "nbl_dp" if segment == "main" else "nbl_tap"
        lines.append(f"xpd{segment} a{segment}p a{segment}n d{segment}p d{segment}n vccp 0 {line} nbh_clk predrv {sizes[segment]}\n")

    # driver
    for segment in SEGMENTS:
        lines.append(code_sources(segment, codes[segment], CODE_BITS[segment], vdd))
    lines.append(f"vidle idle 0 {vdd if idle else 0}\n")
    pre = " ".join(f"pre{k}" for k in range(3))
    main = " ".join(f"main{k}" for k in range(6))
    post = " ".join(f"post{k}" for k in range(4))
    lines.append(
        "xdrv dprep dpren dmainp dmainn dpostp dpostn dtxp dtxn idle mode_long "
        f"{pre} {main} {post} vccd vdd 0 nbl_drv nbh_clk nbh_tap nbh_idle driver\n"
    )
    lines.append("vsensep txp dtxp 0\nvsensen txn dtxn 0\n")

    # terminations and pads
    tbits = " ".join(f"t{k}" for k in range(5))
    lines.append(code_sources("t", term_code, 5, vdd))
    lines.append(f"xtermp txp repp {tbits} vccd vdd 0 term\nxtermn txn repn {tbits} vccd vdd 0 term\n")
    lines.append(f"vrepp repp 0 {vcc - 0.04}\nvrepn repn 0 {vcc - 0.04}\n")
    lines.append("xpadp txp vccd 0 pad\nxpadn txn vccd 0 pad\n")
    if load:
        lines.append(f"rload txp txn {LOAD_OHM}\n")
    if pads is not None:
        lines.append(f"vpadp txp 0 {pads[0]}\nvpadn txn 0 {pads[1]}\n")
    lines.append(control)
    lines.append(".end\n")
    return "".join(lines)


def bias_drift(t, raw, start, stop):
    """largest shift of a bias node's mean over the window from its value at the operating point, as a fraction"""
    drifts = {}
    for node in BIAS_NODES:
        wave = np.real(raw[f"v({node})"])
        drifts[node] = abs(measure.mean_over(t, wave, start, stop) - wave[0]) / abs(wave[0])
    worst = max(drifts, key=drifts.get)
    return drifts[worst], worst


def crossings(t, v):
    index = np.nonzero(np.sign(v[1:]) != np.sign(v[:-1]))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def sample(t, v, when):
    return np.interp(when, t, v)


def run_pattern(ctx, name, codes, term_code, bits):
    """transient of one pattern, main carrying bits, pre one UI early and post one UI late"""
    patterns = {"main": bits, "pre": bits[1:] + bits[-1:], "post": bits[:1] + bits[:-1]}
    stop = len(bits) * UI
    bias = " ".join(f"v({node})" for node in BIAS_NODES)
    # a 2 ps step limit ended these runs with "timestep too small" at the stop time, 1.5 ps does not
    control = (
        ".control\nset num_threads=1\n"
        f"tran 1p {stop:.4g} 0 1.5p\n"
        f"write {name}.raw v(txp) v(txn) i(vvdrv) i(vvpd) {bias}\n.endc\n"
    )
    sim.run(slice_deck(ctx, codes, term_code, patterns, control=control), ctx.rundir, name=name)
    raw = sim.read_raw(ctx.rundir / f"{name}.raw")
    t = np.real(raw["time"])
    diff = np.real(raw["v(txp)"] - raw["v(txn)"])
    return t, diff, raw


def run_levels(t, diff, settle_from):
    """transition and settled levels of every run of equal bits after settle_from"""
    edges = [x for x in crossings(t, diff) if x > settle_from and x + RUN_BITS * UI <= t[-1] + 1e-15]
    if len(edges) < 2:
        raise sim.SimulationError("too few output transitions in the pattern")
    transition = np.array([abs(sample(t, diff, x + 0.5 * UI)) for x in edges])
    settled = np.array([abs(sample(t, diff, x + (RUN_BITS - 0.5) * UI)) for x in edges])
    return transition, settled, edges


def edge_time(t, diff, edges, high, low):
    """mean 20 to 80 % time of the output edges"""
    span = high - low
    times = []
    for x in edges:
        window = (t > x - UI) & (t < x + UI)
        tw, vw = t[window], diff[window]
        rising = vw[-1] > vw[0]
        v20, v80 = low + 0.2 * span, low + 0.8 * span
        if not rising:
            vw = -vw
            v20, v80 = -v80, -v20
        order = np.argsort(vw)
        t20 = np.interp(v20, vw[order], tw[order])
        t80 = np.interp(v80, vw[order], tw[order])
        times.append(abs(t80 - t20))
    return float(np.mean(times))


def slow_bits(runs=6):
    return [(index // RUN_BITS) % 2 for index in range(runs * RUN_BITS)]


def impedance_matrix(ctx, name, term_code, codes, main_high, frequency, load):
    """2 x 2 impedance matrix of the pads at one frequency, with static data"""
    bits = [1 if main_high else 0] * 4
    patterns = {"main": bits, "pre": bits, "post": bits}
    control = (
        ".control\nset num_threads=1\n"
        f"ac lin 1 {frequency:.6g} {frequency:.6g}\n"
        "write zp.raw v(txp) v(txn)\n"
        "alter iacp acmag=0\nalter iacn acmag=1\n"
        f"ac lin 1 {frequency:.6g} {frequency:.6g}\n"
        "write zn.raw v(txp) v(txn)\n.endc\n"
        "iacp 0 txp dc 0 ac 1\niacn 0 txn dc 0 ac 0\n"
    )
    sim.run(slice_deck(ctx, codes, term_code, patterns, load=load, control=control), ctx.rundir, name=name)
    first = sim.read_raw(ctx.rundir / "zp.raw")
    second = sim.read_raw(ctx.rundir / "zn.raw")
    return np.array(
        [[first["v(txp)"][0], second["v(txp)"][0]], [first["v(txn)"][0], second["v(txn)"][0]]]
    )


def rout(ctx, term_code, codes, main_high):
    """small-signal impedance of each side, the bench load taken out by its own admittance"""
    name = "rout_high" if main_high else "rout_low"
    y = np.linalg.inv(impedance_matrix(ctx, name, term_code, codes, main_high, 10e6, load=True))
    return float(np.real(1 / (y[0, 0] + y[0, 1]))), float(np.real(1 / (y[1, 1] + y[1, 0])))


def pad_port(z, frequency, reference=LOAD_OHM):
    """capacitance of each pad to a differential signal, and the differential return loss in dB

    Each side's admittance is taken with the other pad driven in antiphase (y11 - y12), so that
    a capacitor between the pads counts twice.
    """
    z = np.asarray(z, dtype=complex)
    if z.shape != (2, 2) or not np.all(np.isfinite(z)):
        raise ValueError(f"need a finite 2 x 2 impedance matrix, got {z!r}")
    if not frequency > 0 or not reference > 0:
        raise ValueError("frequency and reference impedance must be positive")
    y = np.linalg.inv(z)
    omega = 2 * math.pi * frequency
    cap_p = float(np.imag(y[0, 0] - y[0, 1]) / omega)
    cap_n = float(np.imag(y[1, 1] - y[1, 0]) / omega)
    differential = z[0, 0] + z[1, 1] - z[0, 1] - z[1, 0]
    reflection = abs((differential - reference) / (differential + reference))
    return cap_p, cap_n, -20 * math.log10(reflection) if reflection > 0 else math.inf


def worst_pad(ports):
    """largest capacitance and smallest return loss over (cap_p, cap_n, return loss) of each state"""
    if not ports:
        raise ValueError("no pad figures to judge")
    caps = [cap for cap_p, cap_n, _ in ports for cap in (cap_p, cap_n)]
    return max(caps), min(loss for _, _, loss in ports)


def pad_figures(ctx, term_code, codes):
    """pad capacitance and differential return loss at PAD_HZ, the worst of both data states"""
    ports = []
    for main_high in (True, False):
        name = "pad_high" if main_high else "pad_low"
        z = impedance_matrix(ctx, name, term_code, codes, main_high, PAD_HZ, load=False)
        ports.append(pad_port(z, PAD_HZ))
    cap, loss = worst_pad(ports)
    return {"pad_cap_ff": 1e15 * cap, "return_loss_db": loss}


def code_alters(codes, vdd):
    lines = []
    for segment in SEGMENTS:
        for k in range(CODE_BITS[segment]):
            level = vdd if (codes[segment] >> k) & 1 else 0
            lines.append(f"alter @v{segment}{k}[dc] = {level}")
    return lines


def deemph_ladder(ctx, term_code, posts=range(16)):
    """transition over settled pad voltage in dB, from operating points with the taps held static

    On the first bit after a transition the post pair still holds the previous bit and adds to main.
    On a run it opposes main.
    """
    def levels_of(state, main_high):
        bit = 1 if main_high else 0
        post_bit = bit if state == "run" else 1 - bit
        patterns = {"main": [bit] * 4, "pre": [bit] * 4, "post": [post_bit] * 4}
        control = [".control", "set num_threads=1", "set numdgt=10"]
        for post in posts:
            control += code_alters({"pre": 0, "main": 50 - post, "post": post}, ctx.vdd)
            control += ["op", "print v(txp)-v(txn)"]
        control += [".endc", ""]
        name = f"ladder_{state}_{bit}"
        first = {"pre": 0, "main": 50 - posts[0], "post": posts[0]}
        sub = sim.subcontext(ctx, name)
        log = sim.run(slice_deck(sub, first, term_code, patterns, control="\n".join(control)), sub.rundir, name=name)
        values = [float(v) for v in re.findall(r"^v\(txp\)-v\(txn\) = (\S+)$", log, re.M)]
        if len(values) != len(posts):
            raise sim.SimulationError(f"{name}: {len(values)} operating points, {len(posts)} expected")
        return np.abs(values)

    # the four static states need nothing from each other
    states = [(state, main_high) for state in ("run", "transition") for main_high in (True, False)]
    levels = dict(zip(states, sim.side_by_side([lambda key=key: levels_of(*key) for key in states])))
    transition = (levels["transition", True] + levels["transition", False]) / 2
    settled = (levels["run", True] + levels["run", False]) / 2
    return measure.deemphasis_ladder(transition, settled)


def figures(ctx, term_code, ohms):
    """swing, edge, supply currents, rout, pad capacitance and de-emphasis ladder at one term code"""
    result = {"term_code": term_code, "term_ohm": float(ohms[term_code])}
    codes = {"pre": 0, "main": 50, "post": 0}

    def swing_run():
        # swing and edges, de-emphasis off
        sub = sim.subcontext(ctx, "swing")
        t, diff, raw = run_pattern(sub, "swing", codes, term_code, slow_bits())
        settle_from = 2 * RUN_BITS * UI - UI
        _, _, edges = run_levels(t, diff, settle_from)
        swing = measure.settled_swing(t, diff, settle_from, (RUN_BITS - 0.5) * UI)
        figures = {"swing_mvppd": 1000 * swing, "edge_ps": 1e12 * edge_time(t, diff, edges, swing / 2, -swing / 2)}
        drift, node = bias_drift(t, raw, settle_from, t[-1])
        print(f"# largest bias drift over the swing window in {node}", file=sys.stderr)
        if drift > BIAS_TOLERANCE:
            raise sim.SimulationError(f"{node} moved {100 * drift:.2f} % from its operating point during the swing run")
        figures["bias_drift_pct"] = 100 * drift
        for name, source in (("driver", "i(vvdrv)"), ("predrv", "i(vvpd)")):
            current = measure.mean_over(t, np.real(raw[source]), 2 * RUN_BITS * UI, t[-1])
            figures[f"{name}_vcc_ma"] = -1000 * current
        return figures

    def transient_ratio(post):
        # the de-emphasis ratio read at mid-UI in a transient, with the edge loss of the first bit
        tap_codes = {"pre": 0, "main": 50 - post, "post": post}
        t, diff, _ = run_pattern(sim.subcontext(ctx, f"deemph{post}"), f"deemph{post}", tap_codes, term_code,
                                 slow_bits(4))
        transition, settled, _ = run_levels(t, diff, RUN_BITS * UI - UI)
        return 20 * math.log10(np.mean(transition) / np.mean(settled))

    # every run below needs nothing from the others
    jobs = [
        swing_run,
        lambda: rout(sim.subcontext(ctx, "rout_high"), term_code, codes, True),
        lambda: rout(sim.subcontext(ctx, "rout_low"), term_code, codes, False),
        # de-emphasis ladder from static tap states
        lambda: deemph_ladder(sim.subcontext(ctx, "ladder"), term_code),
        lambda: transient_ratio(0),
        lambda: transient_ratio(15),
        lambda: pad_figures(sim.subcontext(ctx, "pad"), term_code, codes),
    ]
    swing, rout_high, rout_low, ladder, transient_min, transient_max, pad = sim.side_by_side(jobs)

    result.update(swing)
    result.update(pad)
    result["rout_p_ohm"] = measure.worst_resistance([rout_high[0], rout_low[0]], 50.0)
    result["rout_n_ohm"] = measure.worst_resistance([rout_high[1], rout_low[1]], 50.0)
    print("deemph_db = " + " ".join(f"{x:.3f}" for x in ladder.db), file=sys.stderr)
    result["deemph_min_db"] = ladder.minimum
    result["deemph_max_db"] = ladder.maximum
    result["deemph_step_db"] = ladder.step
    result["deemph_transient_min_db"] = transient_min
    result["deemph_transient_max_db"] = transient_max
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir")
    args = parser.parse_args()
    ctx = sim.Context(args.corner, args.rundir or sim.ROOT / "build" / "run" / "driver" / args.corner, CELLS)

    (term_code,), ohms = term_codes(ctx, [50.0])
    for name, value in figures(ctx, term_code, ohms).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
