"""Lane bench: the whole transistor slice sending PRBS7 through the long channel."""

import os

# scikit-rf's fit would otherwise take every core
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import blocks, wake
from intrel import measure, model, sim, slicedeck

UI = 100e-12
BIT_RATE = 1 / UI
WORD_S = 4e-9
# the window opens this long after idle falls: the tails settle within 1.6 ns of the exit and the
# swing within 1 % in 2 ns
EXIT_SETTLE_S = 3e-9
# words after the exit that the lane runs: the settling time, the latency (about 22 UI) and 127 bits
WINDOW_WORDS = 5
SHORT_CODES = {"pre": 0, "main": 31, "post": 0}


def sent_stream(time_s, raw, edges, vdd):
    """Words at the d pins, read 3 ns after each wclk rise, d[0] first."""
    bits = []
    for edge in edges:
        instant = edge + 3e-9
        if instant > time_s[-1]:
            break
        for k in range(40):
            bits.append(1 if np.interp(instant, time_s, raw[f"v(d{k})"]) > 0.5 * vdd else 0)
    return np.array(bits, dtype=np.uint8)


def far_leaving_idle(time_s, far, exit_s, window_instants, fraction=0.25):
    """First instant after the idle exit at which the far end moves by fraction of its level in the window."""
    level = float(np.median(np.abs(np.interp(window_instants, time_s, far))))
    after = np.flatnonzero((time_s > exit_s) & (np.abs(far) > fraction * level))
    if after.size == 0:
        raise RuntimeError("the far end never left idle")
    return float(time_s[after[0]])


def line_symbols(sent, instants, leaving_s):
    """Symbols the pads sent: +1 and -1 for bits sampled once the far end has left idle, 0 before."""
    symbols = 2.0 * np.asarray(sent, dtype=float) - 1
    symbols[np.asarray(instants) < leaving_s] = 0.0
    return symbols


def analyse(ctx, setup, raw, hbts, bits_wanted, pulses):
    time_s = raw["time"]
    edges = measure.rising_edges(time_s, raw["v(wclk)"], 0.5 * ctx.vdd)
    exits = measure.rising_edges(time_s, -raw["v(idle)"], -0.5 * ctx.vdd)
    if len(edges) < 4:
        raise RuntimeError(f"wclk gave {len(edges)} rising edges; the clock chain did not run")
    if len(exits) == 0:
        raise RuntimeError("idle never fell")
    sent = sent_stream(time_s, raw, edges, ctx.vdd)
    far = raw["v(rxp)"] - raw["v(rxn)"]

    start = exits[0] + EXIT_SETTLE_S
    count = int((time_s[-1] - start) / UI) - 1
    if count < bits_wanted:
        raise RuntimeError(f"only {count} UI recorded from {EXIT_SETTLE_S * 1e9:g} ns after idle exit")
    phase, offset, result = measure.align(time_s, far, sent, start, count, bits_wanted, UI)

    # the eye window opens half a UI before the matched phase, so the opening lies inside it
    expected = sent[offset:offset + bits_wanted]
    eye_start = start + (result.latency + phase - 0.5) * UI
    eye = measure.eye(time_s, far, eye_start, UI, expected)
    stop = start + (result.latency + bits_wanted) * UI
    energy = measure.energy_per_bit(
        time_s, measure.lane_supplies(raw, ctx.vcc, ctx.vdd), start + result.latency * UI, stop, BIT_RATE)

    # The model's eye for the same bits at the same codes, with the bits the pads sent before the
    # window: after the exit the slice's pipeline still sends the zero words that the logic held
    # during idle, and the tail of that run reaches into the window.
    far_units = model.far_end_units(model.check_pulses(pulses), model.channel_fit(setup.channel))
    far_pulse = model.combine(far_units, setup.codes)
    instants = start + (result.latency + phase + np.arange(sent.size) - offset) * UI
    symbols = line_symbols(sent, instants, far_leaving_idle(time_s, far, exits[0], instants[offset:offset + bits_wanted]))
    model_height, _ = model.stream_eye(far_pulse, symbols, offset, bits_wanted)
    periodic_height, _ = model.prbs_eye(far_pulse, bits=expected)
    window = (time_s >= exits[0]) & (time_s <= stop)

    # ngspice takes gnd as the ground node, so it has no vector of its own
    def volts(net):
        return raw[f"v({net})"][window] if net not in ("0", "gnd") else 0.0

    vce = {path: float(np.min(volts(c) - volts(e))) for path, c, e in hbts}
    weakest = min(vce, key=vce.get)
    print(f"smallest Vce while data runs: {weakest} {vce[weakest]:.3f} V", file=sys.stderr)
    # wclk can rise once while vdd ramps, before the clock starts
    started = edges[edges > setup.clock_start_ns * 1e-9]
    late = started[started > started[0] + 2 * WORD_S]
    bias = (raw["v(sbias)"][window] - raw["v(ibias)"][window]) / slicedeck.BIAS_RESISTOR
    return {
        "bit_errors": result.errors,
        "bits_compared": result.compared,
        "eye_height_mv": eye.height * 1e3,
        "eye_width_ui": eye.width_ui,
        "model_stream_eye_height_mv": model_height * 1e3,
        "model_periodic_eye_height_mv": periodic_height * 1e3,
        "model_eye_error_pct": 100 * abs(model_height - eye.height) / eye.height,
        "model_periodic_eye_error_pct": 100 * abs(periodic_height - eye.height) / eye.height,
        "energy_long_pj": energy * 1e12,
        "min_vce_v": vce[weakest],
        "latency_ui": result.latency,
        "eye_start_ns": eye_start * 1e9,
        "idle_exit_ns": exits[0] * 1e9,
        "wclk_edges": len(edges),
        "first_wclk_ns": (started[0] - setup.clock_start_ns * 1e-9) * 1e9,
        "wclk_period_ns": float(np.mean(np.diff(late))) * 1e9,
        "window_end_ns": stop * 1e9,
        "ibias_ua": float(np.mean(bias)) * 1e6,
    }


