"""Bias of the driver and predrivers: DAC headroom at full code and settling of every bias node."""

import argparse
import re
import resource
import sys

import numpy as np

from intrel import netlist, sim, slicedeck

CELLS = ["bias", "predrv", "driver", "term", "pad"]
INSTANCES = ("xbias", "xprdpre", "xprdmain", "xprdpost", "xdrv", "vsensep", "vsensen", "xtermp", "xtermn",
             "xpadp", "xpadn")

# each DAC at its largest code: pre and post all ones, main at 50, the most the register block
# derives (main_code is 50 less pre and post)
FULL_CODES = {"pre": 7, "main": 50, "post": 15}
TERM_CODE = 13
DAC_BITS = {"pre": 3, "main": 6, "post": 4}
DAC_NODES = {"pre": ("dp", "sp", "xmup"), "main": ("dm", "sm", "xmum"), "post": ("dq", "sq", "xmuq")}
TAIL_SWITCHES = {"pre": "xmtp", "main": "xmtm", "post": "xmtq"}

POWER_UP = 0.0
DP_OFF = 45e-9
DP_ON = 55e-9
STOP = 90e-9
# the final value is the mean over the last 2 ns before the next event
FINAL_WINDOW = 2e-9
TOLERANCE = 0.01

NODES = {
    "gm": "xdrv.gm", "gp": "xdrv.gp", "gq": "xdrv.gq", "vcb": "xdrv.vcb",
    "cas_pre": "xprdpre.cas", "cas_main": "xprdmain.cas", "cas_post": "xprdpost.cas",
    "dm": "xdrv.dm", "dp": "xdrv.dp", "dq": "xdrv.dq",
    "nbl_drv": "nbl_drv", "nbl_dp": "nbl_dp", "nbl_tap": "nbl_tap", "nbh_clk": "nbh_clk", "nbh_tap": "nbh_tap",
}

# gates on the lines from the rest of the slice, as counted in the bias cell's sizing comments,
# less the ones that this deck holds; drains held at a typical level
OTHER_LOADS = (
    ("nbl_dp", "lv", 230, 0.7),
    ("nbl_tap", "lv", 60, 0.7),
    ("nbl_clk", "lv", 60, 0.7),
    ("nbh_clk", "hv", 146, 1.2),
)
UNITS = {
    "lv": "sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u",
    "hv": "sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u",
}


def settling_time(time, wave, start, stop, tolerance=TOLERANCE):
    """Time from START until WAVE stays within TOLERANCE of its final value, the mean over the
    FINAL_WINDOW before STOP. Zero when it never leaves the band."""
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], wave[keep]
    tail = t >= stop - FINAL_WINDOW
    if np.count_nonzero(tail) < 2 or len(t) < 4:
        raise sim.SimulationError("too few time points to find a settling time")
    final = float(np.trapezoid(v[tail], t[tail]) / (t[tail][-1] - t[tail][0]))
    band = tolerance * abs(final)
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= len(t):
        raise sim.SimulationError("the wave is outside its band at the end of the window")
    # crossing into the band, linear between the last point outside and the next one
    edge = final + np.sign(v[last] - final) * band
    v0, v1 = v[last], v[last + 1]
    fraction = (v0 - edge) / (v0 - v1) if v0 != v1 else 0.0
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start), final


def headroom(drain, unit_drain, unit_vdsat):
    """Saturation margin of a DAC: its drain voltage less the drop across the code switch
    (drain less unit drain) and the unit's own Vdsat, which is the unit's Vds less its Vdsat."""
    switch_drop = drain - unit_drain
    return drain - switch_drop - unit_vdsat


def instance_lines(names=INSTANCES):
    """The cells' instance lines, as the slice's top level writes them."""
    text = (sim.TOP / "tx_slice.spice").read_text()
    wanted = {}
    for line in netlist.logical_lines(text):
        name = line.split()[0].lower()
        if name in names:
            wanted[name] = line.replace(" gnd ", " 0 ")
    missing = [name for name in names if name not in wanted]
    if missing:
        raise sim.SimulationError(f"the slice's top level has no {', '.join(missing)}")
    return [wanted[name] for name in names]


def ramp(level, start=0.0):
    return f"pwl({start:.4g} 0 {start + 1e-9:.4g} {level})"


