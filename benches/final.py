import argparse
import copy
import sys

import numpy as np

from benches import tx_final
from benches.tx_final import DELAYS_PS, PERIOD, SEED, SEGMENTS, UI, align, crossings, duty, edge_times
from benches.tx_final import eye_phase, simulate_started, voltage
from intrel import sim

# input capacitance a side of the main and tap predrivers at the balanced operating point,
# schematic, tt, from python3 benches/input_cap.py --corner tt (results/input-cap-tt.txt). The
# small-signal peak overstates the load of a full swing, so the tt figure is kept at every corner
# ("tx_final alone: bench and loads", section Input capacitance).
PREDRV_CIN = {"pre": 30.59e-15, "main": 76.75e-15, "post": 30.59e-15}
CK5O_LOAD_CIN = 3.15e-15

# wire estimates between blocks (top/drive.spice), and the tree's own on ck5_p (top/tree.spice)
WIRES = {"pre": 10e-15, "main": 10e-15, "post": 10e-15, "ck5o": 20e-15 + 10e-15}

# The mux outputs, their edges and the select clock duty are settled by 1 ns, and the duty then
# drifts by under 0.1 % to 4 ns as the hbts warm, so the runs are shorter than tx_final.py's.
SETTLE = 1.2e-9
DUTY_STOP = 2.5e-9
BITS = 24

# sections of the tx_final bench that stand for the real loads
REPLACED = ("ck5o into", "predrivers")


def bench_sections(ctx, *args, **options):
    """tx_final.deck split at its comment labels, as (label, lines), and its control block.

    The deck is made with no header or netlist, so that only the bench's own labels split it.
    """
    bare = copy.copy(ctx)
    bare.header = bare.netlist = ""
    text = tx_final.deck(bare, *args, **options)
    body, control = text.split("\n.control\n", 1)
    sections = [("supplies", [])]
    for line in body.splitlines()[1:]:
        if line.startswith("* "):
            sections.append((line[2:], []))
        sections[-1][1].append(line)
    return sections, ".control\n" + control


def pick(sections, prefix):
    found = [lines for label, lines in sections if label.startswith(prefix)]
    if len(found) != 1:
        raise ValueError(f"the tx_final bench has {len(found)} sections labelled '{prefix}'")
    return found[0]


def loads(predrv=PREDRV_CIN, ck5o=CK5O_LOAD_CIN):
    """Load capacitors a side; PREDRV None keeps the bench's real predrivers on the mux outputs."""
    lines = ["* loads a side, input capacitance and wire"]
    for segment in SEGMENTS if predrv is not None else ():
        for side in "pn":
            lines.append(f"cload_{segment}{side} {segment}_{side} 0 {predrv[segment] + WIRES[segment]:.4g}")
    for side in "pn":
        lines.append(f"cload_ck5o{side} ck5o_{side} 0 {ck5o + WIRES['ck5o']:.4g}")
    return "\n".join(lines)


def deck(ctx, code, stop, even=None, odd=None, first_edge=0.0, save=(), predrivers=False, start=None):
    sections, control = bench_sections(ctx, code, stop, even, odd, first_edge, save)
    replaced = REPLACED[:1] if predrivers else REPLACED
    for prefix in REPLACED:
        pick(sections, prefix)
    kept = [line for label, lines in sections if not label.startswith(replaced) for line in lines]
    load = loads(predrv=None) if predrivers else loads()
    title = "tx_final into predrivers testbench" if predrivers else "tx_final alone testbench"
    return "\n".join([title, ctx.header, ctx.netlist, *kept, load, start or "", control])


# figures

def skew(time, clocks, start):
    """Largest spread of the mean edge times of the segment clocks against main, over both edges."""
    spreads = []
    for rising in (True, False):
        marks = {s: crossings(time, clocks[s], rising) for s in SEGMENTS}
        marks = {s: m[m > start] for s, m in marks.items()}
        count = min(len(m) for m in marks.values())
        if count < 2:
            raise ValueError("segment clocks do not toggle")
        means = [np.mean(marks[s][:count] - marks["main"][:count]) for s in SEGMENTS]
        spreads.append(max(means) - min(means))
    return max(spreads)


def ck5o_phase(time, wave, start):
    """Circular mean of the rising crossings modulo the clock period."""
    rise = crossings(time, wave, True)
    rise = rise[rise > start]
    if len(rise) < 2:
        raise ValueError("ck5o does not toggle")
    angle = 2 * np.pi * (rise % PERIOD) / PERIOD
    return (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) / (2 * np.pi) * PERIOD


def average(time, wave, start):
    keep = time > start
    t = time[keep]
    return float(np.trapezoid(wave[keep], t) / (t[-1] - t[0]))


def mux_bits(data, even, odd, start):
    """Bit misses, latency, bits compared and 20 to 80 % edges of the three mux outputs after START."""
    time = data["time"]
    waves = {s: voltage(data, f"{s}_p") - voltage(data, f"{s}_n") for s in SEGMENTS}
    centre = eye_phase(time, waves["main"], start) + UI / 2
    first = int(np.ceil((start - centre) / UI))
    last = int(np.floor((time[-1] - centre) / UI)) - 1
    centres = centre + UI * np.arange(first, last + 1)
    sampled = {s: (np.interp(centres, time, waves[s]) > 0).astype(int) for s in SEGMENTS}
    misses, latency, compared = align(sampled, np.ravel(np.column_stack([even, odd])), first)
    edges = {s: edge_times(time, waves[s], sampled[s], centres) for s in SEGMENTS}
    return misses, latency, compared, edges


