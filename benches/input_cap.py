"""Input capacitance of the predriver and of the ck5o load, from an ac run at the operating point.

Each input pair is driven differentially, 0.5 V ac on p and 0.5 V in antiphase on n, from its dc
level. The capacitance a side is Im(Y)/(2 pi f) of the admittance that one side shows to its own
half of the drive, the single-ended capacitor to ground that draws the same current when the pair
swings differentially. The differential capacitance, Im(I/(Vp - Vn))/(2 pi f), is half of it for a
symmetric pair.

The inputs are set at several dc offsets from the middle of their swing: balanced (both at the
middle, where the pair's gain, diffusion charge and Miller multiplication peak), the offsets up to
the 20 and 80 % points of a transition, and switched (one input at vcc, the other a swing below it).
The edge figure is the mean of the capacitance a side over the 20-80 % part of the swing, the charge
that the driving node moves there divided by the voltage. Because the Miller gain and the diffusion
charge fall as the pair switches, the balanced figure is the largest.

Hand estimate at tt, from the kit's npn13G2 model (VBIC, parameters scaled by Nx/4):

main predriver, npn13G2 Nx=10, 1.65 mA a side at balance, 74 ohm collector load
  cje0 = 8.42 fF * 2.5**0.975 = 20.6 fF, about 1.3 times that near vbe 0.87 V: 27 fF
  cbeo = 0.80 fF * 2.5**0.975 = 2.0 fF
  diffusion tf * gm = 0.208 ps * 1.65 mA / (1.018 * 25.9 mV) = 13 fF
  base-emitter to the virtual ground of the tail: 42 fF
  base-collector cjc + cjep + cbco = (1.53 + 3.56 + 2.36) fF * 2.5 = 18.6 fF at vbc near 0
  gain to the collector gm * 74 ohm = 4.6, so the pair's own share is 18.6 fF * 5.6 = 104 fF
  the Nx=10 neutralizing replica swings the other way, 18.6 fF * (1 - 4.6) = -67 fF
  a side about 79 fF, differential about 40 fF

tap predriver, Nx=4 at 1.2 mA into 205 ohm, the same density and gain: 79 fF * 0.4 = 32 fF

ck5o load, in the slice the tree's first div2 and the dcc_det input
  div2 clock follower npn13G2 Nx=1 at about 100 uA, collector at vcc
    base-collector (1.53 + 3.56 + 2.36) fF * 0.25 = 1.9 fF
    base-emitter about 3.8 fF, bootstrapped by the follower to well under 1 fF
  dcc_det rppd w=0.5u l=23u, its input end's own area and edge capacitance about 1.1 fF,
  the 12 kohm behind it is almost resistive at 5 GHz
  a side about 3 fF
"""

import argparse
import sys

import numpy as np

from benches import final, tx_final
from benches.tx_final import SEGMENTS
from intrel import sim

FREQUENCY = 5e9
# mux output swing, 84 ohm at 2.24 mA, and ck5o swing, 150 ohm at 1.34 mA (cells/tx_final.spice)
MUX_SWING = 0.19
CK5O_SWING = 0.20
HAND_PREDRV_FF = 79.0
HAND_TAP_PREDRV_FF = 32.0
HAND_CK5O_FF = 3.0
# a figure outside this ratio of its hand estimate means a broken run or estimate
PLAUSIBLE = (0.6, 1.6)
# offsets of each input from the middle of its swing, as fractions of the swing, up to the 80 % point
EDGE_FRACTIONS = tuple(k / 20 for k in range(7))

PAIRS = {segment: (f"{segment}_p", f"{segment}_n", MUX_SWING) for segment in SEGMENTS}
PAIRS["ck5o"] = ("ck5o_p", "ck5o_n", CK5O_SWING)


