import argparse
import resource
import sys

import numpy as np

from intrel import sim

PERIOD = 800e-12
EDGE = 25e-12
SWING = 0.275
SOURCE_OHMS = 50
START = 1.0e-9
CYCLES = 30
SETTLED_CYCLES = 10
STOP = START + CYCLES * PERIOD
PHASES = 5
HBT_NETS = ("follow_p", "follow_n", "base_p", "base_n", "collector_p", "collector_n", "tail")

# forced start states, the phases held high at time zero
START_STATES = ((), (0, 1), (0, 2), (1, 3), (2, 4), (0, 3), (1, 4))

# gate width that ser40to8 hangs on each phase, one third nMOS and two thirds pMOS
PHASE_GATE_UM = (22.6, 15.6, 15.6, 15.6, 22.6)
LOAD_INVERTER = ("xn{name} {out} {net} 0 0 sg13_lv_nmos w={n:.3g}u l=0.13u\n"
                 "xp{name} {out} {net} vdd_load vdd_load sg13_lv_pmos w={p:.3g}u l=0.13u\n")


def cml_source(node, vcc, inverted):
    high, low = vcc, vcc - SWING
    first, second = (high, low) if inverted else (low, high)
    width = PERIOD / 2 - EDGE
    return (f"v{node} {node}_source 0 pulse({first:g} {second:g} {START - EDGE / 2:.6g} "
            f"{EDGE:.6g} {EDGE:.6g} {width:.6g} {PERIOD:.6g})\n"
            f"r{node} {node}_source {node} {SOURCE_OHMS}\n")


def deck(ctx, high, rawname):
    vdd, vcc = ctx.vdd, ctx.vcc
    text = [f"cml2cmos and ring5 from a 1.25 GHz cml clock, {rawname}\n", ctx.header, ctx.netlist]
    text.append(f"vvcc vcc 0 {vcc:g}\nvvdd vdd 0 {vdd:g}\n")
    text.append(f"vvcc_bias vcc_bias 0 {vcc:g}\nvvdd_bias vdd_bias 0 {vdd:g}\n")
    text.append(f"vvdd_load vdd_load 0 {vdd:g}\n")

    # bias with the data path off
    text.append(f"iibias 0 ibias_source 100u\nribias ibias_source ibias {SOURCE_OHMS}\n")
    text.append(f"rdp_en dp_en 0 {SOURCE_OHMS}\nrmode_long mode_long 0 {SOURCE_OHMS}\n")
    text.append("xbias ibias dp_en mode_long nbl_clk nbh_clk nbl_dp nbl_tap nbh_tap nbl_drv nbh_idle "
                "vcc_bias vdd_bias 0 bias\n")

    # clock from div2
    text.append(cml_source("a_p", vcc, inverted=False))
    text.append(cml_source("a_n", vcc, inverted=True))
    text.append("xconvert a_p a_n ck ckb vcc vdd 0 nbl_clk nbh_clk cml2cmos\n")
    text.append("xring ck ckb ph0 ph1 ph2 ph3 ph4 wclk vdd 0 ring5\n")

    # ser40to8 phase inverters and the logic
    for p in range(PHASES):
        width = PHASE_GATE_UM[p]
        text.append(LOAD_INVERTER.format(name=f"load{p}", net=f"ph{p}", out=f"load{p}", n=width / 3, p=2 * width / 3))
        text.append(f"xcwload{p} ph{p} 0 cparasitic c=20f\n")
    text.append("xcwlogic wclk 0 cparasitic c=30f\n")

    # forced start, slave latches only since the masters follow their inputs while ck is low
    settings = []
    for p in range(PHASES):
        level = vdd if p in high else 0.0
        settings.append(f"v(xring.q{p})={level:g} v(xring.slave{p})={vdd - level:g}")
    # the converter's coupled inputs start at the levels of a low clock, else ck and ckb begin mid-rail
    settings.append(f"v(xconvert.couple_p)={vdd / 2 - 0.15:g} v(xconvert.couple_n)={vdd / 2 + 0.15:g}")
    text.append(".ic " + " ".join(settings) + "\n")

    saved = ["v(a_p)", "v(a_n)", "v(ck)", "v(ckb)", "v(wclk)", "i(vvcc)", "i(vvdd)"]
    saved += [f"v(ph{p})" for p in range(PHASES)]
    saved += [f"v(xconvert.{net})" for net in HBT_NETS]
    text.append(".control\nset num_threads=1\n")
    text.append(f"tran 1p {STOP:.6g} 0 5p\n")
    text.append(f"write {rawname}.raw " + " ".join(saved) + "\n")
    text.append(".endc\n.end\n")
    return "".join(text)


