import argparse
import resource
import sys

import numpy as np

from intrel import sim

SOURCE_OHMS = 50
EDGE = 100e-12
IBIAS_START = 1.5e-9
ENABLE = 60e-9
TAP_OFF = 120e-9
STOP = 160e-9
SETTLE_BAND = 0.01
CASCODE_GATE = 1.6

# line, unit device, units on the line in the slice, current of one unit, drop across the bench resistor
LV_UNIT = "sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u"
LV_DCC_CELL = "sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u"
LV_DAC_UNIT = "sg13_lv_nmos w=22u l=0.5u ad=7.5p as=7.5p pd=45u ps=45u"
HV_UNIT = "sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u"
HV_SINK = "sg13_hv_nmos w=1.5u l=1u ad=0.5p as=0.5p pd=3.7u ps=3.7u"
HV_CASCODE = "sg13_hv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u"

LOADS = (
    ("nbl_clk", "clock", "lv", LV_UNIT, 56, 100e-6, 0.5),
    ("nbl_clk", "dcc", "lv", LV_DCC_CELL, 66, 8e-6, 0.5),
    ("nbh_clk", "follower", "hv", HV_UNIT, 175, 100e-6, 1.0),
    ("nbh_clk", "sink", "hv", HV_SINK, 32, 19e-6, 1.0),
    ("nbl_dp", "tree", "lv", LV_UNIT, 172, 100e-6, 0.5),
    ("nbl_dp", "final", "lv", LV_UNIT, 58, 100e-6, 0.5),
    ("nbl_dp", "predriver", "lv", LV_UNIT, 33, 100e-6, 0.5),
    ("nbl_tap", "final", "lv", LV_UNIT, 44, 100e-6, 0.5),
    ("nbl_tap", "predriver", "lv", LV_UNIT, 66, 100e-6, 0.5),
    ("nbh_tap", "follower", "hv", HV_UNIT, 16, 100e-6, 1.0),
    ("nbl_drv", "dac", "lv", LV_DAC_UNIT, 85, 320e-6, 0.5),
    ("nbh_idle", "pulldown", "hv", HV_UNIT, 72, 100e-6, 1.0),
)
LINES = ("nbl_clk", "nbh_clk", "nbl_dp", "nbl_tap", "nbh_tap", "nbl_drv", "nbh_idle")
ALWAYS_ON = ("nbl_clk", "nbh_clk", "nbl_drv", "nbh_idle")
SWITCHED = ("nbl_dp", "nbl_tap", "nbh_tap")
TAP_LINES = ("nbl_tap", "nbh_tap")
PORTS = "ibias dp_en mode_long nbl_clk nbh_clk nbl_dp nbl_tap nbh_tap nbl_drv nbh_idle vcc vdd 0"


def pwl(points):
    level = points[0][1]
    text = [f"0 {level:g}"]
    for time, new in points[1:]:
        text.append(f"{time - EDGE / 2:.6g} {level:g}")
        text.append(f"{time + EDGE / 2:.6g} {new:g}")
        level = new
    return "pwl(" + " ".join(text) + ")"


def step_source(node, points):
    return (f"v{node} {node}_source 0 {pwl(points)}\n"
            f"r{node} {node}_source {node} {SOURCE_OHMS}\n")


def line_load(line, group, kind, device, units, unit_current, drop):
    name = f"{line}_{group}"
    resistance = drop / (units * unit_current)
    text = [f"rload_{name} vcc_load {name}_top {resistance:.6g}\n"]
    if kind == "lv":
        # the cascode keeps the lv units under 1.32 V when their line is off
        text.append(f"xcas_{name} {name}_top cascode_gate {name}_mid 0 {HV_CASCODE} m={units}\n")
        text.append(f"vsense_{name} {name}_mid {name}_drain 0\n")
    else:
        text.append(f"vsense_{name} {name}_top {name}_drain 0\n")
    text.append(f"xunit_{name} {name}_drain {line} 0 0 {device} m={units}\n")
    return "".join(text)


