import argparse
import resource
import sys

import numpy as np

from intrel import drivedeck, model, sim, slicedeck
from intrel.drivedeck import PERIOD, data_source, term_codes

CELLS = drivedeck.CELLS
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

    # the tree's tail units stay off nbl_dp in this deck
    lines.append(drivedeck.drive_include(ctx, tree_load=False))
    lines.append(f"vrepn repn 0 {vcc - 0.04}")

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
    drivedeck.run(ctx, name, lambda options: deck(ctx, codes, term_code, options)[0])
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


def pulse_responses(ctx, term_code, check=True):
    """Per-unit differential pulse of each tap at the pads into the channel's port impedance.

    With check, a fourth code set is run and compared with the sum of the unit pulses.
    """
    names = [f"pulse{index}" for index in range(len(SOLVE_CODES))]
    sets = list(SOLVE_CODES)
    if check:
        names.append("pulse_check")
        sets.append(CHECK_CODES)
    jobs = [lambda name=name, codes=codes: simulate(sim.subcontext(ctx, name), name, codes, term_code)
            for name, codes in zip(names, sets)]
    runs = sim.side_by_side(jobs)
    solved = runs[:len(SOLVE_CODES)]
    launch = launch_time(*solved[0])
    units = unit_pulses([step_pulse(g, w, launch) for g, w in solved])

    result = {"step": STEP, "ui": UI, "ohms": PORT_OHMS}
    if check:
        grid, wave = runs[-1]
        simulated = step_pulse(grid, wave, launch)
        predicted = model.combine(units, CHECK_CODES)
        result["linearity_pct"] = 100 * float(np.max(np.abs(simulated - predicted)) / np.max(np.abs(simulated)))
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
