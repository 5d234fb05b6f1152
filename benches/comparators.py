import argparse
import resource
import sys

import numpy as np

from intrel import sim, slicedeck

CELLS = ["term", "cal_cmp", "dcc_det"]
RREF = slicedeck.REFERENCE_OHM
TARGET_OHM = RREF / 100
PAD_DROP = 0.4
SWEEP_SPAN = 0.08
SWEEP_STEP = 1.0
LOGIC_EDGE = 100e-12
LOGIC_SOURCE = 1000
CAL_STEP_AT = 20e-9
CAL_STOP = 600e-9

# ck5o stand-in, the tx_final driver's 200 ohm loads at 1.2 mA with the tree's inputs as a lump
PERIOD = 200e-12
CLOCK_EDGE = 30e-12
CLOCK_SWING = 0.24
CLOCK_SOURCE = 200
CLOCK_LOAD = "40f"
DUTY_SPAN = 3.0
DUTY_RESOLUTION = 0.05
DUTY_SETTLE = 20e-9
DUTY_STEP = 1.0
DCC_STEP_AT = 2e-9
DCC_STOP = 50e-9


def bias_source():
    return ("ibias vcc nbh_in 100u\nrbias nbh_in nbh_clk 50\n"
            "xmbias nbh_clk nbh_clk 0 0 sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u\n")


def logic_load(node):
    return (f"xld{node}n ld{node} {node} 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u\n"
            f"xld{node}p ld{node} {node} vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u\n")


def supplies(ctx):
    return f"vvcc vcc 0 {ctx.vcc}\nvvdd vdd 0 {ctx.vdd}\n" + bias_source()