def run_cpu(folder, name=None):
    """CPU seconds of the ngspice runs made in folder (of the one called name, if given)."""
    folder = str(folder)
    return sum(cpu for deck, cpu in sim.RUN_CPU.items()
               if str(Path(deck).parent) == folder and (name is None or Path(deck).stem == name))


def saves(hbts):
    nets = {"wclk", "idle", "done", "rxp", "rxn", "txp", "txn", "ibias", "sbias"}
    nets.update(f"d{k}" for k in range(40))
    for _, collector, emitter in hbts:
        nets.update((collector, emitter))
    nets -= {"0", "gnd"}
    return [f"v({n})" for n in sorted(nets)] + ["i(vvcc)", "i(vvdd)"]


def report(ctx, figures, cpu_settle, cpu_lane, lane_s):
    """Print the figures, and keep them with the run costs in the run folder for the comparison."""
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    print("\n".join(lines))
    costs = [f"cpu_settle_s = {cpu_settle:.6g}", f"cpu_lane_s = {cpu_lane:.6g}", f"lane_ns = {lane_s * 1e9:.6g}"]
    (ctx.rundir / "figures.txt").write_text("\n".join(costs + lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir")
    parser.add_argument("--bits", type=int, default=127)
    parser.add_argument("--stop-ns", type=float, default=64.0, help="bound on the lane's own run")
    parser.add_argument("--reference", action="store_true",
                        help="2 ps step, Sparse and trtol 1, for comparison with the lane")
    # single changes against the reference
    parser.add_argument("--step-ps", type=float)
    parser.add_argument("--max-step-ps", type=float)
    parser.add_argument("--solver", choices=["klu", "sparse"])
    parser.add_argument("--method", choices=["trap", "gear"])
    parser.add_argument("--trtol", type=float)
    parser.add_argument("--settle-ns", type=float, default=slicedeck.SETTLE_NS,
                        help="length of the settling run that gives the pads' start levels")
    parser.add_argument("--hold-ns", type=float, default=slicedeck.CLOCK_HOLD_NS,
                        help="time from power-up to the first clock edge in the lane")
    parser.add_argument("--no-modes", action="store_true", help="leave out the short-mode energy runs")
    args = parser.parse_args()

    default_dir = "lane-reference" if args.reference else "lane"
    rundir = args.rundir or sim.ROOT / "build" / "run" / default_dir / args.corner
    ctx = sim.Context(args.corner, rundir, blocks.CELLS)
    setup = slicedeck.Setup(stop_ns=args.stop_ns)
    if args.reference:
        setup = slicedeck.Setup(stop_ns=args.stop_ns, step_ps=2.0, max_step_ps=None, solver="sparse", trtol=1.0)
    for name in ("step_ps", "max_step_ps", "solver", "method", "trtol"):
        if getattr(args, name) is not None:
            setattr(setup, name, getattr(args, name))

    # the codes that the logic finds on the model, from this run's own block simulations
    trained, codes, _, pulses = blocks.training(ctx, checks=False)
    setup.codes = {tap: codes[f"{tap}_code"] for tap in model.TAPS}
    setup.term_code, setup.dcc_code = codes["term_code"], codes["dcc_code"]
    for name in ("term_code", "dcc_code", "pre_code", "main_code", "post_code"):
        print(f"{name} = {codes[name]}")
    cpu_training = blocks.cpu_seconds()
    print(f"cpu_training_s = {cpu_training:.6g}", flush=True)

    hbts = slicedeck.hbt_nets(ctx.netlist)

    # from power-up with the clock held while the bias settles, idle falling at the first word that
    # the logic's wake lead allows; thermal nodes, pads and channel start at their settled values
    setup.power_up = True
    setup.clock_start_ns = args.hold_ns
    setup.stop_ns += args.hold_ns
    setup.idle_exit_word = slicedeck.idle_exit_word(args.hold_ns)
    setup.done_word = setup.idle_exit_word + WINDOW_WORDS
    slicedeck.write_word_files(ctx.rundir, setup)

    # The short-mode energy is read only where a locked row reads it. Its two runs of the final
    # muxes and driver need only the codes, so they run beside the lane, one at a time, on a core
    # that no other run holds, while the settling run and the lane keep the bench's own core; once
    # the lane has ended, the own core is theirs too.
    modes = not args.no_modes and ctx.corner in sim.figure_corners("lane.energy_short_pj")
    lane_over = threading.Event()

    def mode_runs():
        with sim.background_runs(until=lane_over):
            return (wake.active_power(sim.subcontext(ctx, "modes_long"), setup.term_code, setup.codes, True),
                    wake.active_power(sim.subcontext(ctx, "modes_short"), setup.term_code, SHORT_CODES, False))

    with ThreadPoolExecutor(max_workers=1) as pool:
        mode_powers = pool.submit(mode_runs) if modes else None
        try:
            settle_time, settle_nodes = slicedeck.settling_run(ctx, setup, args.settle_ns)
            initial = slicedeck.warm_state(settle_nodes, setup.channel)
            sim.run(slicedeck.deck(ctx, setup, saves(hbts), initial=initial), ctx.rundir, "lane")
        finally:
            lane_over.set()
        long_power, short_power = mode_powers.result() if modes else (None, None)
    cpu_settle = run_cpu(ctx.rundir / "settle")
    cpu_lane = run_cpu(ctx.rundir, "lane")
    raw = sim.read_raw(ctx.rundir / "slice.raw")
    lane_s = raw["time"][-1]

    # printed first, so that a lane whose clock never started still shows its cost
    lane_ui = (args.settle_ns * 1e-9 + lane_s) / UI
    print(f"cpu_settle_s = {cpu_settle:.6g}")
    print(f"cpu_lane_s = {cpu_lane:.6g}")
    print(f"lane_ns = {lane_s * 1e9:.6g}")
    print(f"cpu_lane_s_per_ui = {(cpu_settle + cpu_lane) / lane_ui:.6g}", flush=True)

    figures = analyse(ctx, setup, raw, hbts, args.bits, pulses)

    # nodes of the settling run that were still moving when the window opened
    late = slicedeck.slow_nodes(settle_time, settle_nodes, figures["eye_start_ns"] * 1e-9)
    for net, value, final in late[:20]:
        print(f"not settled when the window opens: {net} {value:.4f} V, {final:.4f} V settled", file=sys.stderr)
    figures["unsettled_nodes"] = len(late)
    figures["model_choice_eye_height_mv"] = trained["model_eye_height_mv"]

    if modes:
        # short mode: the long-mode figure less the saving that the final muxes and driver show
        figures["mode_saving_mw"] = (long_power - short_power) * 1e3
        figures["energy_short_pj"] = figures["energy_long_pj"] - (long_power - short_power) / BIT_RATE * 1e12

    # every UI of the settling, lane and mode runs; the block runs count in cpu_s only
    cpu = blocks.cpu_seconds()
    simulated = args.settle_ns * 1e-9 + lane_s + (2 * wake.boundary(wake.POWER_WORD) if modes else 0.0)
    figures["cpu_training_s"] = cpu_training
    figures["cpu_modes_s"] = run_cpu(ctx.rundir / "modes_long") + run_cpu(ctx.rundir / "modes_short")
    figures["cpu_s"] = cpu
    figures["simulated_ui"] = simulated / UI
    figures["cpu_s_per_ui"] = cpu / (simulated / UI)
    report(ctx, figures, cpu_settle, cpu_lane, lane_s)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, RuntimeError, ValueError, KeyError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
