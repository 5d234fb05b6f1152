import argparse
import os
import sys
from pathlib import Path

import numpy as np

from intrel import channel, sim


def main():
    parser = argparse.ArgumentParser(description="insertion loss of both channels at 5 GHz from ngspice .ac")
    parser.add_argument("--corner", help="accepted and ignored, the channels hold no kit device")
    parser.parse_args()

    rundir = Path(os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build" / "run" / "channel")
    names = ("long", "short")
    try:
        f, responses = channel.simulated_s21(names, rundir)
    except (sim.SimulationError, OSError, KeyError, ValueError) as failure:
        sys.exit(f"error: channel ac run failed: {failure}")

    index = np.flatnonzero(np.isclose(f, channel.REFERENCE_HZ, rtol=0, atol=1.0))
    if index.size != 1:
        sys.exit("error: no 5 GHz point in the channel ac run")
    for name in names:
        magnitude = np.abs(responses[name][index[0]])
        if not np.isfinite(magnitude) or magnitude <= 0:
            sys.exit(f"error: no usable S21 for the {name} channel")
        print(f"{name}_loss_db = {-20 * np.log10(magnitude):.3f}")


if __name__ == "__main__":
    main()
