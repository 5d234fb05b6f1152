"""Far-end waveform and lane figures of a lane run against its 2 ps reference of the same window."""

import argparse
import sys
from pathlib import Path

from intrel import sim
from intrel.compare import read_figures, worst_difference

FAR_END_MV = 2.0
EYE_HEIGHT_MV = 2.0
EYE_WIDTH_UI = 0.02
UI_NS = 0.1


def far_end(folder):
    raw = sim.read_raw(Path(folder) / "slice.raw")
    return raw["time"], raw["v(rxp)"] - raw["v(rxn)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("reference", help="run folder of benches/lane.py --reference")
    parser.add_argument("lane", help="run folder of benches/lane.py")
    args = parser.parse_args()

    reference = read_figures(Path(args.reference) / "figures.txt")
    lane = read_figures(Path(args.lane) / "figures.txt")
    start = reference["eye_start_ns"] * 1e-9
    stop = start + reference["bits_compared"] * UI_NS * 1e-9
    far_mv = worst_difference(*far_end(args.reference), *far_end(args.lane), start, stop) * 1e3

    rows = [
        ("far_end_difference_mv", far_mv, far_mv <= FAR_END_MV),
        ("bit_errors_difference", lane["bit_errors"] - reference["bit_errors"],
         lane["bit_errors"] == reference["bit_errors"]),
        ("bits_compared_difference", lane["bits_compared"] - reference["bits_compared"],
         lane["bits_compared"] == reference["bits_compared"]),
        ("latency_difference_ui", lane["latency_ui"] - reference["latency_ui"],
         lane["latency_ui"] == reference["latency_ui"]),
        ("eye_height_difference_mv", lane["eye_height_mv"] - reference["eye_height_mv"],
         abs(lane["eye_height_mv"] - reference["eye_height_mv"]) <= EYE_HEIGHT_MV),
        ("eye_width_difference_ui", lane["eye_width_ui"] - reference["eye_width_ui"],
         abs(lane["eye_width_ui"] - reference["eye_width_ui"]) <= EYE_WIDTH_UI),
        ("lane_cpu_ratio", lane["cpu_lane_s"] / reference["cpu_lane_s"], True),
    ]
    for name, value, _ in rows:
        print(f"{name} = {value:.6g}")
    missed = [name for name, _, met in rows if not met]
    if missed:
        print(f"the lane departs from its reference in {', '.join(missed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"comparison failed: {error}", file=sys.stderr)
        sys.exit(1)