def line_current(raw, line):
    groups = [group for name, group, *_ in LOADS if name == line]
    if not groups:
        raise KeyError(f"no load on {line}")
    return sum(raw[f"i(vsense_{line}_{group})"] for group in groups)


def deck(ctx):
    vdd, vcc = ctx.vdd, ctx.vcc
    text = ["bias lines under the tail loads of the slice\n", ctx.header, ctx.netlist]

    # supplies from zero as in the lane's settling run, then ibias
    text.append(f"vvcc vcc 0 pwl(0 0 1n {vcc:g})\nvvdd vdd 0 pwl(0 0 1n {vdd:g})\n")
    text.append(f"vvcc_load vcc_load 0 pwl(0 0 1n {vcc:g})\n")
    text.append(f"vcascode cascode_gate 0 pwl(0 0 1n {CASCODE_GATE:g})\n")
    start = IBIAS_START
    text.append(f"iibias 0 ibias_source pwl(0 0 {start:.6g} 0 {start + 0.5e-9:.6g} 100u)\n"
                f"ribias ibias_source ibias {SOURCE_OHMS}\n")

    # enables
    text.append(step_source("dp_en", [(0, 0), (ENABLE, vdd)]))
    text.append(step_source("mode_long", [(0, 0), (2e-9, vdd), (TAP_OFF, 0)]))

    # tail loads
    for load in LOADS:
        text.append(line_load(*load))

    text.append(f"xdut {PORTS} bias\n")

    text.append(".control\nset num_threads=1\n")
    text.append(f"tran 20p {STOP:.6g} 0 200p uic\n")
    text.append("write bias.raw\n")
    text.append(".endc\n.end\n")
    return "".join(text)


