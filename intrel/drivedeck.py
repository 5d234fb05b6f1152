"""Decks of the slice's drive end: final muxes, predrivers, driver, terminations and pads with their bias."""

import numpy as np

from intrel import sim, slicedeck

CELLS = ["tx_final", "predrv", "driver", "term", "pad", "bias"]
PERIOD = 200e-12
DATA_EDGE = 25e-12
TREE_TAIL_UNITS = 172
TREE_TAIL_DRAIN = 0.7

# The first try runs without shunts. 1 Gohm shunts on every node are kept as a second try,
# because an earlier clock buffer put a nan in an hbt self-heating node at two mismatch seeds;
# they break ff_cold, which converges without them.
OPERATING_POINT_OPTIONS = ("", "rshunt=1e9")


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e12:.3f}p {v:.6g}" for t, v in points) + ")"


def steps(initial, changes, edge):
    """Breakpoints of a level that starts at INITIAL and moves to each value of CHANGES at its time."""
    points = [(0.0, initial)]
    for time, level in sorted(changes.items()):
        if time > points[-1][0]:
            points.append((time, points[-1][1]))
        points.append((time + edge, level))
    return points


def tree_tails():
    """The tree's tail units on nbl_dp, as one device, drains held at their operating level"""
    return "\n".join([
        f"vtreetail treetail 0 {TREE_TAIL_DRAIN}",
        f"xtreetail treetail nbl_dp 0 0 sg13_lv_nmos w=8u l=0.5u m={TREE_TAIL_UNITS} "
        "ad=2.72p as=2.72p pd=16.68u ps=16.68u",
    ])


def div2_bases():
    """ck5o into div2, two follower bases a side"""
    hv_unit = "sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u"
    lines = []
    for side in "pn":
        for k in range(2):
            lines.append(f"xlq{side}{k} vcc ck5o_{side} lf{side}{k} 0 npn13G2 nx=1")
            lines.append(f"xlm{side}{k} lf{side}{k} nbh_clk 0 0 {hv_unit}")
    return "\n".join(lines)


def drive_include(ctx, tree_load=True):
    """The slice's drive end from top/drive.spice on the slice's net names, the reference resistor on rref,
    and the loads that the slice puts on it."""
    lines = [f".include {sim.TOP / 'drive.spice'}", f"rrref rref 0 {slicedeck.REFERENCE_OHM:g}"]
    if tree_load:
        lines.append(tree_tails())
    lines.append(div2_bases())
    return "\n".join(lines)


def data_source(name, node_p, node_n, bits, first_edge, vcc):
    """e or o of the 4:2 rank from 300 ohm, high at vcc and low 300 mV under it, one bit a clock period"""
    times, high = [0.0], [bits[0]]
    for k in range(1, len(bits)):
        t = first_edge + k * PERIOD
        times += [t - DATA_EDGE / 2, t + DATA_EDGE / 2]
        high += [bits[k - 1], bits[k]]
    level_p = [vcc if b else vcc - 0.3 for b in high]
    level_n = [vcc - 0.3 if b else vcc for b in high]
    return (
        f"v{name}p {name}_srcp 0 {pwl(zip(times, level_p))}\n"
        f"r{name}p {name}_srcp {node_p} 300\n"
        f"v{name}n {name}_srcn 0 {pwl(zip(times, level_n))}\n"
        f"r{name}n {name}_srcn {node_n} 300\n"
    )


def term_codes(ctx, targets):
    """term code nearest each target resistance, by an operating point of all 32 codes at the output common mode"""
    vcc, vdd = ctx.vcc, ctx.vdd
    body = [ctx.header, ctx.netlist, f"vvcc vcc 0 {vcc}\nvvdd vdd 0 {vdd}\n"]
    for code in range(32):
        for k in range(5):
            body.append(f"vt{code}_{k} t{code}_{k} 0 {vdd if (code >> k) & 1 else 0}\n")
        bits = " ".join(f"t{code}_{k}" for k in range(5))
        body.append(f"xt{code} pad{code} rep{code} {bits} vcc vdd 0 term\n")
        body.append(f"vp{code} pad{code} 0 {vcc - 0.4}\nvr{code} rep{code} 0 {vcc - 0.04}\n")
    body.append(".control\nset num_threads=1\nop\nwrite termcodes.raw all\n.endc\n.end\n")
    sim.run("".join(body), ctx.rundir, name="termcodes")
    raw = sim.read_raw(ctx.rundir / "termcodes.raw")
    ohms = np.array([0.4 / raw[f"i(vp{code})"][0] for code in range(32)])
    ohms = np.abs(ohms)
    if not np.all(np.isfinite(ohms)) or np.any(np.diff(ohms) > 0):
        raise sim.SimulationError("term resistance is not monotonic in its code")
    return [int(np.argmin(np.abs(ohms - target))) for target in targets], ohms


def run(ctx, name, make_deck):
    """Run a deck with each set of operating-point options in turn; return the attempt that served."""
    for attempt, options in enumerate(OPERATING_POINT_OPTIONS, 1):
        try:
            sim.run(make_deck(options), ctx.rundir, name=name)
            return attempt
        except sim.SimulationError as failure:
            if "operating point" not in str(failure) or attempt == len(OPERATING_POINT_OPTIONS):
                raise
    raise sim.SimulationError("no operating-point options to try")


def window(time, wave, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise sim.SimulationError("too few time points in a measuring window")
    return time[keep], wave[keep]


def mean(time, wave, start, stop):
    t, w = window(time, wave, start, stop)
    return float(np.trapezoid(w, t) / (t[-1] - t[0]))


def peak(time, wave, start, stop):
    return float(np.max(np.abs(window(time, wave, start, stop)[1])))
