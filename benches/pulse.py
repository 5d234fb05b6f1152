import argparse
import resource
import sys

import numpy as np

from benches import idle
from benches.driver import term_codes
from benches.tx_final import PERIOD, data_source
from intrel import model, sim, slicedeck

CELLS = ["tx_final", "predrv", "driver", "term", "pad", "bias"]
UI = 100e-12
STEP = 1e-12
FIRST_EDGE = 120e-12
PORT_OHMS = 50.0

# a few zeros, then a run of ones and a run of zeros, whose two edges give the step responses
# the operating point already holds the zeros at the pads, so the lead-in is short
LEAD_BITS = 3
RUN_BITS = 8
PRECURSOR_BITS = 3
SETTLED = 0.02

# unit responses come from three code sets that keep the 50-unit tail, and a fourth checks them
SOLVE_CODES = (
    {"pre": 0, "main": 50, "post": 0},
    {"pre": 7, "main": 43, "post": 0},
    {"pre": 0, "main": 35, "post": 15},
)
CHECK_CODES = {"pre": 4, "main": 38, "post": 8}
TAPS = model.TAPS


def stream():
    return np.array([0] * LEAD_BITS + [1] * RUN_BITS + [0] * (RUN_BITS + 2), dtype=np.uint8)


def deck(ctx, codes, term_code, options=""):
    vcc = ctx.vcc
    setup = slicedeck.Setup(codes=codes, term_code=term_code, dcc_code=32, mode_long=True)
    bits = stream()
    half, edge = PERIOD / 2, 40e-12
    stop = FIRST_EDGE + (len(bits) // 2 + 1) * PERIOD
    lines = [
        "driver pulse testbench",
        ctx.header,
        ctx.netlist,
        slicedeck.rails(setup),
        slicedeck.bias_input(setup),
    ]

    lines.append("* 5 GHz clock through 50 ohm")
    lines.append(f"vckp sckp 0 pulse({vcc} {vcc - 0.8} 0 {edge} {edge} {half - edge} {PERIOD})")
    lines.append(f"vckn sckn 0 pulse({vcc - 0.8} {vcc} 0 {edge} {edge} {half - edge} {PERIOD})")
    lines.append("rckp sckp clk5_p 50\nrckn sckn clk5_n 50")

    lines.append("* static controls and codes")
    lines.append("vidle sidle 0 0\nridle sidle idle 200")
    lines.append(f"vdpen sdpen 0 {ctx.vdd}\nrdpen sdpen dp_en 200")
    lines.append(slicedeck.code_sources(ctx, setup))

    lines.append("* e and o from the 4:2 rank")
    lines.append(data_source("e", "e_p", "e_n", bits[0::2], FIRST_EDGE, vcc))
    lines.append(data_source("o", "o_p", "o_n", bits[1::2], FIRST_EDGE, vcc))

    lines.append("xbias ibias dp_en mode_long nbl_clk nbh_clk nbl_dp nbl_tap nbh_tap nbl_drv nbh_idle vcc vdd 0 bias")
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
        f"xdrv dpre_p dpre_n dmain_p dmain_n dpost_p dpost_n txp txn idle mode_long {pre} {main} {post} "
        "vcc vdd 0 nbl_drv nbh_clk nbh_tap nbh_idle driver"
    )
    tbits = " ".join(f"t{k}" for k in range(5))
    lines.append(f"xtermp txp repp {tbits} vcc vdd 0 term\nxtermn txn repn {tbits} vcc vdd 0 term")
    lines.append(f"vrepp repp 0 {vcc - 0.04}\nvrepn repn 0 {vcc - 0.04}")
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

    # the channel is ac-coupled, so its ports load the pads differentially only
    lines.append("* channel ports")
    lines.append(f"rport txp txn {2 * PORT_OHMS}")

    lines.append(f".options method=gear reltol=1e-3 {options}")
    lines.append(".control\nset num_threads=1")
    lines.append("save v(txp) v(txn)")
    # a 12 ps step limit ended at tt with timestep too small
    lines.append(f"tran 1p {stop * 1e9:.4f}n 0 6p")
    lines.append("write pulse.raw\n.endc\n.end\n")
    return "\n".join(lines), stop


