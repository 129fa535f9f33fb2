"""Reading ngspice wrdata output and the few measurements that a deck cannot make."""

import math
from pathlib import Path

import numpy as np
from scipy import optimize

CHOPPER_PERIOD = 50e-6


class WaveformError(Exception):
    pass


def read(path, needed):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds a value that is not finite")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    missing = [name for name in needed if name not in columns]
    if missing:
        raise WaveformError(f"{path} has no column {', '.join(missing)} (it has {', '.join(names)})")
    if np.any(np.diff(columns[names[0]]) <= 0):
        raise WaveformError(f"{path}: time does not rise in every row")
    return columns


def crossing(time, values, level, rising=True, after=-math.inf):
    """First time after `after` that values cross level in the given direction, by linear interpolation."""
    above = values > level
    edges = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    edges = edges[time[edges + 1] > after]
    if not len(edges):
        raise WaveformError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    index = edges[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period_averages(time, values, start, stop, period=CHOPPER_PERIOD):
    """Averages over whole periods [start + k period, start + (k + 1) period] that end by stop, and their mid-times."""
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise WaveformError(f"no whole period of {period:g} s between {start:g} and {stop:g} s")
    middles, averages = [], []
    for k in range(count):
        low, high = start + k * period, start + (k + 1) * period
        inside = (time > low) & (time < high)
        grid = np.concatenate(([low], time[inside], [high]))
        samples = np.interp(grid, time, values)
        averages.append(np.trapezoid(samples, grid) / period)
        middles.append((low + high) / 2)
    return np.array(middles), np.array(averages)


def _exponential_fit(basis, target, time, start, taus):
    """Linear least squares for every tau of a grid, then a bounded search between the best point's neighbours."""

    def solve(tau):
        design = np.column_stack([*basis, np.exp(-(time - start) / tau)])
        coefficients, *_ = np.linalg.lstsq(design, target, rcond=None)
        residual = target - design @ coefficients
        return coefficients, math.sqrt(float(np.mean(residual ** 2)))

    errors = [solve(tau)[1] for tau in taus]
    best = int(np.argmin(errors))
    low, high = np.log(taus[max(best - 1, 0)]), np.log(taus[min(best + 1, len(taus) - 1)])
    if high > low:
        found = optimize.minimize_scalar(lambda log_tau: solve(math.exp(log_tau))[1], bounds=(low, high),
                                         method="bounded", options={"xatol": 1e-6})
        tau = math.exp(found.x)
    else:
        tau = taus[best]
    coefficients, rms = solve(tau)
    return coefficients, tau, rms


def fit_decay(time, values, start, taus=None):
    """Least-squares fit of values = final + step exp(-(time - start)/tau). Returns final, step, tau, rms residual."""
    if len(time) < 4:
        raise WaveformError("too few points to fit a decay")
    span = time[-1] - start
    taus = np.geomspace(span / 100, span * 10, 400) if taus is None else taus
    basis = [np.ones_like(time)]
    coefficients, tau, rms = _exponential_fit(basis, values, time, start, taus)
    return coefficients[0], coefficients[1], tau, rms


def fit_ramp(time, vin, vout, start, taus=None):
    """Fit of vout = gain vin + offset + lag exp(-(time - start)/tau), a ramp through one real pole. Returns gain, tau, rms."""
    if len(time) < 5:
        raise WaveformError("too few points to fit a ramp")
    span = time[-1] - start
    taus = np.geomspace(span / 100, span * 10, 400) if taus is None else taus
    basis = [vin, np.ones_like(time)]
    coefficients, tau, rms = _exponential_fit(basis, vout, time, start, taus)
    return coefficients[0], tau, rms


# The boost release at READY moves the filter master for about this long, a faster pole than the filter's,
# so the one-pole fit of the settled value starts after it.
RELEASE_SKIP = 200e-6
# READY follows its CLK edge by a few gate delays, which must not push the fit a whole period later
EDGE_DELAY = 0.5e-6


def final_after_ready(time, vout, t_ready, rms_limit, skip=RELEASE_SKIP):
    """Settled value of vout from a decay fit to its whole-period averages from `skip` after READY: final, step, tau, rms."""
    start = np.ceil((t_ready + skip - EDGE_DELAY) / CHOPPER_PERIOD) * CHOPPER_PERIOD
    middles, averages = period_averages(time, vout, start, time[-1])
    final, step, tau, rms = fit_decay(middles, averages, t_ready)
    if rms > rms_limit:
        raise WaveformError(f"the decay fit leaves {rms * 1e3:.3f} mV rms, more than {rms_limit * 1e3:g} mV")
    return final, step, tau, rms
