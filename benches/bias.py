import argparse
import sys

import numpy as np

from intrel import sim

SOURCE_OHMS = 50
EDGE = 100e-12
ENABLE = 200e-9
TAP_OFF = 400e-9
STOP = 520e-9
SETTLE_BAND = 0.01
CASCODE_GATE = 1.6

# line, unit device, units on the line, drop across the bench resistor
LINES = (
    ("nbl_clk", "lv", 60, 0.5),
    ("nbh_clk", "hv", 70, 1.0),
    ("nbl_dp", "lv", 100, 0.5),
    ("nbl_tap", "lv", 40, 0.5),
    ("nbh_tap", "hv", 15, 1.0),
    ("nbl_drv", "lv", 50, 0.5),
)
SWITCHED = ("nbl_dp", "nbl_tap", "nbh_tap")
TAP_LINES = ("nbl_tap", "nbh_tap")

LV_UNIT = "sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u"
HV_UNIT = "sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u"
HV_CASCODE = "sg13_hv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u"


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


def line_load(line, kind, units, drop):
    resistance = drop / (units * 100e-6)
    text = [f"rload_{line} vcc_load {line}_top {resistance:.6g}\n"]
    if kind == "lv":
        # the cascode keeps the lv units under 1.32 V when their line is off
        text.append(f"xcas_{line} {line}_top cascode_gate {line}_mid 0 {HV_CASCODE} m={units}\n")
        text.append(f"vsense_{line} {line}_mid {line}_drain 0\n")
        text.append(f"xunit_{line} {line}_drain {line} 0 0 {LV_UNIT} m={units}\n")
    else:
        text.append(f"vsense_{line} {line}_top {line}_drain 0\n")
        text.append(f"xunit_{line} {line}_drain {line} 0 0 {HV_UNIT} m={units}\n")
    return "".join(text)


def deck(ctx):
    vdd, vcc = ctx.vdd, ctx.vcc
    text = ["bias lines under their tail loads\n", ctx.header, ctx.netlist]
    text.append(f"vvcc vcc 0 {vcc:g}\nvvdd vdd 0 {vdd:g}\nvvcc_load vcc_load 0 {vcc:g}\n")
    text.append(f"vcascode cascode_gate 0 {CASCODE_GATE:g}\n")

    # inputs
    text.append(f"iibias 0 ibias_source 100u\nribias ibias_source ibias {SOURCE_OHMS}\n")
    text.append(step_source("dp_en", [(0, 0), (ENABLE, vdd)]))
    text.append(step_source("mode_long", [(0, vdd), (TAP_OFF, 0)]))

    # tail loads
    for line, kind, units, drop in LINES:
        text.append(line_load(line, kind, units, drop))

    text.append("xdut ibias dp_en mode_long nbl_clk nbh_clk nbl_dp nbl_tap nbh_tap nbl_drv "
                "vcc vdd 0 bias\n")

    text.append(".control\nset num_threads=1\n")
    text.append(f"tran 20p {STOP:.6g} 0 200p\n")
    text.append("write bias.raw\n")
    text.append(".endc\n.end\n")
    return "".join(text)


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
    units = {line: count for line, _, count, _ in LINES}

    # all lines on
    on_start, on_stop = TAP_OFF - 60e-9, TAP_OFF - 10e-9
    for line, *_ in LINES:
        current = mean_over(raw, f"i(vsense_{line})", on_start, on_stop)
        figures[f"i_{line}_ua"] = current / units[line] * 1e6
    figures["bias_vcc_ma"] = -mean_over(raw, "i(vvcc)", on_start, on_stop) * 1e3
    figures["bias_vdd_ma"] = -mean_over(raw, "i(vvdd)", on_start, on_stop) * 1e3

    # off lines
    for line in SWITCHED:
        figures[f"v_off_{line}_mv"] = at(raw, f"v({line})", ENABLE - 10e-9) * 1e3
    for line in TAP_LINES:
        figures[f"v_off_{line}_mode_short_mv"] = at(raw, f"v({line})", STOP - 5e-9) * 1e3
    figures["bias_vdd_ma_dp_off"] = -mean_over(raw, "i(vvdd)", ENABLE - 60e-9, ENABLE - 10e-9) * 1e3

    # settling after dp_en
    enable = crossing(time, raw["v(dp_en)"], vdd / 2, ENABLE - 5e-9)
    worst = 0.0
    for line in SWITCHED:
        wave = raw[f"i(vsense_{line})"]
        final = mean_over(raw, f"i(vsense_{line})", on_start, on_stop)
        settle = settle_time(time, wave, enable, on_stop, final, SETTLE_BAND)
        figures[f"settle_{line}_ns"] = settle * 1e9
        worst = max(worst, settle)
    figures["dp_en_settle_ns"] = worst * 1e9

    # disturbance of the clock line at the enable
    reference = at(raw, "v(nbl_clk)", ENABLE - 10e-9)
    window = (time >= ENABLE - 10e-9) & (time <= ENABLE + 100e-9)
    figures["nbl_clk_bump_mv"] = float(np.max(np.abs(raw["v(nbl_clk)"][window] - reference))) * 1e3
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
    sim.run(deck(ctx), ctx.rundir, "bias")
    raw = sim.read_raw(ctx.rundir / "bias.raw")
    figures = measure(raw, ctx.vdd)
    ports = ("ibias dp_en mode_long nbl_clk nbh_clk nbl_dp nbl_tap nbh_tap nbl_drv vcc vdd 0").split()
    figures["bias_lv_max_v"], _ = lv_stress(raw, ctx.netlist, "bias", "xdut", ports)
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"bias bench: {name} did not settle", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