def cpu_seconds():
    """CPU time of every finished child process, which is where ngspice runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def at(raw, name, time):
    return float(np.interp(time, raw["time"], raw[name]))


def mean_over(raw, name, start, stop):
    time = raw["time"]
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise ValueError(f"no samples of {name} between {start} and {stop}")
    return float(np.trapezoid(raw[name][window], time[window]) / (time[window][-1] - time[window][0]))


def settle_time(time, wave, start, stop, final, band):
    """Time from START until WAVE stays within BAND (relative) of FINAL up to STOP."""
    after = (time >= start) & (time <= stop)
    outside = np.abs(wave - final) > band * abs(final)
    late = np.nonzero(after & outside)[0]
    if late.size == 0:
        return 0.0
    if time[late[-1]] >= stop - 1e-12:
        return float("inf")
    return float(time[late[-1] + 1] - start)


def crossing(time, wave, level, after):
    index = np.nonzero((time[1:] > after) & (wave[:-1] < level) & (wave[1:] >= level))[0]
    if index.size == 0:
        raise ValueError("no rising crossing")
    i = index[0]
    return float(time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]))


def measure(raw, vdd):
    time = raw["time"]
    figures = {}
    current = {line: line_current(raw, line) for line in LINES}

    def mean_current(line, start, stop):
        window = (time >= start) & (time <= stop)
        if window.sum() < 2:
            raise ValueError(f"no samples of {line} between {start} and {stop}")
        return float(np.trapezoid(current[line][window], time[window]) / (time[window][-1] - time[window][0]))

    # all lines on
    on_start, on_stop = TAP_OFF - 40e-9, TAP_OFF - 5e-9
    for line in LINES:
        figures[f"i_{line}_ma"] = mean_current(line, on_start, on_stop) * 1e3
    figures["bias_vcc_ma"] = -mean_over(raw, "i(vvcc)", on_start, on_stop) * 1e3
    figures["bias_vdd_ma"] = -mean_over(raw, "i(vvdd)", on_start, on_stop) * 1e3

    # always-on lines from power-up, timed from the start of the supply ramp
    for line in ALWAYS_ON:
        final = mean_current(line, ENABLE - 20e-9, ENABLE - 2e-9)
        settle = settle_time(time, current[line], 0.0, ENABLE - 2e-9, final, SETTLE_BAND)
        figures[f"powerup_{line}_ns"] = settle * 1e9
    figures["powerup_settle_ns"] = max(figures[f"powerup_{line}_ns"] for line in ALWAYS_ON)

    # off lines
    for line in SWITCHED:
        figures[f"v_off_{line}_mv"] = at(raw, f"v({line})", ENABLE - 2e-9) * 1e3
    for line in TAP_LINES:
        figures[f"v_off_{line}_mode_short_mv"] = at(raw, f"v({line})", STOP - 2e-9) * 1e3
    figures["bias_vdd_ma_dp_off"] = -mean_over(raw, "i(vvdd)", ENABLE - 20e-9, ENABLE - 2e-9) * 1e3

    # wake after dp_en, to 90 % and to within 1 % for good
    enable = crossing(time, raw["v(dp_en)"], vdd / 2, ENABLE - 5e-9)
    worst = 0.0
    for line in SWITCHED:
        final = mean_current(line, on_start, on_stop)
        figures[f"wake90_{line}_ns"] = (crossing(time, current[line], 0.9 * final, enable) - enable) * 1e9
        settle = settle_time(time, current[line], enable, on_stop, final, SETTLE_BAND)
        figures[f"wake99_{line}_ns"] = settle * 1e9
        worst = max(worst, settle)
    figures["dp_en_settle_ns"] = worst * 1e9

    # disturbance of the always-on lines by the enable
    window = (time >= ENABLE - 2e-9) & (time <= ENABLE + 40e-9)
    for line in ALWAYS_ON:
        reference = at(raw, f"v({line})", ENABLE - 2e-9)
        figures[f"{line}_bump_mv"] = float(np.max(np.abs(raw[f"v({line})"][window] - reference))) * 1e3
    return figures


def lv_devices(netlist, cell):
    """Terminal nets of every 1.2 V MOS in the .subckt CELL of NETLIST."""
    devices, inside, ports = [], False, []
    for line in netlist.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and words[1] == cell:
            inside, ports = True, words[2:]
        elif words[0] == ".ends" and inside:
            break
        elif inside and len(words) > 5 and words[5].startswith("sg13_lv_"):
            devices.append((words[0], words[1:5]))
    if not devices:
        raise ValueError(f"no 1.2 V devices found in {cell}")
    return devices, ports


def lv_stress(raw, netlist, cell, instance, connections):
    """Largest voltage across any two terminals of a 1.2 V MOS in INSTANCE, and that device."""
    devices, ports = lv_devices(netlist, cell)
    outside = dict(zip(ports, connections))

    def wave(net):
        if net in outside:
            net = outside[net]
            return np.zeros_like(raw["time"]) if net == "0" else raw[f"v({net})"]
        return raw[f"v({instance}.{net})"]

    worst, where = 0.0, ""
    for name, nets in devices:
        waves = [wave(net) for net in nets]
        for i in range(4):
            for j in range(i + 1, 4):
                value = float(np.max(np.abs(waves[i] - waves[j])))
                if value > worst:
                    worst, where = value, name
    return worst, where


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    ctx = sim.Context(args.corner, sim.ROOT / "build" / "run" / "bias" / args.corner, ["bias"])
    started = cpu_seconds()
    sim.run(deck(ctx), ctx.rundir, "bias")
    raw = sim.read_raw(ctx.rundir / "bias.raw")
    figures = measure(raw, ctx.vdd)
    figures["bias_lv_max_v"], _ = lv_stress(raw, ctx.netlist, "bias", "xdut", PORTS.split())
    figures["bias_cpu_s"] = cpu_seconds() - started
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"bias bench: {name} did not settle", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
