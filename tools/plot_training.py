"""Training trace: termination and duty codes that the logic drives during bring-up, around the slice model."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from intrel import plant  # noqa: E402


def steps(events, name, stop_ps):
    points = [(time, value) for event, value, time in events if event == name]
    if not points:
        raise SystemExit(f"the bench gave no {name} events")
    times = [time / 1e6 for time, _ in points] + [stop_ps / 1e6]
    values = [value for _, value in points]
    return times, values + values[-1:]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc/plots/training_tt.png")
    args = parser.parse_args()

    # the plant at tt: term table from the schematic, duty 42 % at code 0 and 0.23 % a code
    _, events, _, _ = plant.run_bench(plant.Plant())
    stop = max(time for _, _, time in events)

    figure, axes = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True)
    for axis, name, label in ((axes[0], "term_code", "term_code"), (axes[1], "dcc_code", "dcc_code")):
        times, values = steps(events, name, stop)
        axis.step(times, values, where="post")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[1].set_xlabel("time after reset (us)")
    axes[0].set_title("bring-up around the slice model at tt (logic RTL in Icarus)", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)


if __name__ == "__main__":
    main()