def deck(ctx, control, codes=FULL_CODES, mode_long=True, power_up=True, dp_events=True):
    vcc, vdd = ctx.vcc, ctx.vdd
    setup = slicedeck.Setup(power_up=power_up)
    lines = ["drvbias testbench", ctx.header, ctx.netlist]
    lines.append(f"vvcc vcc 0 {ramp(vcc) if power_up else vcc}")
    lines.append(f"vvdd vdd 0 {ramp(vdd) if power_up else vdd}")
    lines.append(slicedeck.bias_input(setup))

    lines.append("* controls and codes through 1 kohm")
    level = ramp(vdd) if power_up else f"{vdd}"
    if dp_events:
        edge = 50e-12
        dp_en = (f"pwl(0 0 1n {vdd} {DP_OFF:.4g} {vdd} {DP_OFF + edge:.4g} 0 "
                 f"{DP_ON:.4g} 0 {DP_ON + edge:.4g} {vdd})")
    else:
        dp_en = level
    lines.append(f"vdpen sdpen 0 {dp_en}\nrdpen sdpen dp_en 1k")
    lines.append(f"vmode smode 0 {level if mode_long else 0}\nrmode smode mode_long 1k")
    lines.append("vidle idle 0 0")
    fields = [(name, codes[name], DAC_BITS[name]) for name in DAC_BITS] + [("t", TERM_CODE, 5)]
    for name, value, width in fields:
        for k in range(width):
            lines.append(f"v{name}{k} s{name}{k} 0 {level if (value >> k) & 1 else 0}")
            lines.append(f"r{name}{k} s{name}{k} {name}{k} 1k")

    lines.append("* static data from the final muxes, high at vcc and low 0.3 V under it, 300 ohm")
    for segment in ("pre", "main", "post"):
        high = ramp(vcc) if power_up else f"{vcc}"
        low = ramp(vcc - 0.3) if power_up else f"{vcc - 0.3}"
        lines.append(f"vs{segment}p s{segment}p 0 {high}\nrs{segment}p s{segment}p {segment}_p 300")
        lines.append(f"vs{segment}n s{segment}n 0 {low}\nrs{segment}n s{segment}n {segment}_n 300")

    lines.append("* the slice's cells")
    lines += instance_lines()
    lines.append(f"vrref rref 0 {ramp(vcc - 0.04) if power_up else vcc - 0.04}")
    lines.append(f"vrepn repn 0 {ramp(vcc - 0.04) if power_up else vcc - 0.04}")
    lines.append("rload txp txn 100")

    lines.append("* rest of the slice on the bias lines")
    for line, kind, units, drain in OTHER_LOADS:
        lines.append(f"vload_{line} load_{line} 0 {drain}")
        lines.append(f"xload_{line} load_{line} {line} 0 0 {UNITS[kind]} m={units}")

    lines.append(".options method=gear")
    lines.append(control)
    lines.append(".end\n")
    return "\n".join(lines)


def unit_vdsat_name(segment, k):
    return f"@n.xdrv.{DAC_NODES[segment][2]}{k}.nsg13_lv_nmos[vdss]"


def operating_point(ctx, codes, mode_long, name):
    """Headroom of every DAC and the tail currents, from an operating point."""
    prints = []
    for segment in DAC_BITS:
        drain, source, _ = DAC_NODES[segment]
        for k in range(DAC_BITS[segment]):
            if (codes[segment] >> k) & 1:
                prints += [f"v(xdrv.{drain})", f"v(xdrv.{source}{k})", unit_vdsat_name(segment, k)]
        prints.append(f"@n.xdrv.{TAIL_SWITCHES[segment]}.nsg13_hv_nmos[ids]")
        prints += [f"v(xdrv.{drain})", f"v(xprd{segment}.mid)", f"@n.xprd{segment}.xmt.nsg13_lv_nmos[vdss]"]
    control = "\n".join([".control", "set num_threads=1", "set numdgt=8", "op"]
                        + [f"print {p}" for p in prints] + [".endc"])
    log = sim.run(deck(ctx, control, codes, mode_long, power_up=False, dp_events=False), ctx.rundir, name)
    values = {}
    for text in prints:
        match = re.search(r"^" + re.escape(text.lower()) + r" = (\S+)$", log.lower(), re.M)
        if not match:
            raise sim.SimulationError(f"{name}: no value for {text}")
        values[text] = float(match.group(1))
    result = {}
    for segment in DAC_BITS:
        drain, source, _ = DAC_NODES[segment]
        margins = [
            headroom(values[f"v(xdrv.{drain})"], values[f"v(xdrv.{source}{k})"], values[unit_vdsat_name(segment, k)])
            for k in range(DAC_BITS[segment]) if (codes[segment] >> k) & 1
        ]
        if margins:
            result[f"{segment}_headroom_mv"] = 1000 * min(margins)
        result[f"{segment}_tail_ma"] = 1000 * values[f"@n.xdrv.{TAIL_SWITCHES[segment]}.nsg13_hv_nmos[ids]"]
        result[f"{segment}_drain_v"] = values[f"v(xdrv.{drain})"]
        result[f"{segment}_predrv_mid_v"] = values[f"v(xprd{segment}.mid)"]
        result[f"{segment}_predrv_headroom_mv"] = 1000 * (
            values[f"v(xprd{segment}.mid)"] - values[f"@n.xprd{segment}.xmt.nsg13_lv_nmos[vdss]"])
    return result


