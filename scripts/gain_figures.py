"""The gain bench: one run of the analog chain at each input point, read in normal mode after READY's time."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_runs  # noqa: E402
from ngspice_runs import BenchError  # noqa: E402
from waveforms import CHOPPER_PERIOD, WaveformError, crossing, final_after_ready, period_averages, read  # noqa: E402

POINTS = (-10e-3, 0.0, 10e-3)
DECK = "benches/gain_point.sp"
FIT_RMS_LIMIT = 0.1e-3
# the input points must lie at least this far apart for a slope
MIN_STEP = 1e-3


def point(columns, t_ready=None):
    """Input, settled output after READY and boosted output over the last four periods before READY.

    READY's time comes from the v(ready) column unless it is given.
    """
    time, vout = columns["time"], columns["vout"]
    if t_ready is None:
        ready = columns["v(ready)"]
        t_ready = crossing(time, ready, (ready.max() + ready.min()) / 2)
    final, _, _, _ = final_after_ready(time, vout, t_ready, FIT_RMS_LIMIT)
    end = np.floor(t_ready / CHOPPER_PERIOD + 1e-6) * CHOPPER_PERIOD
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


def figures(runs, t_ready=None):
    read_points = [point(columns, t_ready) for columns in runs]
    normal = slopes([(vin, final) for vin, final, _ in read_points])
    boosted = slopes([(vin, boost) for vin, _, boost in read_points])
    return {
        "gain_min_vv": normal[0],
        "gain_max_vv": normal[1],
        "gain_boost_min_vv": boosted[0],
        "gain_boost_max_vv": boosted[1],
    }


def point_jobs(points, name, environment):
    """simulate_all jobs of the gain point deck, one for each input."""
    folder, header, netlist, cells = environment
    return [(f"{name}_{index}", DECK, folder, header, netlist, cells, ["t_ready_s"], {"vd": f"{vd:g}"})
            for index, vd in enumerate(points)]


def point_runs(results):
    """Each point run's columns and READY's time, which must be the same in every run."""
    runs = [(read(work / "gain.txt", ["time", "vin", "vout"]), found["t_ready_s"]) for found, work in results]
    times = {t_ready for _, t_ready in runs}
    if len(times) != 1:
        raise BenchError(f"the point runs give READY at different times: {sorted(times)}")
    return [columns for columns, _ in runs], times.pop()


def chain_points(points, name, environment):
    """Runs the gain point deck once for each input, all at once."""
    jobs = point_jobs(points, name, environment)
    return point_runs(ngspice_runs.simulate_all(jobs, workers=len(jobs)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", nargs="*", help="read these wakes instead of running the chain")
    parser.add_argument("--t-ready", type=float, help="READY's time in s for waveforms without a v(ready) column")
    args = parser.parse_args(argv)
    try:
        if args.waveforms:
            needed = ["time", "vin", "vout"] + (["v(ready)"] if args.t_ready is None else [])
            runs, t_ready = [read(path, needed) for path in args.waveforms], args.t_ready
        else:
            runs, t_ready = chain_points(POINTS, "gain", ngspice_runs.environment())
        found = figures(runs, t_ready)
    except (WaveformError, BenchError) as error:
        sys.exit(f"gain_figures: {error}")
    ngspice_runs.report(found)


if __name__ == "__main__":
    main()
