import argparse
import resource
import sys

import numpy as np

from benches.driver import term_codes
from benches.tx_final import PERIOD, data_source
from intrel import netlist, prbs, sim, slicedeck

CELLS = ["tx_final", "predrv", "driver", "term", "pad", "bias"]
CODES = {"pre": 2, "main": 40, "post": 8}
UI = 100e-12
WORD = 20 * PERIOD
# the data's first edge, half a clock period after the clock's first crossing at time zero
FIRST_EDGE = 100e-12
START = FIRST_EDGE + 5 * PERIOD
CONTROL_EDGE = 50e-12
SETTLE = 2e-9
ECHO = 5e-9
AFTER_EXIT = 3e-9
SEED = 0x5B
TREE_TAIL_UNITS = 172
TREE_TAIL_DRAIN = 0.7
VALID_FRACTION = 0.5
VALID_BITS_AFTER = 10

# 1 gohm shunts on every node are kept as a second try, because an earlier clock buffer put a nan
# in an hbt self-heating node at two mismatch seeds; they break ff_cold, which converges without them
OPERATING_POINT_OPTIONS = ("", "rshunt=1e9")

# the kit's mismatch sections, which signoff's headers for mismatch samples name
MISMATCH = "_mismatch"

# word boundaries, counted from START
# the run opens in idle so that the ac-coupling capacitors start at the idle common mode,
# and dp_en returns one word before idle falls so that the data path wakes behind the idle pairs
ACTIVE_WORD = 0
ENTRY_WORD = 2
WAKE_WORD = 4
EXIT_WORD = 5
# the mode runs stop after the first active word: its last 2 ns gave the mode saving within
# 0.07 mW (0.13 %) of the 6 ns of both active words at tt
POWER_WORD = ACTIVE_WORD + 1


def boundary(word):
    return START + word * WORD


def control_source(name, node, initial, changes, vdd):
    """cmos control through 200 ohm, switched at word boundaries"""
    points = [(0.0, initial)]
    for word in sorted(changes):
        t = boundary(word)
        points += [(t, points[-1][1]), (t + CONTROL_EDGE, changes[word])]
    text = " ".join(f"{t * 1e12:.1f}p {vdd if high else 0}" for t, high in points)
    return f"v{name} {name}_src 0 pwl({text})\nr{name} {name}_src {node} 200"


def bias_instance(ctx):
    """The bias cell on its own port names."""
    ports, _ = netlist.subcircuits(ctx.netlist)["bias"]
    return f"xbias {' '.join('0' if port == 'gnd' else port for port in ports)} bias"


