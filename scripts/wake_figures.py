"""Figures of the wake bench from its waveform: settling time, start-up time, settled output and the IREF pin."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveforms import CHOPPER_PERIOD, WaveformError, crossing, final_after_ready, period_averages, read  # noqa: E402

BAND = 2e-3
CM_BAND = 20e-3
# the fitted final value must be good to 0.2 mV, so the fit may leave no more than this
FIT_RMS_LIMIT = 0.1e-3
PIN_TOLERANCE = 10e-3


def last_outside(time, values, centre, band, after):
    """Time of the last sample after `after` that lies outside centre +/- band, or `after` if there is none."""
    outside = np.flatnonzero((np.abs(values - centre) > band) & (time >= after))
    if not len(outside):
        return after
    if outside[-1] == len(time) - 1:
        raise WaveformError(f"still outside {centre:g} +/- {band:g} at the end of the run")
    return time[outside[-1] + 1]


def figures(columns):
    time, vout, vcm = columns["time"], columns["vout"], columns["vcm_ota"]
    supply = float(np.median(columns["v(vdd)"]))
    t_en = crossing(time, columns["v(en)"], supply / 2)
    t_ready = crossing(time, columns["v(ready)"], supply / 2, after=t_en)

    final, step, tau, rms = final_after_ready(time, vout, t_ready, FIT_RMS_LIMIT)
    settled = last_outside(time, vout, final, BAND, t_en)

    # start-up on whole chopper periods from EN, because the common mode kicks at every chopper edge
    last_periods = time >= time[-1] - 4 * CHOPPER_PERIOD
    cm_final = float(np.mean(vcm[last_periods]))
    cm_ends, cm_averages = period_averages(time, vcm, t_en, time[-1])
    cm_ends = cm_ends + CHOPPER_PERIOD / 2
    outside = np.flatnonzero(np.abs(cm_averages - cm_final) > CM_BAND)
    if len(outside) and outside[-1] == len(cm_ends) - 1:
        raise WaveformError(f"the common mode is still outside {cm_final:g} +/- {CM_BAND:g} at the end of the run")
    started = cm_ends[outside[-1] if len(outside) else 0]
    spike = float(np.max(np.abs(vcm[last_periods] - cm_final)))

    pin = columns["v(iref)"][time >= t_en]
    if pin.min() < -PIN_TOLERANCE or pin.max() > supply + PIN_TOLERANCE:
        raise WaveformError(f"the IREF pin leaves 0 to {supply:g} V after EN ({pin.min():.3f} to {pin.max():.3f} V)")

    return {
        "t_settle_ms": (max(settled, t_ready) - t_en) * 1e3,
        "t_ready_ms": (t_ready - t_en) * 1e3,
        "t_start_us": (started - t_en) * 1e6,
        "cm_spike_mv": spike * 1e3,
        "vout_mv": final * 1e3,
        "step_after_ready_mv": step * 1e3,
        "tau_normal_ms": tau * 1e3,
        "fit_rms_mv": rms * 1e3,
        "iref_min_v": float(pin.min()),
        "iref_max_v": float(pin.max()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="default: wake.txt in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    path = args.waveform or Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake.txt"
    try:
        found = figures(read(path, ["time", "vout", "vcm_ota", "v(ready)", "v(en)", "v(iref)", "v(vdd)"]))
    except WaveformError as error:
        sys.exit(f"wake_figures: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
