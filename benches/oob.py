import argparse
import resource
import sys

import numpy as np

from benches import wake
from benches.wake import (CODES, EXIT_SETTLED, FIRST_EDGE, SEED, UI, WORD, boundary,
                          common_mode_step, control_source, moving_mean)
from intrel import drivedeck, prbs, sim, slicedeck
from intrel.drivedeck import data_source, term_codes

CELLS = drivedeck.CELLS

# burst sequencer of logic/rtl/line.sv, in 4 ns words
BURST_WORDS = 27
SHORT_GAP_WORDS = 27
LONG_GAP_WORDS = 80
BURSTS = 6
GAP_WORDS = {"comwake": SHORT_GAP_WORDS, "comreset": LONG_GAP_WORDS}

# The run opens in idle with dp_en high, as the line holds it once WAKE_WORDS have passed, so the
# coupling capacitors start at the idle common mode. The words before the first burst give the far
# end's common mode before any burst.
FIRST_BURST_WORD = 2
# dp_en falls one word after the last gap, and the run goes on two words more
DP_OFF_AFTER_GAP = 1
TAIL_WORDS = 2
STEP_LIMIT_PS = 4.0

# squelch on |txp - txn| or |rxp - rxn|, 100 mVppd, the middle of Serial ATA's 50 to 200 mVppd
THRESHOLD = 50e-3
# Threshold crossings closer than this belong to one burst. It spans the longest PRBS7 run of
# seven bits with room to spare, and is far shorter than a gap.
HOLD = 2e-9
# The gap's differential is read from one word after a burst's last crossing, which leaves out the
# tail of the channel's pulse response, up to 0.5 ns before the next burst's first crossing.
GAP_SETTLE = WORD
GAP_GUARD = 0.5e-9
# the far end's common mode before the first burst, read over the last 2 ns before it is sent
REFERENCE_SPAN = 2e-9
# common-mode step windows at the burst edges, as the wake bench reads idle exit and entry
START_SPAN = 4e-9 - EXIT_SETTLED
START_SETTLED = EXIT_SETTLED
END_SPAN = 3e-9
END_SETTLED = 1e-9
IDLE_RESIDUAL_LIMIT = 25e-3


def schedule(gap_words, bursts=BURSTS):
    """Word boundaries (start, end) of each burst, and the word at which dp_en falls."""
    period = BURST_WORDS + gap_words
    edges = [(FIRST_BURST_WORD + k * period, FIRST_BURST_WORD + k * period + BURST_WORDS) for k in range(bursts)]
    dp_off = FIRST_BURST_WORD + bursts * period + DP_OFF_AFTER_GAP
    return edges, dp_off


def stop_time(gap_words, bursts=BURSTS):
    return boundary(schedule(gap_words, bursts)[1] + TAIL_WORDS)


def sent_stream(edges, stop):
    """PRBS7 as the 4:2 rank sends it, held at zero while idle is high.

    The logic's pattern resets to PRBS7 and its generator runs on through idle, so each burst carries
    the part of the stream that falls in it. As in the wake bench, the bench has no pipeline, so the
    rank's outputs hold exactly while idle is high.
    """
    stream = prbs.prbs7(2 * int(stop / wake.PERIOD) + 4, seed=SEED)
    sending = np.zeros(stream.size, dtype=bool)
    for start, end in edges:
        first = int(round((boundary(start) - FIRST_EDGE) / UI))
        last = int(round((boundary(end) - FIRST_EDGE) / UI))
        sending[first:last] = True
    stream[~sending] = 0
    return stream


def deck(ctx, term_code, gap_words, bursts, options="", step_limit_ps=STEP_LIMIT_PS):
    vcc, vdd = ctx.vcc, ctx.vdd
    # the wake bench's clock source, started a quarter period early
    setup = slicedeck.Setup(codes=CODES, term_code=term_code, dcc_code=32, mode_long=True,
                            clock_start_ns=-0.25e9 / slicedeck.CLOCK_HZ)
    edges, dp_off = schedule(gap_words, bursts)
    stop = stop_time(gap_words, bursts)
    stream = sent_stream(edges, stop)
    even, odd = stream[0::2], stream[1::2]
    idle_changes = {}
    for start, end in edges:
        idle_changes[start] = 0
        idle_changes[end] = 1
    lines = [
        "oob testbench",
        ctx.header,
        ctx.netlist,
        f".include {sim.ROOT / 'channel' / 'long.spice'}",
        slicedeck.rails(setup),
        slicedeck.bias_input(setup),
        "vrx vrx 0 1.25",
        f"vrxrail vrxrail 0 {vcc}",
    ]

    lines.append("* 5 GHz clock through 50 ohm")
    lines.append(slicedeck.clock_input(setup))

    lines.append("* idle and data-path enable")
    lines.append(control_source("idle", "idle", 1, idle_changes, vdd))
    lines.append(control_source("dpen", "dp_en", 1, {dp_off: 0}, vdd))
    lines.append(slicedeck.code_sources(ctx, setup))

    lines.append("* e and o from the 4:2 rank")
    lines.append(data_source("e", "e_p", "e_n", even, FIRST_EDGE, vcc))
    lines.append(data_source("o", "o_p", "o_n", odd, FIRST_EDGE, vcc))

    lines.append(drivedeck.drive_include(ctx))

    lines.append("* long channel and far-end receiver")
    lines.append("xchan txp txn rxp rxn channel_long")
    lines.append("xrxpadp rxp vrxrail 0 pad\nxrxpadn rxn vrxrail 0 pad")
    lines.append("rrxp rxp vrx 50\nrrxn rxn vrx 50")

    lines.append(f".options method=gear reltol=1e-3 {options}")
    lines.append(".control\nset num_threads=1")
    # only the measured nodes, which keeps a 2.6 us run's raw file small
    lines.append("save v(txp) v(txn) v(rxp) v(rxn) v(idle) v(dp_en)")
    lines.append(f"tran 2p {stop * 1e9:.4f}n 0 {step_limit_ps:g}p")
    lines.append("write oob.raw\n.endc\n.end\n")
    return "\n".join(lines)


