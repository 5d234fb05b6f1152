"""Model eye width and height against BER at the chosen taps, from a saved set of pulse responses."""

import os

os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from intrel import model  # noqa: E402

RATES = [10.0 ** -k for k in range(3, 16)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("pulses", help=".npz written by benches/pulse.py --save")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    pulses = model.load_pulses(args.pulses)
    choice = model.choose_taps(pulses, "long")
    far = model.far_end_units(model.check_pulses(pulses), model.channel_fit("long"))
    pulse = model.combine(far, choice.codes)
    eyes = [model.stat_eye(pulse, ber=rate) for rate in RATES]

    figure, left = plt.subplots(figsize=(6, 3.4))
    right = left.twinx()
    left.semilogx(RATES, [eye.width_ui for eye in eyes], "o-", color="tab:blue")
    right.semilogx(RATES, [1000 * eye.height for eye in eyes], "s--", color="tab:red")
    left.invert_xaxis()
    left.set_xlabel("bit error ratio")
    left.set_ylabel("eye width (UI)", color="tab:blue")
    right.set_ylabel("eye height (mV)", color="tab:red")
    left.grid(True, which="both", alpha=0.3)
    codes = choice.codes
    left.set_title(f"model, long channel, {args.corner}, taps {codes['pre']}/{codes['main']}/{codes['post']}, "
                   f"RJ {model.RJ_RMS * 1e12:g} ps rms, DJ {model.DJ_PP * 1e12:g} ps pp", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    for rate, eye in zip(RATES, eyes):
        print(f"ber {rate:.0e}: width {eye.width_ui:.3f} UI, height {1000 * eye.height:.1f} mV")


if __name__ == "__main__":
    main()
