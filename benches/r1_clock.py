"""Clock path from power-up with every logic input at its reset value (review finding R1)."""

import argparse
import sys

import numpy as np

from intrel import sim, slicedeck


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stop-ns", type=float, default=40.0)
    args = parser.parse_args()

    ctx = sim.Context(args.corner, sim.ROOT / "build" / "run" / "r1_clock" / args.corner, slicedeck.CELLS)
    # register reset values: short-mode main code, mid termination and duty codes
    setup = slicedeck.Setup(stop_ns=args.stop_ns, word_source=False, power_up=True, mode_long=False,
                            codes={"pre": 0, "main": 31, "post": 0})
    saves = ["v(wclk)", "v(xslice.ck1g25_p)", "v(xslice.ck1g25_n)", "v(xslice.ph0)", "i(vvcc)", "i(vvdd)"]
    sim.run(slicedeck.deck(ctx, setup, saves), ctx.rundir, "r1")
    raw = sim.read_raw(ctx.rundir / "slice.raw")

    time_s, wclk = raw["time"], raw["v(wclk)"]
    above = wclk > 0.5 * ctx.vdd
    rises = time_s[1:][~above[:-1] & above[1:]]
    late = rises[rises > 0.5 * args.stop_ns * 1e-9]
    print(f"wclk_edges = {len(rises)}")
    print(f"wclk_edges_second_half = {len(late)}")
    print(f"first_wclk_ns = {rises[0] * 1e9 if len(rises) else -1:.4g}")
    if len(late) >= 2:
        print(f"wclk_period_ns = {np.mean(np.diff(late)) * 1e9:.4g}")
    if len(late) < 2:
        print("wclk did not toggle after power-up", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, RuntimeError, KeyError, ValueError) as error:
        print(f"r1_clock failed: {error}", file=sys.stderr)
        sys.exit(1)