def bursts_seen(time, diff, threshold=THRESHOLD, hold=HOLD):
    """(first, last) threshold crossing of |DIFF| of each burst, with stretches under the threshold
    shorter than HOLD taken as part of the burst.

    A burst that runs into either end of the run cannot be timed, and fails.
    """
    time, diff = np.asarray(time, dtype=float), np.asarray(diff, dtype=float)
    if time.ndim != 1 or time.shape != diff.shape or time.size < 2:
        raise sim.SimulationError("the differential and its time axis do not match")
    if not np.all(np.isfinite(diff)) or not np.all(np.diff(time) > 0):
        raise sim.SimulationError("the differential holds a value that is not finite or time that does not rise")
    level = np.abs(diff) - threshold
    if level[0] > 0 or level[-1] > 0:
        raise sim.SimulationError("a burst runs into the edge of the run")
    above = level > 0
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if rises.size == 0:
        return []

    def cross(index):
        return time[index] - level[index] * (time[index + 1] - time[index]) / (level[index + 1] - level[index])

    starts, ends = cross(rises), cross(falls)
    splits = np.nonzero(starts[1:] - ends[:-1] > hold)[0]
    firsts = np.concatenate([[0], splits + 1])
    lasts = np.concatenate([splits, [ends.size - 1]])
    return [(float(starts[a]), float(ends[b])) for a, b in zip(firsts, lasts)]


def lengths(spans):
    """Length of each burst and of each gap between two bursts."""
    bursts = [end - start for start, end in spans]
    gaps = [spans[k + 1][0] - spans[k][1] for k in range(len(spans) - 1)]
    return bursts, gaps


def gap_windows(spans, stop, settle=GAP_SETTLE, guard=GAP_GUARD):
    """Idle windows after each burst, the last one to STOP."""
    ends = [spans[k + 1][0] - guard for k in range(len(spans) - 1)] + [stop]
    windows = [(spans[k][1] + settle, ends[k]) for k in range(len(spans))]
    if any(end <= start for start, end in windows):
        raise sim.SimulationError("a gap is shorter than its settling time")
    return windows


def largest(time, wave, windows):
    """Largest |WAVE| within any of WINDOWS."""
    if not windows:
        raise sim.SimulationError("no window to read")
    return max(drivedeck.peak(time, wave, start, end) for start, end in windows)


def smallest_swing(time, wave, windows):
    """Smallest peak-to-peak of WAVE over WINDOWS."""
    if not windows:
        raise sim.SimulationError("no window to read")
    swings = []
    for start, end in windows:
        t, w = drivedeck.window(time, wave, start, end)
        swings.append(float(np.max(w) - np.min(w)))
    return min(swings)


def common_mode_deviation(time, common, reference, span):
    """Largest distance of the ui-averaged common mode within SPAN from its mean over REFERENCE."""
    if not np.all(np.isfinite(common)):
        raise sim.SimulationError("the common mode holds a value that is not finite")
    smooth_time, smooth = moving_mean(time, common, UI)
    level = drivedeck.mean(smooth_time, smooth, *reference)
    return drivedeck.peak(smooth_time, smooth - level, *span)


def edge_steps(time, common, edges):
    """Largest common-mode step, (mV, ns over threshold), at the burst starts and at the burst ends."""
    starts, ends = [], []
    for start, end in edges:
        s, e = boundary(start), boundary(end)
        starts.append(common_mode_step(time, common, (s, s + START_SPAN),
                                       (s + START_SPAN, s + START_SPAN + START_SETTLED)))
        ends.append(common_mode_step(time, common, (e, e + END_SPAN), (e + END_SPAN, e + END_SPAN + END_SETTLED)))
    return max(starts), max(ends)