def transient(ctx):
    saves = " ".join(f"v({node})" for node in NODES.values())
    control = "\n".join([
        ".control", "set num_threads=1", f"save {saves} v(dp_en) i(vvcc)",
        f"tran 20p {STOP * 1e9:.4g}n 0 50p", "write drvbias.raw", ".endc",
    ])
    sim.run(deck(ctx, control), ctx.rundir, "drvbias")
    raw = sim.read_raw(ctx.rundir / "drvbias.raw")
    time = np.real(raw["time"])
    result = {}
    for name, node in NODES.items():
        wave = np.real(raw[f"v({node})"])
        power, _ = settling_time(time, wave, POWER_UP, DP_OFF)
        wake, final = settling_time(time, wave, DP_ON, STOP)
        result[f"{name}_v"] = final
        result[f"{name}_power_up_ns"] = 1e9 * power
        result[f"{name}_dp_en_ns"] = 1e9 * wake
    # the predriver cascode followers have their collector and base at vcc
    result["cas_follower_vce_max_v"] = ctx.vcc - min(result[f"cas_{segment}_v"] for segment in DAC_BITS)
    result["power_up_worst_ns"] = max(result[f"{name}_power_up_ns"] for name in NODES)
    result["dp_en_worst_ns"] = max(result[f"{name}_dp_en_ns"] for name in NODES)
    supply = -np.real(raw["i(vvcc)"])
    keep = time >= STOP - FINAL_WINDOW
    result["vcc_ma"] = 1000 * float(np.mean(supply[keep]))
    return result


def main(ctx):
    figures = {}
    full = operating_point(ctx, FULL_CODES, True, "op_full")
    figures.update({name: value for name, value in full.items() if name.endswith("headroom_mv")})
    figures["headroom_worst_mv"] = min(full[f"{segment}_headroom_mv"] for segment in DAC_BITS)
    # the predrivers' lv tails below their hv cascodes, by the same measure
    figures["predrv_headroom_worst_mv"] = min(full[f"{segment}_predrv_headroom_mv"] for segment in DAC_BITS)

    # lv drains left to the hv devices: the dacs at code zero, and the tap predrivers in short mode
    off = operating_point(ctx, {"pre": 0, "main": 0, "post": 0}, True, "op_off")
    short = operating_point(ctx, {"pre": 7, "main": 31, "post": 15}, False, "op_short")
    figures["short_pre_tail_ua"] = 1000 * short["pre_tail_ma"]
    figures["short_post_tail_ua"] = 1000 * short["post_tail_ma"]
    figures["short_main_tail_ma"] = short["main_tail_ma"]
    figures["lv_drain_max_v"] = max([off[f"{segment}_drain_v"] for segment in DAC_BITS]
                                    + [short[f"{segment}_predrv_mid_v"] for segment in ("pre", "post")])
    figures.update(transient(ctx))
    return figures


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir")
    args = parser.parse_args()
    try:
        context = sim.Context(args.corner, args.rundir or sim.ROOT / "build" / "run" / "drvbias" / args.corner, CELLS)
        for key, value in main(context).items():
            print(f"{key} = {value:.6g}")
        print(f"drvbias_cpu_s = {cpu_seconds():.1f}")
    except (sim.SimulationError, ValueError, KeyError) as failure:
        print(f"drvbias bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