def deck(ctx, term_code, stop, options="", codes=CODES, mode_long=True):
    vcc, vdd = ctx.vcc, ctx.vdd
    # The slice's clock source, which sets no breakpoints (doc/notes/idle-step-limit.md). It
    # starts a quarter period early, so that the operating point sees both clock inputs at their
    # mean and the first crossing comes at time zero (doc/notes/idle-mismatch-op.md).
    setup = slicedeck.Setup(codes=codes, term_code=term_code, dcc_code=32, mode_long=mode_long,
                            clock_start_ns=-0.25e9 / slicedeck.CLOCK_HZ)
    stream = prbs.prbs7(2 * int(stop / PERIOD) + 4, seed=SEED)
    even, odd = stream[0::2], stream[1::2]
    lines = [
        "idle testbench",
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
    lines.append(control_source("dpen", "dp_en", 1, {ENTRY_WORD: 0, WAKE_WORD: 1}, vdd))
    lines.append(slicedeck.code_sources(ctx, setup))

    lines.append("* e and o from the 4:2 rank")
    lines.append(data_source("e", "e_p", "e_n", even, FIRST_EDGE, vcc))
    lines.append(data_source("o", "o_p", "o_n", odd, FIRST_EDGE, vcc))

    lines.append(bias_instance(ctx))

    lines.append("* tail units of the tree on nbl_dp, drains held at their operating level")
    lines.append(f"vtreetail treetail 0 {TREE_TAIL_DRAIN}")
    lines.append(
        f"xtreetail treetail nbl_dp 0 0 sg13_lv_nmos w=8u l=0.5u m={TREE_TAIL_UNITS} "
        "ad=2.72p as=2.72p pd=16.68u ps=16.68u"
    )
    dcc = " ".join(f"dcc{k}" for k in range(6))
    lines.append(
        "xfinal clk5_p clk5_n ck5o_p ck5o_n e_p e_n o_p o_n pre_p pre_n main_p main_n post_p post_n "
        f"{dcc} vcc vdd 0 nbl_clk nbh_clk nbl_dp nbl_tap tx_final"
    )
    lines.append("xprdpre pre_p pre_n dpre_p dpre_n vcc 0 nbl_tap nbh_clk predrv")
    lines.append("xprdmain main_p main_n dmain_p dmain_n vcc 0 nbl_dp nbh_clk predrv")
    lines.append("xprdpost post_p post_n dpost_p dpost_n vcc 0 nbl_tap nbh_clk predrv")
    pre = " ".join(f"pre{k}" for k in range(3))
    main = " ".join(f"main{k}" for k in range(6))
    post = " ".join(f"post{k}" for k in range(4))
    lines.append(
        f"xdrv dpre_p dpre_n dmain_p dmain_n dpost_p dpost_n dtxp dtxn idle mode_long {pre} {main} {post} "
        "vcc vdd 0 nbl_drv nbh_clk nbh_tap nbh_idle driver"
    )
    lines.append("vsensep txp dtxp 0\nvsensen txn dtxn 0")
    tbits = " ".join(f"t{k}" for k in range(5))
    lines.append(f"xtermp txp repp {tbits} vcc vdd 0 term\nxtermn txn repn {tbits} vcc vdd 0 term")
    lines.append("xpadp txp vcc 0 pad\nxpadn txn vcc 0 pad")

    lines.append("* ck5o into div2, two follower bases a side")
    hv_unit = "sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u"
    for side in "pn":
        for k in range(2):
            lines.append(f"xlq{side}{k} vcc ck5o_{side} lf{side}{k} 0 npn13G2 nx=1")
            lines.append(f"xlm{side}{k} lf{side}{k} nbh_clk 0 0 {hv_unit}")

    lines.append("* wire loads between blocks, as in the slice")
    for net, load in (("ck5o", "20f"), ("pre", "10f"), ("main", "10f"), ("post", "10f"),
                      ("dpre", "10f"), ("dmain", "10f"), ("dpost", "10f")):
        for side in "pn":
            lines.append(f"xcw_{net}{side} {net}_{side} 0 cparasitic c={load}")
    lines.append("xcw_txp txp 0 cparasitic c=20f\nxcw_txn txn 0 cparasitic c=20f")

    lines.append("* long channel and far-end receiver")
    lines.append("xchan txp txn rxp rxn channel_long")
    lines.append("xrxpadp rxp vrxrail 0 pad\nxrxpadn rxn vrxrail 0 pad")
    lines.append("rrxp rxp vrx 50\nrrxn rxn vrx 50")

    lines.append(f".options method=gear reltol=1e-3 {options}")
    lines.append(".control\nset num_threads=1")
    lines.append("save v(txp) v(txn) i(vsensep) i(vsensen) v(idle) v(dp_en) v(rxp) v(rxn) i(vvcc) i(vvdd) v(nbh_clk)")
    # a 4 ps step limit halves the cost of the default 2 ps, and 12 ps failed with timestep too small
    lines.append(f"tran 2p {stop * 1e9:.4f}n 0 4p")
    lines.append("write idle.raw\n.endc\n.end\n")
    return "\n".join(lines)


def mean(time, wave, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise sim.SimulationError("too few time points in a measuring window")
    t, w = time[keep], wave[keep]
    return float(np.trapezoid(w, t) / (t[-1] - t[0]))


def peak(time, wave, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise sim.SimulationError("too few time points in a measuring window")
    return float(np.max(np.abs(wave[keep])))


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


def active_power(ctx, term_code, codes, mode_long):
    """Mean supply power of the final muxes, predrivers and driver over the first active word, once settled."""
    stop = boundary(POWER_WORD)
    name = "modes_long" if mode_long else "modes_short"
    run(ctx, name, lambda options: deck(ctx, term_code, stop, options, codes, mode_long))
    raw = sim.read_raw(ctx.rundir / "idle.raw")
    time = np.real(raw["time"])
    power = -(ctx.vcc * np.real(raw["i(vvcc)"]) + ctx.vdd * np.real(raw["i(vvdd)"]))
    return mean(time, power, boundary(ACTIVE_WORD) + SETTLE, stop)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    ctx = sim.Context(args.corner, sim.ROOT / "build" / "run" / "idle" / args.corner, CELLS)

    (term_code,), ohms = term_codes(ctx, [50.0])
    term_ohm = float(ohms[term_code])

    # a mismatch sample is read for the residual and the common-mode shift alone, so it stops
    # when the idle window closes; the corners run on through wake and exit
    sample = MISMATCH in ctx.header
    stop = boundary(WAKE_WORD) if sample else boundary(EXIT_WORD) + AFTER_EXIT
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    attempt = run(ctx, "idle", lambda options: deck(ctx, term_code, stop, options))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    raw = sim.read_raw(ctx.rundir / "idle.raw")
    time = np.real(raw["time"])
    txp, txn = np.real(raw["v(txp)"]), np.real(raw["v(txn)"])
    diff, common = txp - txn, (txp + txn) / 2
    leg = np.real(raw["i(vsensep)"] + raw["i(vsensen)"]) / 2
    if time[-1] < stop * (1 - 1e-6):
        raise sim.SimulationError(f"transient ended at {time[-1]:.4g} s")

    # the idle window opens after the far-end echo of the last active bits, twice the 2 ns flight delay
    active = (boundary(ACTIVE_WORD) + SETTLE, boundary(ENTRY_WORD))
    idle = (boundary(ENTRY_WORD) + ECHO, boundary(WAKE_WORD))
    wake = (boundary(WAKE_WORD), boundary(EXIT_WORD))
    shift = (mean(time, leg, *active) - mean(time, leg, *idle)) * term_ohm
    # averaged over one UI, so the crossing spikes of bits still in flight at entry are left out
    smooth_time, smooth_common = moving_mean(time, common, UI)
    excursion = peak(smooth_time, smooth_common - mean(time, common, *active), boundary(ENTRY_WORD), boundary(WAKE_WORD))

    print(f"term_code = {term_code}")
    print(f"term_ohm = {term_ohm:.2f}")
    print(f"residual_mv = {1000 * peak(time, diff, *idle):.2f}")
    print(f"cm_shift_mv = {1000 * abs(shift):.2f}")
    print(f"cm_shift_signed_mv = {1000 * shift:.2f}")
    print(f"cm_entry_excursion_mv = {1000 * excursion:.2f}")
    clock_line = np.real(raw["v(nbh_clk)"])
    kick = peak(time, clock_line - mean(time, clock_line, *active), boundary(ENTRY_WORD), boundary(WAKE_WORD))
    print(f"nbh_clk_entry_mv = {1000 * kick:.2f}")
    print(f"pad_cm_active_v = {mean(time, common, *active):.4f}")
    print(f"pad_cm_idle_v = {mean(time, common, *idle):.4f}")
    print(f"active_peak_mv = {1000 * peak(time, diff, *active):.1f}")
    if not sample:
        stream = prbs.prbs7(2 * int(stop / PERIOD) + 4, seed=SEED)
        wake_time = valid_from(time, diff, stream, active, boundary(EXIT_WORD)) - (boundary(WAKE_WORD) + CONTROL_EDGE / 2)
        print(f"wake_ns = {1e9 * wake_time:.3f}")
        print(f"exit_glitch_mv = {1000 * peak(time, diff, *wake):.2f}")
        print(f"exit_peak_mv = {1000 * peak(time, diff, boundary(EXIT_WORD) + SETTLE, stop):.1f}")
    print(f"bits = {int(round(stop / UI))}")
    print(f"operating_point_attempts = {attempt}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as failure:
        print(f"idle bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
