import argparse
import math
import resource
import sys

import numpy as np

# the lane bench takes its mode power runs from here
from benches.wake import POWER_WORD, active_power, boundary  # noqa: F401
from intrel import drivedeck, sim, slicedeck
from intrel.drivedeck import run, term_codes

CELLS = drivedeck.CELLS
CODES = {"pre": 2, "main": 40, "post": 8}
PERIOD = 1 / slicedeck.CLOCK_HZ
SWING = 0.3
DATA_EDGE = 40e-12
CONTROL_EDGE = 50e-12
GATE_EDGE = 20e-12
PORT_OHMS = 50.0
PORT_FARAD = 10e-12

# Schedule. The run powers up in idle with dp_en high, the clock held and the data at its
# held level, and settles for POWER_UP, because a dc operating point of this deck failed for
# several mismatch samples (doc/notes/idle-short-bench.md). The clock runs only in its windows,
# so that the rest of the run is static and takes long steps.
CLOCK_CYCLES = 4
CLOCK_SKIP = 1
POWER_UP = 30e-9
# The latches power up holding any state, and the first clock cycles would move the data path,
# so a few cycles once the bias is up load the held data everywhere before the residual is read.
LOAD = 16e-9
DP_EN_FALL = POWER_UP + CLOCK_CYCLES * PERIOD
DP_OFF_SETTLE = 6e-9
LOW_CLOCK = DP_EN_FALL + DP_OFF_SETTLE
DP_EN_RISE = LOW_CLOCK + CLOCK_CYCLES * PERIOD
DP_ON_SETTLE = 12e-9
IDLE_FALL = DP_EN_RISE + DP_ON_SETTLE
STATE_SETTLE = 10e-9
STATE_READ = 1e-9
DATA_FLIP = IDLE_FALL + STATE_SETTLE + STATE_READ
STOP = DATA_FLIP + CLOCK_CYCLES * PERIOD + STATE_SETTLE + STATE_READ
IDLE_READ = 1e-9
# the data that the logic holds while idle is high, and the second static state after it
HELD_BIT = 0


def clock_windows():
    """Loading the held data into the latches, dp_en high, dp_en low, and the data's change"""
    return [(LOAD, LOAD + CLOCK_CYCLES * PERIOD), (POWER_UP, DP_EN_FALL), (LOW_CLOCK, DP_EN_RISE),
            (DATA_FLIP, DATA_FLIP + CLOCK_CYCLES * PERIOD)]


def residual_windows():
    """Where each residual is read: every clock cycle of its window but the first CLOCK_SKIP."""
    return [(start + CLOCK_SKIP * PERIOD, stop) for start, stop in clock_windows()[1:3]]


def clock_lines(vcc):
    """The slice's tanh-of-cosine clock inside its windows, and held with clk5_p high outside them.

    Each window opens and shuts at a peak of the cosine, where the running and the held levels
    meet. The held level keeps every latch of tx_final in a definite state. Held at its mean,
    the clock left the latches balanced, and a data change in the quiet stretch ended the run
    with a time step too small (doc/notes/idle-short-bench.md).
    """
    gate = {}
    for start, stop in clock_windows():
        gate[start] = 1.0
        gate[stop] = 0.0
    amplitude = slicedeck.CLOCK_SWING / math.tanh(slicedeck.CLOCK_SHAPE)
    omega = 2 * math.pi * slicedeck.CLOCK_HZ
    wave = f"{amplitude:.6g}*tanh({slicedeck.CLOCK_SHAPE}*cos({omega:.10g}*time))"
    swing = slicedeck.CLOCK_SWING
    return "\n".join([
        f"vclkgate clkgate 0 {drivedeck.pwl(drivedeck.steps(0.0, gate, GATE_EDGE))}",
        f"bckp sckp 0 v = {vcc} + v(clkgate)*({wave} - {swing:g})",
        f"bckn sckn 0 v = {vcc} - {2 * swing:g} - v(clkgate)*({wave} - {swing:g})",
        "rckp sckp clk5_p 50\nrckn sckn clk5_n 50",
    ])


def control_line(name, node, initial, changes, vdd):
    """cmos control through 200 ohm"""
    levels = {t: vdd if high else 0.0 for t, high in changes.items()}
    points = drivedeck.steps(vdd if initial else 0.0, levels, CONTROL_EDGE)
    return f"v{name} {name}_src 0 {drivedeck.pwl(points)}\nr{name} {name}_src {node} 200"


def data_lines(name, vcc):
    """e or o from the 4:2 rank, held at HELD_BIT and moved to the other state at DATA_FLIP"""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        def level(bit):
            return vcc if (bit == 1) == (sign == 1) else vcc - SWING
        points = drivedeck.steps(level(HELD_BIT), {DATA_FLIP: level(1 - HELD_BIT)}, DATA_EDGE)
        lines.append(f"v{name}{side} {name}_src{side} 0 {drivedeck.pwl(points)}")
        lines.append(f"r{name}{side} {name}_src{side} {name}_{side} 300")
    return "\n".join(lines)


