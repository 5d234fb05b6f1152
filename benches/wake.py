import argparse
import resource
import sys

import numpy as np

from intrel import drivedeck, prbs, sim, slicedeck
from intrel.drivedeck import PERIOD, data_source, mean, peak, term_codes, window

CELLS = drivedeck.CELLS
CODES = {"pre": 2, "main": 40, "post": 8}
UI = 100e-12
WORD = 20 * PERIOD
# the data's first edge, half a clock period after the clock's first crossing at time zero
FIRST_EDGE = 100e-12
START = FIRST_EDGE + 5 * PERIOD
CONTROL_EDGE = 50e-12
SETTLE = 2e-9
AFTER_EXIT = 4e-9
SEED = 0x5B
VALID_FRACTION = 0.5
VALID_BITS_AFTER = 10

# word boundaries, counted from START
# The run opens in idle with dp_en high, so that the ac-coupling capacitors start at the idle common
# mode. Entry and exit then follow logic/rtl/line.sv word for word with power_down set: dp_en falls
# one word after idle rises, and idle falls LEAD_WORDS after dp_en rises, because the line is ready
# once dp_en has been high for WAKE_WORDS (6) words and leaves idle on the next word.
ACTIVE_WORD = 0
ENTRY_WORD = 2
DP_OFF_WORD = ENTRY_WORD + 1
WAKE_WORD = DP_OFF_WORD + 2
LEAD_WORDS = 7
EXIT_WORD = WAKE_WORD + LEAD_WORDS
# the mode runs stop after the first active word: its last 2 ns gave the mode saving within
# 0.07 mW (0.13 %) of the 6 ns of both active words at tt
POWER_WORD = ACTIVE_WORD + 1

# common-mode steps, read on the ui-averaged pad common mode
# 10 mV clears the 7.4 mV that the averaged common mode of active data moves at ff_cold
CM_STEP_THRESHOLD = 10e-3
ENTRY_SETTLED = 1e-9
EXIT_SETTLED = 1.5e-9
# the data path is awake once every predriver output is within 1 % of its level before the exit,
# averaged over a clock period so that the clock feedthrough on the held word is left out
READY_TOLERANCE = 0.01

# driver and predriver nodes and pair currents saved for the steering analysis
PROBE_NODES = [
    "xdrv.tm", "xdrv.dm", "xdrv.tpre", "xdrv.dp", "xdrv.tpost", "xdrv.dq", "xdrv.gm",
    "xdrv.bmp", "xdrv.bmn", "xdrv.bpp", "xdrv.bpn", "xdrv.bqp", "xdrv.bqn",
    "xdrv.vib", "xdrv.nib", "xdrv.idle_b", "xdrv.cep", "xdrv.cen", "xdrv.vcb",
    "xprdmain.tail", "xprdmain.mid", "xprdpre.tail", "xprdpost.tail",
    "main_p", "main_n", "nbl_dp", "nbl_tap", "nbh_tap", "nbh_idle", "nbl_drv",
]
PREDRIVER_OUTPUTS = {"pre": ("dpre_p", "dpre_n"), "main": ("dmain_p", "dmain_n"), "post": ("dpost_p", "dpost_n")}
PAIR_DEVICES = {
    "main_data": [f"xqm{side}{k}" for side in "pn" for k in range(1, 5)],
    "main_idle": [f"xqim{side}{k}" for side in "pn" for k in range(1, 9)],
    "pre_data": ["xqpp", "xqpn"],
    "pre_idle": [f"xqip{side}{k}" for side in "pn" for k in (1, 2)],
    "post_data": ["xqqp", "xqqn"],
    "post_idle": [f"xqiq{side}{k}" for side in "pn" for k in (1, 2)],
}
TAIL_SWITCHES = {"main": "xmtm", "pre": "xmtp", "post": "xmtq"}


def probe_saves():
    saves = [f"v({node})" for node in PROBE_NODES]
    saves += [f"v({node})" for pair in PREDRIVER_OUTPUTS.values() for node in pair]
    saves += [f"@q.xdrv.{device}.qnpn13g2[ic]" for devices in PAIR_DEVICES.values() for device in devices]
    saves += [f"@n.xdrv.{switch}.nsg13_hv_nmos[ids]" for switch in TAIL_SWITCHES.values()]
    return " ".join(saves)


def boundary(word):
    return START + word * WORD