def predriver_lines(ctx, drive=None):
    """Supplies, bias units and the three predrivers with their driver followers, as tx_final.py has
    them, less its wire capacitors on the predriver inputs, each predriver sized as the slice has it."""
    sections, _ = final.bench_sections(ctx, 32, 1e-9)
    parameters = tx_final.slice_parameters(drive if drive is not None else (sim.TOP / "drive.spice").read_text())
    inputs = {node for segment in SEGMENTS for node in PAIRS[segment][:2]}
    lines = final.pick(sections, "supplies") + final.pick(sections, "bias lines")
    kept, sized = [], 0
    for line in final.pick(sections, "predrivers"):
        words = line.split()
        if len(words) > 2 and words[1] in inputs and "cparasitic" in words:
            continue
        segment = words[0][len("xprd"):] if words and words[0].startswith("xprd") else None
        if segment in parameters:
            line = " ".join([word for word in words if "=" not in word] + [parameters[segment]]).rstrip()
            sized += 1
        kept.append(line)
    if len(kept) != len(final.pick(sections, "predrivers")) - len(inputs):
        raise ValueError("predriver input capacitors not found in the tx_final bench")
    if sized != len(SEGMENTS):
        raise ValueError(f"the tx_final bench holds {sized} predrivers, not {len(SEGMENTS)}")
    return lines + kept


def ck5o_lines(ctx):
    """Supplies and bias units of the tx_final bench, and the tree's first div2, its ck2g5 wire, and dcc_det."""
    sections, _ = final.bench_sections(ctx, 32, 1e-9)
    return final.pick(sections, "supplies") + final.pick(sections, "bias lines") + [
        "* ck5o load",
        "xdiv ck5o_p ck5o_n ck2g5_p ck2g5_n ck2g5q_p ck2g5q_n vcc 0 nbl_clk nbh_clk div2",
        "cwire_ck2g5p ck2g5_p 0 20f\ncwire_ck2g5n ck2g5_n 0 20f",
        "xdcc ck5o_p ck5o_n dcc_out vcc vdd 0 nbh_clk dcc_det",
    ]


# The predrivers and the ck5o load share no node but the supplies and bias lines, so each is run
# in a deck of its own: with both in one deck the operating point failed at some offsets at tt and
# ss_hot, with a NaN in an hbt's self-heating node, while each converged alone.
GROUPS = {"predrv": SEGMENTS, "ck5o": ("ck5o",)}


def deck(ctx, fraction, group):
    names = GROUPS[group]
    body = predriver_lines(ctx) if group == "predrv" else ck5o_lines(ctx)
    lines = ["input capacitance", ctx.header, ctx.netlist, *body]

    lines.append("* differential ac drive")
    for name in names:
        node_p, node_n, swing = PAIRS[name]
        middle = ctx.vcc - swing / 2
        high, low = middle + fraction * swing, middle - fraction * swing
        lines.append(f"vin_{name}p {node_p} 0 dc {high:.4f} ac 0.5")
        lines.append(f"vin_{name}n {node_n} 0 dc {low:.4f} ac 0.5 180")

    lines.append(".control\nset num_threads=1")
    lines.append("save " + " ".join(f"i(vin_{name}{side})" for name in names for side in "pn"))
    lines.append("ac lin 10 1g 10g\nwrite input_cap.raw\n.endc\n.end")
    return "\n".join(lines) + "\n"


def capacitances(data, name, frequency):
    """Differential capacitance and the mean capacitance a side, in farads, at FREQUENCY."""
    index = int(np.argmin(np.abs(data["frequency"].real - frequency)))
    omega = 2 * np.pi * data["frequency"][index].real
    # ngspice counts a source's current from its + node through it, so into the circuit is -i
    into_p = -data[f"i(vin_{name}p)"][index]
    into_n = -data[f"i(vin_{name}n)"][index]
    return side_capacitances(into_p, into_n, omega)


def side_capacitances(into_p, into_n, omega):
    """Differential and mean per-side capacitance for currents into p and n under +0.5 V and -0.5 V."""
    per_p = (into_p / 0.5).imag / omega
    per_n = (into_n / -0.5).imag / omega
    return into_p.imag / omega, (per_p + per_n) / 2


def simpson(values, step):
    """Composite Simpson integral of evenly spaced VALUES (an odd count)."""
    values = np.asarray(values, dtype=float)
    if len(values) < 3 or len(values) % 2 == 0:
        raise ValueError("Simpson's rule needs an odd count of three or more points")
    weights = np.ones(len(values))
    weights[1:-1:2] = 4
    weights[2:-1:2] = 2
    return float(np.sum(weights * values) * step / 3)