def formatted(values, scale=1e9, digits=2):
    return " ".join(f"{scale * value:.{digits}f}" for value in values)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sequence", choices=sorted(GAP_WORDS), required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir")
    # a short piece for timing and step checks, never a recorded sequence
    parser.add_argument("--bursts", type=int, default=BURSTS)
    parser.add_argument("--step-limit-ps", type=float, default=STEP_LIMIT_PS)
    args = parser.parse_args()
    if not 1 <= args.bursts <= BURSTS:
        parser.error(f"--bursts must lie between 1 and {BURSTS}")
    folder = args.rundir or sim.ROOT / "build" / "run" / "oob" / f"{args.sequence}-{args.corner}"
    ctx = sim.Context(args.corner, folder, CELLS)
    gap_words = GAP_WORDS[args.sequence]

    (term_code,), ohms = term_codes(ctx, [50.0])

    edges, dp_off = schedule(gap_words, args.bursts)
    stop = stop_time(gap_words, args.bursts)
    attempt = drivedeck.run(ctx, "oob", lambda options: deck(ctx, term_code, gap_words, args.bursts,
                                                            options, args.step_limit_ps))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    raw = sim.read_raw(ctx.rundir / "oob.raw")
    time = np.real(raw["time"])
    if time[-1] < stop * (1 - 1e-6):
        raise sim.SimulationError(f"transient ended at {time[-1]:.4g} s")
    txp, txn = np.real(raw["v(txp)"]), np.real(raw["v(txn)"])
    rxp, rxn = np.real(raw["v(rxp)"]), np.real(raw["v(rxn)"])
    near, far = txp - txn, rxp - rxn

    near_spans = bursts_seen(time, near)
    far_spans = bursts_seen(time, far)
    print(f"sequence = {args.sequence}")
    print(f"term_code = {term_code}")
    print(f"term_ohm = {float(ohms[term_code]):.2f}")
    print(f"burst_words = {BURST_WORDS}")
    print(f"gap_words = {gap_words}")
    print(f"bursts_sent = {args.bursts}")
    print(f"near_bursts = {len(near_spans)}")
    print(f"far_bursts = {len(far_spans)}")
    if len(near_spans) != args.bursts or len(far_spans) != args.bursts:
        raise sim.SimulationError("the pads do not carry the bursts that were sent")

    far_bursts, far_gaps = lengths(far_spans)
    near_bursts, near_gaps = lengths(near_spans)
    burst_windows = list(far_spans)
    first_sent = boundary(edges[0][0])
    reference = (first_sent - REFERENCE_SPAN, first_sent)
    far_cm = common_mode_deviation(time, (rxp + rxn) / 2, reference, (first_sent, stop))
    start_step, end_step = edge_steps(time, (txp + txn) / 2, edges)

    print(f"threshold_mv = {1000 * THRESHOLD:.0f}")
    print(f"far_burst_ns = {formatted(far_bursts)}")
    print(f"far_gap_ns = {formatted(far_gaps)}")
    print(f"far_burst_min_ns = {1e9 * min(far_bursts):.2f}")
    print(f"far_burst_max_ns = {1e9 * max(far_bursts):.2f}")
    if far_gaps:
        print(f"far_gap_min_ns = {1e9 * min(far_gaps):.2f}")
        print(f"far_gap_max_ns = {1e9 * max(far_gaps):.2f}")
    print(f"near_burst_min_ns = {1e9 * min(near_bursts):.2f}")
    print(f"near_burst_max_ns = {1e9 * max(near_bursts):.2f}")
    if near_gaps:
        print(f"near_gap_min_ns = {1e9 * min(near_gaps):.2f}")
        print(f"near_gap_max_ns = {1e9 * max(near_gaps):.2f}")
    print(f"far_burst_ppd_min_mv = {1000 * smallest_swing(time, far, burst_windows):.1f}")
    print(f"near_gap_peak_mv = {1000 * largest(time, near, gap_windows(near_spans, stop)):.2f}")
    print(f"far_gap_peak_mv = {1000 * largest(time, far, gap_windows(far_spans, stop)):.2f}")
    print(f"idle_residual_limit_mv = {1000 * IDLE_RESIDUAL_LIMIT:.0f}")
    print(f"far_cm_deviation_mv = {1000 * far_cm:.2f}")
    print(f"burst_start_cm_step_mv = {1000 * start_step[0]:.2f}")
    print(f"burst_start_cm_step_ns = {1e9 * start_step[1]:.3f}")
    print(f"burst_end_cm_step_mv = {1000 * end_step[0]:.2f}")
    print(f"burst_end_cm_step_ns = {1e9 * end_step[1]:.3f}")
    print(f"dp_en_off_ns = {1e9 * (boundary(dp_off) - boundary(edges[-1][1]) - gap_words * WORD):.1f}")
    print(f"step_limit_ps = {args.step_limit_ps:g}")
    print(f"time_points = {time.size}")
    print(f"bits = {int(round(stop / UI))}")
    print(f"operating_point_attempts = {attempt}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as failure:
        print(f"oob bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