def crossings(time, wave, level, rising):
    if rising:
        index = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    else:
        index = np.nonzero((wave[:-1] >= level) & (wave[1:] < level))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def duty(time, wave, level, start, stop):
    window = (time >= start) & (time <= stop)
    high = np.where(wave[window] > level, 1.0, 0.0)
    return float(np.trapezoid(high, time[window]) / (time[window][-1] - time[window][0]))


def clock_edges(raw):
    return crossings(raw["time"], raw["v(a_p)"] - raw["v(a_n)"], 0.0, rising=True)


def recovery(raw, vdd, delay):
    """Count of ck edges until the phases are one-hot and advance by one on every later edge."""
    time = raw["time"]
    edges = clock_edges(raw)
    states = []
    for edge in edges[:-1]:
        sample = edge + delay + PERIOD / 2
        states.append(tuple(int(np.interp(sample, time, raw[f"v(ph{p})"]) > vdd / 2)
                            for p in range(PHASES)))
    if len(states) < SETTLED_CYCLES:
        raise sim.SimulationError("too few clock edges")

    def good(n):
        if sum(states[n]) != 1:
            return False
        if n + 1 == len(states):
            return True
        following = states[n + 1]
        return sum(following) == 1 and following.index(1) == (states[n].index(1) + 1) % PHASES

    first_bad = max((n for n in range(len(states)) if not good(n)), default=-1)
    if first_bad >= len(states) - SETTLED_CYCLES:
        raise sim.SimulationError("the ring never settled to one-hot")
    return first_bad + 2


def steady(raw, vdd):
    time = raw["time"]
    edges = clock_edges(raw)
    stop = edges[-1]
    start = stop - 2 * PHASES * PERIOD
    half = vdd / 2
    figures = {}

    delays = []
    for p in range(PHASES):
        for rising in (True, False):
            for moment in crossings(time, raw[f"v(ph{p})"], half, rising):
                if start <= moment <= stop:
                    before = edges[edges < moment]
                    delays.append(moment - before[-1])
    if len(delays) < 4 * PHASES:
        raise sim.SimulationError("phases do not toggle")
    figures["ck_to_ph_max_ps"] = max(delays) * 1e12
    figures["ck_to_ph_min_ps"] = min(delays) * 1e12

    duties = [duty(time, raw[f"v(ph{p})"], half, start, stop) * 100 for p in range(PHASES)]
    figures["ph_duty_pct"] = max(duties, key=lambda value: abs(value - 20))
    figures["wclk_duty_pct"] = duty(time, raw["v(wclk)"], half, start, stop) * 100
    converter = [duty(time, raw[f"v({net})"], half, start, stop) * 100 for net in ("ck", "ckb")]
    figures["cml2cmos_duty_pct"] = max(converter, key=lambda value: abs(value - 50))

    # pair and follower junctions
    node = {net: raw[f"v(xconvert.{net})"] for net in HBT_NETS}
    vcc = raw["v(a_p)"].max()
    vce = [vcc - node["follow_p"], vcc - node["follow_n"],
           node["collector_n"] - node["tail"], node["collector_p"] - node["tail"]]
    vbc = [node["base_p"] - node["collector_n"], node["base_n"] - node["collector_p"]]
    figures["cml2cmos_vce_max_v"] = float(max(value.max() for value in vce))
    figures["cml2cmos_vce_min_v"] = float(min(value.min() for value in vce))
    figures["cml2cmos_vbc_max_v"] = float(max(value.max() for value in vbc))

    window = (time >= start) & (time <= stop)
    span = time[window][-1] - time[window][0]
    figures["clockpath_vdd_ma"] = -np.trapezoid(raw["i(vvdd)"][window], time[window]) / span * 1e3
    figures["clockpath_vcc_ma"] = -np.trapezoid(raw["i(vvcc)"][window], time[window]) / span * 1e3
    figures["_delay"] = float(np.median(delays))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    ctx = sim.Context(args.corner, sim.ROOT / "build" / "run" / "clockpath" / args.corner,
                      ["bias", "cml2cmos", "ring5"])

    worst = 0
    figures = None
    for high in START_STATES:
        name = "start_" + ("".join(str(p) for p in high) or "none")
        sim.run(deck(ctx, high, name), ctx.rundir, name)
        raw = sim.read_raw(ctx.rundir / f"{name}.raw")
        if figures is None:
            figures = steady(raw, ctx.vdd)
        worst = max(worst, recovery(raw, ctx.vdd, figures["_delay"]))

    print(f"ring_recover_cycles = {worst}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"clockpath_cpu_s = {usage.ru_utime + usage.ru_stime:.4g}")
    for name, value in figures.items():
        if not name.startswith("_"):
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