def largest(table, names, key):
    """The name among NAMES whose KEY figure in TABLE is the largest."""
    values = {name: table[name][key] for name in names}
    if not values or not all(np.isfinite(list(values.values()))):
        raise ValueError(f"no {key} figure to compare")
    return max(values, key=values.get)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir", default=str(sim.ROOT / "build" / "run" / "input_cap"))
    args = parser.parse_args()
    ctx = sim.Context(args.corner, args.rundir, cells=["predrv", "div2", "dcc_det"])

    # each input a fraction of its swing off the middle, up to the 20-80 % points and the switched state
    runs = {}
    for fraction in EDGE_FRACTIONS + (0.5,):
        runs[fraction] = {}
        for group in GROUPS:
            sim.run(deck(ctx, fraction, group), ctx.rundir, name=f"{group}_offset{round(fraction * 100)}")
            data = sim.read_raw(ctx.rundir / "input_cap.raw")
            if "frequency" in runs[fraction] and not np.allclose(runs[fraction]["frequency"], data["frequency"]):
                raise SystemExit("the ac runs of one offset have different frequencies")
            runs[fraction].update(data)

    table = {}
    for name in PAIRS:
        per_side = {f: capacitances(data, name, FREQUENCY)[1] for f, data in runs.items()}
        step = EDGE_FRACTIONS[1] - EDGE_FRACTIONS[0]
        edge = simpson([per_side[f] for f in EDGE_FRACTIONS], step) / (EDGE_FRACTIONS[-1] - EDGE_FRACTIONS[0])
        table[name] = {
            "differential": capacitances(runs[0.0], name, FREQUENCY)[0],
            "balanced": per_side[0.0],
            "edge": edge,
            "switched": per_side[0.5],
        }
        if not all(np.isfinite(list(table[name].values()))):
            raise SystemExit(f"{name}: capacitance is not a number")

    predrv = largest(table, SEGMENTS, "balanced")
    figures = {
        "predrv_cin_ff": table[predrv]["balanced"],
        "predrv_cdiff_ff": table[predrv]["differential"],
        "predrv_tap_cin_ff": table[largest(table, ("pre", "post"), "balanced")]["balanced"],
        "predrv_cin_edge_ff": max(table[s]["edge"] for s in SEGMENTS),
        "predrv_cin_switched_ff": max(table[s]["switched"] for s in SEGMENTS),
        "ck5o_load_cin_ff": table["ck5o"]["balanced"],
        "ck5o_load_cdiff_ff": table["ck5o"]["differential"],
        "ck5o_load_cin_edge_ff": table["ck5o"]["edge"],
        "ck5o_load_cin_switched_ff": table["ck5o"]["switched"],
    }
    for key, value in figures.items():
        print(f"{key} = {value * 1e15:.4g}")

    print(f"# per side at {FREQUENCY / 1e9:g} GHz, fF, against the offset of each input from the middle")
    print("# pair " + " ".join(f"{f:.2f}" for f in runs))
    for name in PAIRS:
        row = " ".join(f"{capacitances(data, name, FREQUENCY)[1] * 1e15:.1f}" for data in runs.values())
        print(f"# {name} {row}")
    for frequency in (2e9, 10e9):
        row = ", ".join(f"{name} {capacitances(runs[0.0], name, frequency)[1] * 1e15:.2f}" for name in PAIRS)
        print(f"# balanced at {frequency / 1e9:g} GHz: {row}")

    for figure, hand in (("predrv_cin_ff", HAND_PREDRV_FF), ("predrv_tap_cin_ff", HAND_TAP_PREDRV_FF),
                         ("ck5o_load_cin_ff", HAND_CK5O_FF)):
        ratio = figures[figure] * 1e15 / hand
        print(f"# {figure} is {ratio:.2f} times the hand estimate of {hand:g} fF")
        if not PLAUSIBLE[0] <= ratio <= PLAUSIBLE[1]:
            raise SystemExit(f"{figure} is {ratio:.2f} times its hand estimate")


if __name__ == "__main__":
    try:
        main()
    except sim.SimulationError as failure:
        print(f"simulation failed: {failure}", file=sys.stderr)
        sys.exit(1)
