"""Gain of the gain bench's three wakes: settled output after READY from a decay fit, and the boosted output before READY."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveforms import CHOPPER_PERIOD, WaveformError, crossing, final_after_ready, period_averages, read  # noqa: E402

FIT_RMS_LIMIT = 0.1e-3
# the input points must lie at least this far apart for a slope
MIN_STEP = 1e-3


def point(columns):
    """Input, settled output after READY and boosted output over the last four periods before READY."""
    time, vout, ready = columns["time"], columns["vout"], columns["v(ready)"]
    t_ready = crossing(time, ready, (ready.max() + ready.min()) / 2)
    final, _, _, _ = final_after_ready(time, vout, t_ready, FIT_RMS_LIMIT)
    end = np.floor(t_ready / CHOPPER_PERIOD) * CHOPPER_PERIOD
    _, boosted = period_averages(time, vout, end - 4 * CHOPPER_PERIOD, end)
    return float(np.mean(columns["vin"])), final, float(np.mean(boosted))


def slopes(points):
    """Smallest and largest slope between neighbouring input points."""
    points = sorted(points)
    if len(points) < 2:
        raise WaveformError("a gain needs two input points")
    found = []
    for (vin_low, out_low), (vin_high, out_high) in zip(points, points[1:]):
        if vin_high - vin_low < MIN_STEP:
            raise WaveformError(f"input points {vin_low:g} and {vin_high:g} V are too close for a slope")
        found.append((out_high - out_low) / (vin_high - vin_low))
    return min(found), max(found)


def figures(runs):
    read_points = [point(columns) for columns in runs]
    normal = slopes([(vin, final) for vin, final, _ in read_points])
    boosted = slopes([(vin, boost) for vin, _, boost in read_points])
    return {
        "gain_min_vv": normal[0],
        "gain_max_vv": normal[1],
        "gain_boost_min_vv": boosted[0],
        "gain_boost_max_vv": boosted[1],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", nargs="*", help="default: gain_0.txt, gain_1.txt and gain_2.txt in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    paths = args.waveforms or [folder / f"gain_{index}.txt" for index in range(3)]
    try:
        found = figures([read(path, ["time", "vin", "vout", "v(ready)"]) for path in paths])
    except WaveformError as error:
        sys.exit(f"gain_figures: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
