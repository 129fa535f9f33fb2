"""Gain of the typical run from its input ramp after READY."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveforms import CHOPPER_PERIOD, WaveformError, crossing, fit_ramp, period_averages, read  # noqa: E402

# a clean first-order response leaves far less; more means the output is not linear in the input
FIT_RMS_LIMIT = 1e-3


def ramp_window(time, vin):
    """Start and end of the input ramp: where vin leaves its first value and reaches its last."""
    first, last = vin[0], vin[-1]
    if abs(last - first) < 1e-3:
        raise WaveformError("the input does not ramp")
    moving = np.flatnonzero(np.abs(vin - first) > 1e-3 * abs(last - first))
    arrived = np.flatnonzero(np.abs(vin - last) <= 1e-3 * abs(last - first))
    return time[max(moving[0] - 1, 0)], time[arrived[0]]


def figures(columns):
    time, vin, vout = columns["time"], columns["vin"], columns["vout"]
    ready = columns["v(ready)"]
    t_ready = crossing(time, ready, (ready.max() + ready.min()) / 2)
    start, stop = ramp_window(time, vin)
    if start < t_ready:
        raise WaveformError(f"the ramp starts at {start * 1e3:.3f} ms, before READY at {t_ready * 1e3:.3f} ms")

    first = np.ceil(start / CHOPPER_PERIOD) * CHOPPER_PERIOD
    middles, vin_avg = period_averages(time, vin, first, stop)
    _, vout_avg = period_averages(time, vout, first, stop)
    gain, tau, rms = fit_ramp(middles, vin_avg, vout_avg, start)
    if rms > FIT_RMS_LIMIT:
        raise WaveformError(f"the ramp fit leaves {rms * 1e3:.3f} mV rms, more than {FIT_RMS_LIMIT * 1e3:g} mV")
    return {"ramp_gain_vv": gain, "ramp_tau_ms": tau * 1e3, "ramp_fit_rms_mv": rms * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="default: ramp.txt in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    path = args.waveform or Path(os.environ.get("SIGNOFF_DIR", ".")) / "ramp.txt"
    try:
        found = figures(read(path, ["time", "vin", "vout", "v(ready)"]))
    except WaveformError as error:
        sys.exit(f"ramp_figures: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