def deck(ctx, term_code, options="", stop=STOP, max_step=100e-12):
    vcc, vdd = ctx.vcc, ctx.vdd
    setup = slicedeck.Setup(codes=CODES, term_code=term_code, dcc_code=32, mode_long=True, power_up=True)
    lines = [
        "idle testbench",
        ctx.header,
        ctx.netlist,
        slicedeck.rails(setup),
        slicedeck.bias_input(setup),
        "* 5 GHz clock through 50 ohm, in its windows only",
        clock_lines(vcc),
        "* idle, data-path enable and codes",
        control_line("idle", "idle", True, {IDLE_FALL: False}, vdd),
        control_line("dpen", "dp_en", True, {DP_EN_FALL: False, DP_EN_RISE: True}, vdd),
        slicedeck.code_sources(ctx, setup),
        "* e and o from the 4:2 rank, held while idle is high",
        data_lines("e", vcc),
        data_lines("o", vcc),
        drivedeck.drive_include(ctx),
        # the channel carries no dc, so its ports load the pads through coupling capacitors only;
        # 10 pf is 3 ohm at 5 ghz and charges within the power-up settling
        "* channel ports",
        f"cportp txp portp {PORT_FARAD:g}\nrportp portp 0 {PORT_OHMS:g}",
        f"cportn txn portn {PORT_FARAD:g}\nrportn portn 0 {PORT_OHMS:g}",
        # with the default trtol the steps grew to 28 ps with the clock running, and the run
        # stopped with a time step too small after a quiet stretch
        f".options method=gear reltol=1e-3 trtol=1 {options}",
        ".control\nset num_threads=1",
        "save v(txp) v(txn) i(vsensep) i(vsensen) v(clkgate) v(idle) v(dp_en) v(nbl_drv) v(nbl_dp) v(nbh_idle) v(portp) v(portn)",
        f"tran 10p {stop * 1e9:.4f}n 0 {max_step * 1e12:g}p uic",
        "write idle.raw\n.endc\n.end\n",
    ]
    return "\n".join(lines)


def residual(time, diff, start, stop):
    """Largest differential level at the pads in a window."""
    return drivedeck.peak(time, diff, start, stop)


def cm_shift(idle_leg, active_legs, term_ohm):
    """Pad common-mode shift from idle to active: the mean leg current's change through the termination.

    A leg current flows from the pad through its termination, so more current lowers the pad.
    The active mean is the mean over the static data states.
    """
    return (float(np.mean(active_legs)) - idle_leg) * term_ohm


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir")
    args = parser.parse_args()
    ctx = sim.Context(args.corner, args.rundir or sim.ROOT / "build" / "run" / "idle" / args.corner, CELLS)

    (term_code,), ohms = term_codes(ctx, [50.0])
    term_ohm = float(ohms[term_code])

    attempt = run(ctx, "idle", lambda options: deck(ctx, term_code, options))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    raw = sim.read_raw(ctx.rundir / "idle.raw")
    time = np.real(raw["time"])
    if time[-1] < STOP * (1 - 1e-6):
        raise sim.SimulationError(f"transient ended at {time[-1]:.4g} s")
    txp, txn = np.real(raw["v(txp)"]), np.real(raw["v(txn)"])
    diff = txp - txn
    leg = np.real(raw["i(vsensep)"] + raw["i(vsensen)"]) / 2

    (high_start, high_stop), (low_start, low_stop) = residual_windows()
    residual_high = residual(time, diff, high_start, high_stop)
    residual_low = residual(time, diff, low_start, low_stop)
    # the settled dp_en-high state, read with the clock running
    idle_high_leg = drivedeck.mean(time, leg, high_start, high_stop)
    idle_low_leg = drivedeck.mean(time, leg, LOW_CLOCK - IDLE_READ, LOW_CLOCK)
    active_legs = [drivedeck.mean(time, leg, DATA_FLIP - STATE_READ, DATA_FLIP),
                   drivedeck.mean(time, leg, STOP - STATE_READ, STOP)]
    # each state's read window against the nanosecond before it, to show that the state had settled
    drift = max(abs(drivedeck.mean(time, leg, end - 2 * read, end - read) - drivedeck.mean(time, leg, end - read, end))
                for end, read in ((LOW_CLOCK, IDLE_READ), (DATA_FLIP, STATE_READ), (STOP, STATE_READ)))
    shift_low = cm_shift(idle_low_leg, active_legs, term_ohm)
    shift_high = cm_shift(idle_high_leg, active_legs, term_ohm)
    shift = max(shift_low, shift_high, key=abs)

    print(f"term_code = {term_code}")
    print(f"term_ohm = {term_ohm:.2f}")
    print(f"residual_dp_off_mv = {1000 * residual_low:.3f}")
    print(f"residual_dp_on_mv = {1000 * residual_high:.3f}")
    print(f"residual_mv = {1000 * max(residual_low, residual_high):.3f}")
    print(f"cm_shift_dp_off_mv = {1000 * shift_low:.3f}")
    print(f"cm_shift_dp_on_mv = {1000 * shift_high:.3f}")
    print(f"cm_shift_mv = {1000 * abs(shift):.3f}")
    print(f"cm_shift_signed_mv = {1000 * shift:.3f}")
    print(f"leg_idle_dp_off_ma = {1000 * idle_low_leg:.4f}")
    print(f"leg_idle_dp_on_ma = {1000 * idle_high_leg:.4f}")
    for bit, value in zip((HELD_BIT, 1 - HELD_BIT), active_legs):
        print(f"leg_active_{bit}_ma = {1000 * value:.4f}")
    print(f"leg_drift_ua = {1e6 * drift:.3f}")
    print(f"pad_cm_idle_v = {drivedeck.mean(time, (txp + txn) / 2, high_start, high_stop):.4f}")
    print(f"operating_point_attempts = {attempt}")
    print(f"time_points = {time.size}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as failure:
        print(f"idle bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