def simulate(ctx, name, codes, term_code):
    """Differential pad voltage of one code set on a uniform grid from zero."""
    stop = deck(ctx, codes, term_code)[1]
    idle.run(ctx, name, lambda options: deck(ctx, codes, term_code, options)[0])
    raw = sim.read_raw(ctx.rundir / "pulse.raw")
    time = np.real(raw["time"])
    if time[-1] < stop * (1 - 1e-6):
        raise sim.SimulationError(f"{name}: transient ended at {time[-1]:.4g} s")
    grid = np.arange(0.0, stop, STEP)
    return grid, np.interp(grid, time, np.real(raw["v(txp)"] - raw["v(txn)"]))


def launch_time(grid, wave):
    """Time of the first output crossing through the mid level after the lead-in."""
    lead = FIRST_EDGE + LEAD_BITS * UI
    low = np.mean(wave[grid < lead])
    high_window = (grid > lead + (RUN_BITS - 2) * UI) & (grid < lead + RUN_BITS * UI)
    high = np.mean(wave[high_window])
    if not high - low > 0.1:
        raise sim.SimulationError(f"output step of {1000 * (high - low):.1f} mV, the data path did not launch")
    after = np.flatnonzero((grid > lead) & (wave > (high + low) / 2))
    if after.size == 0:
        raise sim.SimulationError("no output crossing after the lead-in")
    return float(grid[after[0]])


def step_pulse(grid, wave, launch):
    """Pulse response per unit symbol from the rising and falling steps of one run.

    With symbols of +-1 a step moves the output by twice the sum of the pulse's shifted copies,
    so half of it less its own copy one UI later is the pulse.
    """
    span = int(round(RUN_BITS * UI / STEP))
    shift = int(round(UI / STEP))
    pulses = []
    for sign, edge in ((1, launch), (-1, launch + RUN_BITS * UI)):
        start = int(round((edge - PRECURSOR_BITS * UI - grid[0]) / STEP))
        if start - 2 * shift < 0 or start + span > wave.size:
            raise sim.SimulationError("the run is too short for its step responses")
        before = wave[start - 2 * shift:start]
        if np.ptp(before) > SETTLED * abs(wave[start + span - 1] - np.mean(before)):
            raise sim.SimulationError("the output had not settled before a step")
        step = sign * (wave[start:start + span] - np.mean(before)) / 2
        pulses.append(step - np.concatenate([np.zeros(shift), step[:-shift]]))
    return (pulses[0] + pulses[1]) / 2


def unit_pulses(responses):
    """Pulse of one tail unit of each tap from the pulses of the three solving code sets."""
    matrix = np.array([[codes[tap] for tap in TAPS] for codes in SOLVE_CODES], dtype=float)
    units = np.linalg.solve(matrix, np.vstack(responses))
    return dict(zip(TAPS, units))


def pulse_responses(ctx, term_code):
    """Per-unit differential pulse of each tap at the pads into the channel's port impedance."""
    names = [f"pulse{index}" for index in range(len(SOLVE_CODES))] + ["pulse_check"]
    jobs = [lambda name=name, codes=codes: simulate(sim.subcontext(ctx, name), name, codes, term_code)
            for name, codes in zip(names, SOLVE_CODES + (CHECK_CODES,))]
    *solved, (grid, wave) = sim.side_by_side(jobs)
    launch = launch_time(*solved[0])
    units = unit_pulses([step_pulse(g, w, launch) for g, w in solved])
    simulated = step_pulse(grid, wave, launch)
    predicted = model.combine(units, CHECK_CODES)
    linearity = 100 * float(np.max(np.abs(simulated - predicted)) / np.max(np.abs(simulated)))

    result = {"step": STEP, "ui": UI, "ohms": PORT_OHMS, "linearity_pct": linearity}
    result.update({tap: units[tap] for tap in TAPS})
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--save", help="write the pulses to this .npz file")
    args = parser.parse_args()
    ctx = sim.Context(args.corner, sim.ROOT / "build" / "run" / "pulse" / args.corner, CELLS)

    (term_code,), _ = term_codes(ctx, [PORT_OHMS])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    pulses = pulse_responses(ctx, term_code)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"term_code = {term_code}")
    for tap in TAPS:
        peak = pulses[tap][np.argmax(np.abs(pulses[tap]))]
        print(f"pulse_{tap}_peak_mv = {1000 * peak:.3f}")
    print(f"pulse_linearity_pct = {pulses['linearity_pct']:.2f}")
    print(f"pulse_cpu_s = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f}")
    if args.save:
        np.savez(args.save, **pulses)

    before = resource.getrusage(resource.RUSAGE_SELF)
    print("\n".join(model.report(pulses)))
    after = resource.getrusage(resource.RUSAGE_SELF)
    print(f"model_cpu_s = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as failure:
        print(f"pulse bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