def control_source(name, node, initial, changes, vdd):
    """cmos control through 200 ohm, switched at word boundaries"""
    levels = {boundary(word): vdd if high else 0.0 for word, high in changes.items()}
    points = drivedeck.steps(vdd if initial else 0.0, levels, CONTROL_EDGE)
    return f"v{name} {name}_src 0 {drivedeck.pwl(points)}\nr{name} {name}_src {node} 200"


def sent_stream(stop):
    """PRBS7 as the 4:2 rank sends it, with the zero word from idle entry until idle exit.

    While idle is high the logic holds d at zero. The bench has no pipeline, so the rank's outputs
    hold exactly while idle is high.
    """
    stream = prbs.prbs7(2 * int(stop / PERIOD) + 4, seed=SEED)
    first = int(round((boundary(ENTRY_WORD) - FIRST_EDGE) / UI))
    last = int(round((boundary(EXIT_WORD) - FIRST_EDGE) / UI))
    if first % 2:
        first += 1
    # a run that stops before idle entry, as the mode runs do, holds nothing
    if first <= stream.size:
        stream[first:last] = 0
    return stream


def deck(ctx, term_code, stop, options="", codes=CODES, mode_long=True):
    vcc, vdd = ctx.vcc, ctx.vdd
    # The slice's clock source, which sets no breakpoints (doc/notes/idle-step-limit.md). It
    # starts a quarter period early, so that the operating point sees both clock inputs at their
    # mean and the first crossing comes at time zero (doc/notes/idle-mismatch-op.md).
    setup = slicedeck.Setup(codes=codes, term_code=term_code, dcc_code=32, mode_long=mode_long,
                            clock_start_ns=-0.25e9 / slicedeck.CLOCK_HZ)
    stream = sent_stream(stop)
    even, odd = stream[0::2], stream[1::2]
    lines = [
        "wake testbench",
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
    lines.append(control_source("idle", "idle", 1, {ACTIVE_WORD: 0, ENTRY_WORD: 1, EXIT_WORD: 0}, vdd))
    lines.append(control_source("dpen", "dp_en", 1, {DP_OFF_WORD: 0, WAKE_WORD: 1}, vdd))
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
    lines.append("save v(txp) v(txn) i(vsensep) i(vsensen) v(idle) v(dp_en) v(rxp) v(rxn) i(vvcc) i(vvdd) v(nbh_clk)")
    lines.append(f"save {probe_saves()}")
    # a 4 ps step limit halves the cost of the default 2 ps, and 12 ps failed with timestep too small
    lines.append(f"tran 2p {stop * 1e9:.4f}n 0 4p")
    lines.append("write wake.raw\n.endc\n.end\n")
    return "\n".join(lines)


def moving_mean(time, wave, width):
    """Mean of WAVE over a window of WIDTH centred on each time point, where the window fits."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)])
    low, high = time - width / 2, time + width / 2
    fits = (low >= time[0]) & (high <= time[-1])
    if not np.any(fits):
        raise sim.SimulationError("the run is shorter than the averaging window")
    means = (np.interp(high, time, integral) - np.interp(low, time, integral)) / width
    return time[fits], means[fits]


def bit_phase(time, wave, start, stop):
    """Circular mean of the zero crossings between START and STOP, modulo one UI."""
    keep = (time >= start) & (time <= stop)
    t, w = time[keep], wave[keep]
    index = np.nonzero(np.sign(w[:-1]) * np.sign(w[1:]) < 0)[0]
    if len(index) < 4:
        raise sim.SimulationError("too few data crossings to find the bit phase")
    cross = t[index] - w[index] * (t[index + 1] - t[index]) / (w[index + 1] - w[index])
    angle = 2 * np.pi * (cross % UI) / UI
    return float((np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) / (2 * np.pi) * UI)


def valid_from(time, wave, stream, active, after):
    """Centre of the first bit after AFTER from which the pads carry the stream to the end of the run.

    The stream is aligned on the active window, where every bit must be right. A bit is valid when
    its sign is right and its level is at least VALID_FRACTION of the smallest active level.
    """
    start = bit_phase(time, wave, *active) + UI / 2
    centres = start + UI * np.arange(int((time[-1] - start) / UI) + 1)
    centres = centres[(centres >= time[0]) & (centres <= time[-1])]
    levels = np.interp(centres, time, wave)
    sent = np.asarray(stream)
    in_active = np.nonzero((centres >= active[0]) & (centres <= active[1]))[0]
    if len(in_active) < 20:
        raise sim.SimulationError("too few active bits to align the stream")
    lag = None
    for trial in range(0, min(int(in_active[0]), len(sent) - 1 - int(in_active[-1])) + 1):
        if np.all((levels[in_active] > 0) == (sent[in_active - trial] == 1)):
            lag = trial
            break
    if lag is None:
        raise sim.SimulationError("the active pad data matches the sent stream at no latency")
    threshold = VALID_FRACTION * float(np.min(np.abs(levels[in_active])))

    later = np.nonzero(centres > after)[0]
    later = later[later - lag < len(sent)]
    expected = np.where(sent[later - lag] == 1, 1.0, -1.0)
    good = expected * levels[later] >= threshold
    bad = np.nonzero(~good)[0]
    first = 0 if len(bad) == 0 else int(bad[-1]) + 1
    if len(later) - first < VALID_BITS_AFTER:
        raise sim.SimulationError("the pads carry no valid data by the end of the run")
    return float(centres[later[first]])


def crossing(time, wave, index, level):
    """Time at which WAVE passes LEVEL between samples INDEX and INDEX + 1."""
    t0, t1, w0, w1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return float(t0 + (level - w0) * (t1 - t0) / (w1 - w0))


def common_mode_step(time, common, span, settled, threshold=CM_STEP_THRESHOLD):
    """Peak distance of the ui-averaged common mode from its mean over SETTLED within SPAN, and how
    long the excursion that holds the peak stays above THRESHOLD.

    An excursion that runs into either end of SPAN cannot be timed, and fails.
    """
    if not np.all(np.isfinite(common)):
        raise sim.SimulationError("the common mode holds a value that is not finite")
    smooth_time, smooth = moving_mean(time, common, UI)
    level = mean(smooth_time, smooth, *settled)
    t, distance = window(smooth_time, np.abs(smooth - level), *span)
    top = int(np.argmax(distance))
    height = float(distance[top])
    if height <= threshold:
        return height, 0.0
    below = distance <= threshold
    before = np.nonzero(below[:top])[0]
    after = np.nonzero(below[top:])[0]
    if before.size == 0 or after.size == 0:
        raise sim.SimulationError("the common-mode step runs into the edge of its window")
    rise = crossing(t, distance, int(before[-1]), threshold)
    fall = crossing(t, distance, top + int(after[0]) - 1, threshold)
    return height, fall - rise


def settled_from(time, wave, start, final, tolerance=READY_TOLERANCE):
    """First time after START from which WAVE, averaged over one clock period, stays within TOLERANCE of
    its mean over FINAL up to the end of FINAL."""
    smooth_time, smooth = moving_mean(time, wave, PERIOD)
    level = mean(smooth_time, smooth, *final)
    if not np.isfinite(level) or abs(level) < 1e-3:
        raise sim.SimulationError("the settled level is too small to judge")
    t, w = window(smooth_time, smooth, start, final[1])
    outside = np.nonzero(np.abs(w - level) > tolerance * abs(level))[0]
    if outside.size == 0:
        raise sim.SimulationError("the wave is settled from the start, so its settling is not seen")
    last = int(outside[-1])
    if last == len(t) - 1 or t[last + 1] > final[0]:
        raise sim.SimulationError("the wave has not settled before its final window")
    return float(t[last + 1])


def active_power(ctx, term_code, codes, mode_long):
    """Mean supply power of the final muxes, predrivers and driver over the first active word, once settled."""
    stop = boundary(POWER_WORD)
    name = "modes_long" if mode_long else "modes_short"
    drivedeck.run(ctx, name, lambda options: deck(ctx, term_code, stop, options, codes, mode_long))
    raw = sim.read_raw(ctx.rundir / "wake.raw")
    time = np.real(raw["time"])
    power = -(ctx.vcc * np.real(raw["i(vvcc)"]) + ctx.vdd * np.real(raw["i(vvdd)"]))
    return mean(time, power, boundary(ACTIVE_WORD) + SETTLE, stop)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir")
    args = parser.parse_args()
    ctx = sim.Context(args.corner, args.rundir or sim.ROOT / "build" / "run" / "wake" / args.corner, CELLS)

    (term_code,), ohms = term_codes(ctx, [50.0])

    stop = boundary(EXIT_WORD) + AFTER_EXIT
    attempt = drivedeck.run(ctx, "wake", lambda options: deck(ctx, term_code, stop, options))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    raw = sim.read_raw(ctx.rundir / "wake.raw")
    time = np.real(raw["time"])
    txp, txn = np.real(raw["v(txp)"]), np.real(raw["v(txn)"])
    diff, common = txp - txn, (txp + txn) / 2
    if time[-1] < stop * (1 - 1e-6):
        raise sim.SimulationError(f"transient ended at {time[-1]:.4g} s")

    active = (boundary(ACTIVE_WORD) + SETTLE, boundary(ENTRY_WORD))
    lead = (boundary(WAKE_WORD), boundary(EXIT_WORD))
    # averaged over one UI, so the crossing spikes of bits still in flight at entry are left out
    smooth_time, smooth_common = moving_mean(time, common, UI)
    excursion = peak(smooth_time, smooth_common - mean(time, common, *active), boundary(ENTRY_WORD), boundary(WAKE_WORD))
    clock_line = np.real(raw["v(nbh_clk)"])
    kick = peak(time, clock_line - mean(time, clock_line, *active), boundary(ENTRY_WORD), boundary(WAKE_WORD))
    dp_en_rise = boundary(WAKE_WORD) + CONTROL_EDGE / 2
    valid = valid_from(time, diff, sent_stream(stop), active, boundary(EXIT_WORD))

    # entry settles before dp_en falls, exit by the end of the run
    entry_settled = (boundary(DP_OFF_WORD) - ENTRY_SETTLED, boundary(DP_OFF_WORD))
    entry_step = common_mode_step(time, common, (boundary(ENTRY_WORD), entry_settled[0]), entry_settled)
    exit_settled = (stop - EXIT_SETTLED, stop)
    exit_step = common_mode_step(time, common, (boundary(EXIT_WORD), exit_settled[0]), exit_settled)
    idle_level = mean(smooth_time, smooth_common, boundary(WAKE_WORD) - ENTRY_SETTLED, boundary(WAKE_WORD))
    dp_off_step = peak(smooth_time, smooth_common - idle_level, boundary(DP_OFF_WORD), boundary(WAKE_WORD))
    lead_level = mean(smooth_time, smooth_common, boundary(EXIT_WORD) - ENTRY_SETTLED, boundary(EXIT_WORD))
    dp_on_step = peak(smooth_time, smooth_common - lead_level, *lead)
    before_exit = (boundary(EXIT_WORD) - ENTRY_SETTLED, boundary(EXIT_WORD))
    ready = max(settled_from(time, np.real(raw[f"v({p})"]) - np.real(raw[f"v({n})"]), dp_en_rise, before_exit)
                for p, n in PREDRIVER_OUTPUTS.values())

    print(f"term_code = {term_code}")
    print(f"term_ohm = {float(ohms[term_code]):.2f}")
    print(f"wake_ns = {1e9 * (valid - dp_en_rise):.3f}")
    print(f"exit_valid_ns = {1e9 * (valid - boundary(EXIT_WORD) - CONTROL_EDGE / 2):.3f}")
    print(f"dp_en_lead_ns = {1e9 * (boundary(EXIT_WORD) - boundary(WAKE_WORD)):.1f}")
    print(f"data_path_ready_ns = {1e9 * (ready - dp_en_rise):.3f}")
    print(f"cm_entry_excursion_mv = {1000 * excursion:.2f}")
    print(f"entry_cm_step_mv = {1000 * entry_step[0]:.2f}")
    print(f"entry_cm_step_ns = {1e9 * entry_step[1]:.3f}")
    print(f"exit_cm_step_mv = {1000 * exit_step[0]:.2f}")
    print(f"exit_cm_step_ns = {1e9 * exit_step[1]:.3f}")
    print(f"dp_off_cm_step_mv = {1000 * dp_off_step:.2f}")
    print(f"dp_on_cm_step_mv = {1000 * dp_on_step:.2f}")
    print(f"nbh_clk_entry_mv = {1000 * kick:.2f}")
    print(f"exit_glitch_mv = {1000 * peak(time, diff, *lead):.2f}")
    print(f"exit_peak_mv = {1000 * peak(time, diff, boundary(EXIT_WORD) + SETTLE, stop):.1f}")
    print(f"active_peak_mv = {1000 * peak(time, diff, *active):.1f}")
    print(f"pad_cm_active_v = {mean(time, common, *active):.4f}")
    print(f"bits = {int(round(stop / UI))}")
    print(f"operating_point_attempts = {attempt}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as failure:
        print(f"wake bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