# runs

SIGNALS = ["ck5o_p", "ck5o_n", "clk5_p", "clk5_n", "ck_srcp", "ck_srcn", "i(vcc)", "i(vdd)"] + [
    node for s in SEGMENTS for node in (f"{s}_p", f"{s}_n", f"x1.select_{s}_p", f"x1.select_{s}_n")
]


def duty_run(ctx, code, predrivers=False):
    data = simulate_started(ctx, f"duty{code}",
                            lambda start: deck(ctx, code, DUTY_STOP, save=SIGNALS, predrivers=predrivers, start=start),
                            lambda: deck(ctx, 32, DUTY_STOP, save=SIGNALS, predrivers=predrivers))
    time = data["time"]
    select = voltage(data, "x1.select_main_p") - voltage(data, "x1.select_main_n")
    ck5o = voltage(data, "ck5o_p") - voltage(data, "ck5o_n")
    return duty(time, select, SETTLE), duty(time, ck5o, SETTLE), ck5o_phase(time, ck5o, SETTLE)


def data_run(ctx, delay, even, odd, phase, predrivers=False):
    first_edge = phase + delay * 1e-12
    stop = first_edge + (BITS + 1) * PERIOD
    data = simulate_started(ctx, f"data{delay}",
                            lambda start: deck(ctx, 32, stop, even, odd, first_edge, SIGNALS, predrivers, start),
                            lambda: deck(ctx, 32, DUTY_STOP, save=SIGNALS, predrivers=predrivers))
    time = data["time"]

    misses, latency, compared, edges = mux_bits(data, even, odd, SETTLE)

    clocks = {s: voltage(data, f"x1.select_{s}_p") - voltage(data, f"x1.select_{s}_n") for s in SEGMENTS}
    spread = skew(time, clocks, SETTLE)

    # whole periods at the end, clock source current into the terminations taken out of vcc's
    cycles = int((time[-1] - SETTLE) / PERIOD)
    start = time[-1] - cycles * PERIOD
    into = (data["v(ck_srcp)"] - data["v(clk5_p)"] + data["v(ck_srcn)"] - data["v(clk5_n)"]) / 50
    vcc_current = average(time, -data["i(vcc)"] + into, start)
    vdd_current = average(time, -data["i(vdd)"], start)
    return misses, latency, compared, edges, spread, vcc_current, vdd_current


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir", default=str(sim.ROOT / "build" / "run" / "final"))
    parser.add_argument("--predrivers", action="store_true",
                        help="the real predrivers on the mux outputs, and only the code-32 and data runs")
    args = parser.parse_args()
    predrivers = args.predrivers
    ctx = sim.Context(args.corner, args.rundir, cells=["tx_final", "predrv"] if predrivers else ["tx_final"])

    figures = {}
    codes = (32,) if predrivers else (32, 0, 63)
    runs = sim.side_by_side([lambda c=c: duty_run(sim.subcontext(ctx, f"duty{c}"), c, predrivers) for c in codes])
    duties = {c: run[0] for c, run in zip(codes, runs)}
    _, ck5o_duty, phase = runs[0]
    figures["ck5o_duty_pct"] = ck5o_duty
    figures["ck5o_phase_ps"] = phase * 1e12
    figures["duty_pct"] = duties[32]
    if not predrivers:
        figures["duty_code0_pct"] = duties[0]
        figures["duty_code63_pct"] = duties[63]
        figures["duty_min_pct"] = min(duties[0], duties[63])
        figures["duty_max_pct"] = max(duties[0], duties[63])

    rng = np.random.default_rng(SEED)
    patterns = [(rng.integers(0, 2, BITS), rng.integers(0, 2, BITS)) for _ in DELAYS_PS]
    runs = sim.side_by_side([
        lambda d=d, p=p: data_run(sim.subcontext(ctx, f"data{d}"), d, p[0], p[1], phase, predrivers)
        for d, p in zip(DELAYS_PS, patterns)
    ])
    edges = {s: np.concatenate([run[3][s] for run in runs]) for s in SEGMENTS}
    if any(len(e) == 0 or not np.all(np.isfinite(e)) for e in edges.values()):
        raise SystemExit("no mux edges to measure")
    for delay, run in zip(DELAYS_PS, runs):
        figures[f"latency_ui_{delay}ps"] = run[1]
    figures["final_errors"] = sum(run[0] for run in runs)
    figures["final_bits"] = sum(run[2] for run in runs)
    figures["mux_edge_ps"] = float(np.mean(edges["main"])) * 1e12
    figures["mux_edge_max_ps"] = max(float(np.max(e)) for e in edges.values()) * 1e12
    figures["segment_skew_ps"] = max(run[4] for run in runs) * 1e12
    figures["tx_final_vcc_ma"] = float(np.mean([run[5] for run in runs])) * 1e3
    figures["tx_final_vdd_ma"] = float(np.mean([run[6] for run in runs])) * 1e3

    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    for segment in SEGMENTS:
        e = edges[segment] * 1e12
        print(f"# {segment} mux edge {np.mean(e):.2f} ps mean, {np.max(e):.2f} ps largest, {len(e)} edges")
    for path, seconds in sim.RUN_CPU.items():
        print(f"# ngspice cpu {seconds:.0f} s in {path.rsplit('/', 2)[-1]}")
    print(f"# ngspice cpu {sum(sim.RUN_CPU.values()):.0f} s in all")


if __name__ == "__main__":
    try:
        main()
    except sim.SimulationError as failure:
        print(f"simulation failed: {failure}", file=sys.stderr)
        sys.exit(1)