def crossing(x, y, level):
    """first x where y passes level, by linear interpolation"""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 2 or x.size != y.size or not np.all(np.isfinite(y)):
        raise ValueError("crossing needs two or more finite points of equal length")
    side = y > level
    index = np.nonzero(side[1:] != side[:-1])[0]
    if index.size == 0:
        raise ValueError("no crossing of the level")
    k = index[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def sar(decide, bits=5):
    """binary search from the top bit, keeping each bit for which decide(code) is true"""
    code = 0
    for k in reversed(range(bits)):
        trial = code | (1 << k)
        if decide(trial):
            code = trial
    return code


def bisect(decide, low, high, resolution):
    """edge between low (decide false) and high (decide true), to within resolution"""
    if decide(low) or not decide(high):
        raise ValueError("the decision does not change sign over the range")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def code_sources(code, vdd, prefix="t"):
    return "".join(f"v{prefix}{k} {prefix}{k} 0 {vdd if (code >> k) & 1 else 0}\n" for k in range(5))


def cal_deck(ctx, code, control, rref=f"{RREF}"):
    bits = " ".join(f"t{k}" for k in range(5))
    return "".join([
        ctx.header, ctx.netlist, supplies(ctx), code_sources(code, ctx.vdd),
        f"xterm pad rref {bits} vcc vdd 0 term\nvpad pad 0 {ctx.vcc - PAD_DROP}\n",
        f"rref rref 0 {rref}\n",
        "xcal rref cal_out vcc vdd 0 nbh_clk cal_cmp\n", logic_load("cal_out"),
        control, ".end\n",
    ])


def cal_op(ctx, code):
    """cal_out, pad-side ohms and replica ohms at one code"""
    control = ".control\nset num_threads=1\nop\nwrite calop.raw v(cal_out) v(rref) i(vpad)\n.endc\n"
    sim.run(cal_deck(ctx, code, control), ctx.rundir, name="calop")
    raw = sim.read_raw(ctx.rundir / "calop.raw")
    out = float(np.real(raw["v(cal_out)"][0]))
    x = float(np.real(raw["v(rref)"][0]))
    pad_ohm = PAD_DROP / abs(float(np.real(raw["i(vpad)"][0])))
    replica_ohm = (ctx.vcc - x) * RREF / x
    if 0.1 * ctx.vdd < out < 0.9 * ctx.vdd:
        raise sim.SimulationError(f"cal_out rests at {out:.3f} V at code {code}")
    return out > 0.5 * ctx.vdd, pad_ohm, replica_ohm


def cal_offset(ctx, code):
    """reference resistance at which cal_out flips, with the replica ohms there"""
    low, high = RREF * (1 - SWEEP_SPAN), RREF * (1 + SWEEP_SPAN)
    control = (".control\nset num_threads=1\n"
               f"dc rref {low:.6g} {high:.6g} {SWEEP_STEP}\n"
               "write caldc.raw v(cal_out) v(rref)\n.endc\n")
    sim.run(cal_deck(ctx, code, control), ctx.rundir, name="caldc")
    raw = sim.read_raw(ctx.rundir / "caldc.raw")
    out = np.real(raw["v(cal_out)"])
    x = np.real(raw["v(rref)"])
    ohms = low + SWEEP_STEP * np.arange(out.size)
    flip = crossing(ohms, out, 0.5 * ctx.vdd)
    x_flip = float(np.interp(flip, ohms, x))
    replica = (ctx.vcc - x_flip) * flip / x_flip
    return flip, replica


def resistance_error_pct(flip_ohm, replica_ohm):
    """how far the replica resistance at the comparator's flip sits from a tenth of the reference"""
    if not (flip_ohm > 0 and replica_ohm > 0):
        raise ValueError("resistances must be positive")
    return 100 * (10 * replica_ohm / flip_ohm - 1)


def logic_pwl(before, after, vdd, at):
    return (f"pwl(0 {vdd if before else 0} {at:.4g} {vdd if before else 0} "
            f"{at + LOGIC_EDGE:.4g} {vdd if after else 0})")


def cal_settling(ctx, code_high, code_low):
    """cal_out delay after the code moves across the threshold, both ways, from the code inputs"""
    delays = []
    for first, second in ((code_high, code_low), (code_low, code_high)):
        bits = " ".join(f"t{k}" for k in range(5))
        sources = "".join(
            f"vt{k} ts{k} 0 {logic_pwl((first >> k) & 1, (second >> k) & 1, ctx.vdd, CAL_STEP_AT)}\n"
            f"rt{k} ts{k} t{k} {LOGIC_SOURCE}\n" for k in range(5))
        control = (".control\nset num_threads=1\n"
                   f"tran 0.5n {CAL_STOP:.4g}\nwrite caltran.raw v(cal_out)\n.endc\n")
        deck = "".join([
            ctx.header, ctx.netlist, supplies(ctx), sources,
            f"xterm pad rref {bits} vcc vdd 0 term\nvpad pad 0 {ctx.vcc - PAD_DROP}\nrref rref 0 {RREF}\n",
            "xcal rref cal_out vcc vdd 0 nbh_clk cal_cmp\n", logic_load("cal_out"), control, ".end\n",
        ])
        sim.run(deck, ctx.rundir, name="caltran")
        raw = sim.read_raw(ctx.rundir / "caltran.raw")
        t = np.real(raw["time"])
        out = np.real(raw["v(cal_out)"])
        late = t > CAL_STEP_AT
        delays.append(crossing(t[late], out[late], 0.5 * ctx.vdd) - CAL_STEP_AT)
    return max(delays)


def clock_sources(ctx, duty_text):
    low = ctx.vcc - CLOCK_SWING
    return (f"vckp ckp_s 0 {duty_text[0]}\nvckn ckn_s 0 {duty_text[1]}\n"
            f"rckp ckp_s ck5o_p {CLOCK_SOURCE}\nrckn ckn_s ck5o_n {CLOCK_SOURCE}\n"
            f"cckp ck5o_p 0 {CLOCK_LOAD}\ncckn ck5o_n 0 {CLOCK_LOAD}\n"), low


def pulse_pair(ctx, duty):
    """complementary trapezoids whose mid-level high time is duty of the period"""
    low, high = ctx.vcc - CLOCK_SWING, ctx.vcc
    width = duty * PERIOD - CLOCK_EDGE
    timing = f"0 {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} {width:.8g} {PERIOD:.4g}"
    return f"pulse({low} {high} {timing})", f"pulse({high} {low} {timing})"


def duty_pwl(ctx, duties, stop):
    """complementary clock whose duty moves from duties[0] to duties[1] at DCC_STEP_AT"""
    low, high = ctx.vcc - CLOCK_SWING, ctx.vcc
    points_p, points_n = [(0.0, low)], [(0.0, high)]
    step_cycle = round(DCC_STEP_AT / PERIOD)
    for cycle in range(int(np.ceil(stop / PERIOD))):
        start = cycle * PERIOD
        duty = duties[0] if cycle < step_cycle else duties[1]
        fall = start + duty * PERIOD
        for when, level in ((start, low), (start + CLOCK_EDGE, high), (fall, high), (fall + CLOCK_EDGE, low)):
            points_p.append((when, level))
            points_n.append((when, high + low - level))
    text = []
    for points in (points_p, points_n):
        body = " ".join(f"{t:.9g} {v:.6g}" for t, v in points[1:] if t > 0)
        text.append(f"pwl(0 {points[0][1]:.5g} {body})")
    return text


def dcc_deck(ctx, sources, duty, control):
    # the filter starts at the clock's mean for a duty, so a short run shows where the output rests
    low = ctx.vcc - CLOCK_SWING
    initial = (f".ic v(xdcc.lp_p)={low + CLOCK_SWING * duty:.6g} "
               f"v(xdcc.lp_n)={low + CLOCK_SWING * (1 - duty):.6g}\n")
    return "".join([
        ctx.header, ctx.netlist, supplies(ctx), clock_sources(ctx, sources)[0],
        "xdcc ck5o_p ck5o_n dcc_out vcc vdd 0 nbh_clk dcc_det\n", logic_load("dcc_out"),
        initial, control, ".end\n",
    ])


def dcc_run(ctx, duty):
    """dcc_out and the mean filtered difference over the last period, clock held at one duty"""
    control = (".control\nset num_threads=1\n"
               f"tran 5p {DUTY_SETTLE:.4g} 0 10p\n"
               "write dcc.raw v(dcc_out) v(xdcc.lp_p) v(xdcc.lp_n)\n.endc\n")
    sim.run(dcc_deck(ctx, pulse_pair(ctx, duty), duty, control), ctx.rundir, name="dcc")
    raw = sim.read_raw(ctx.rundir / "dcc.raw")
    t = np.real(raw["time"])
    out = np.real(raw["v(dcc_out)"])
    diff = np.real(raw["v(xdcc.lp_p)"] - raw["v(xdcc.lp_n)"])
    last = t >= t[-1] - PERIOD
    level = out[-1]
    if 0.1 * ctx.vdd < level < 0.9 * ctx.vdd:
        raise sim.SimulationError(f"dcc_out ends at {level:.3f} V at duty {duty:.4f}")
    mean = np.trapezoid(diff[last], t[last]) / (t[last][-1] - t[last][0])
    return level > 0.5 * ctx.vdd, float(mean)


def dcc_settling(ctx, centre):
    """dcc_out delay after the duty steps across the detector's edge, both ways"""
    delays = []
    for before, after in ((centre - DUTY_STEP, centre + DUTY_STEP), (centre + DUTY_STEP, centre - DUTY_STEP)):
        duties = (0.5 + before / 100, 0.5 + after / 100)
        control = (".control\nset num_threads=1\n"
                   f"tran 5p {DCC_STOP:.4g} 0 10p\nwrite dccstep.raw v(dcc_out)\n.endc\n")
        sim.run(dcc_deck(ctx, duty_pwl(ctx, duties, DCC_STOP), duties[0], control), ctx.rundir, name="dccstep")
        raw = sim.read_raw(ctx.rundir / "dccstep.raw")
        t = np.real(raw["time"])
        out = np.real(raw["v(dcc_out)"])
        late = t > DCC_STEP_AT
        delays.append(crossing(t[late], out[late], 0.5 * ctx.vdd) - DCC_STEP_AT)
    return max(delays)


def comparator_figures(ctx, settling=True):
    """Calibration code, offsets and gain, and with settling the comparators' settling times."""
    figures = {}

    # calibration by sar, comparator in the loop
    code = sar(lambda trial: cal_op(ctx, trial)[0])
    figures["cal_code"] = code
    figures["rout_cal_ohm"] = cal_op(ctx, code)[1]

    # offset at the chosen code
    flip, replica = cal_offset(ctx, code)
    error = resistance_error_pct(flip, replica)
    figures["cal_offset_pct"] = error
    figures["cal_offset_ohm"] = error / 100 * TARGET_OHM
    if settling and code < 31:
        figures["cal_settle_ns"] = 1e9 * cal_settling(ctx, code, code + 1)
    elif settling:
        figures["cal_settle_ns"] = 1e9 * cal_settling(ctx, code - 1, code)

    # duty detector
    low, high = -DUTY_SPAN, DUTY_SPAN
    means = {}

    def high_duty(percent):
        result, means[percent] = dcc_run(ctx, 0.5 + percent / 100)
        return result

    edge = bisect(high_duty, low, high, DUTY_RESOLUTION)
    figures["dcc_offset_pct"] = edge
    figures["dcc_gain_mv_per_pct"] = 1000 * (means[high] - means[low]) / (high - low)
    if settling:
        figures["dcc_settle_ns"] = 1e9 * dcc_settling(ctx, edge)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    ctx = sim.Context(args.corner, sim.ROOT / "build" / "run" / "comparators" / args.corner, CELLS)
    try:
        figures = comparator_figures(ctx)
    except (sim.SimulationError, ValueError) as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["comparators_cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
