"""Far-end eye of a lane run, folded on the UI, as a small PNG."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from intrel import sim  # noqa: E402

UI = 100e-12


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", help="slice.raw of a lane run")
    parser.add_argument("--start-ns", type=float, required=True, help="first UI boundary of the compared window")
    parser.add_argument("--bits", type=int, default=127)
    parser.add_argument("--title", default="")
    parser.add_argument("--out", default="doc/plots/eye_long_tt.png")
    args = parser.parse_args()

    raw = sim.read_raw(args.raw)
    time_s = raw["time"]
    far = raw["v(rxp)"] - raw["v(rxn)"]
    start = args.start_ns * 1e-9
    grid = np.linspace(0, 2 * UI, 81)

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=80)
    for k in range(args.bits - 1):
        instants = start + (k - 0.5) * UI + grid
        if instants[0] < time_s[0] or instants[-1] > time_s[-1]:
            continue
        axes.plot(grid * 1e12, np.interp(instants, time_s, far) * 1e3, color="tab:blue", alpha=0.25, lw=0.8)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
