"""The model bench: block simulations at the corner, the model built from them, and the analog chain to compare."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import gopowersense_model as model  # noqa: E402
import gain_figures  # noqa: E402
import ngspice_runs  # noqa: E402
from gain_figures import point, slopes  # noqa: E402
from ngspice_runs import BenchError  # noqa: E402
from waveforms import CHOPPER_PERIOD, WaveformError, period_averages, read  # noqa: E402

# block decks and the figures the model takes from each
BLOCKS = {
    "vtoi_gm": ("benches/blocks/vtoi_gm.sp", ["rdeg_ohm", "gm_error_pct", "i0_ua"]),
    "corner_filter": ("benches/blocks/corner_filter.sp",
                      ["af_normal", "fc_normal_hz", "fc_boost_hz", "h_20k_normal_db", "shelf_db"]),
    "backend_chain": ("benches/blocks/backend_chain.sp", ["offset_in", "gain_backend"]),
    "model_core": ("benches/model_core.sp", ["c_unit_ff"]),
    "model_chain": ("benches/model_chain.sp", ["icore_ua", "loop_gain_db", "ugf_signal_hz"]),
    "model_backend": ("benches/model_backend.sp", ["rl_ohm"]),
}

# the core deck's timing and source
CHOP_START = 40e-6
SOURCE_RESISTANCE = 1e3
INPUT_STEP = 10e-3
READ_PERIODS = (2, 3)
# the read periods must agree this closely, or the core is still starting
SETTLED = 1e-3

# the comparison points of the analog chain and the model's sweep
POINTS = (0.0, 10e-3)
SWEEP = np.linspace(-10e-3, 10e-3, 201)
RIPPLE_DELAY = 500e-6

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number with its scale suffix (1.2f, 3meg, 4e-15)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: '{text}'")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def core_capacitances(netlist, unit):
    """Capacitances between the core's nets: its MIM units at `unit` farads and any extracted capacitors."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+gopowersense_core\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"{netlist} holds no gopowersense_core")
    found = {}
    for line in match[0].split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if "sky130_fd_pr__cap_mim_m3_1" in words:
            sizes = dict(word.split("=") for word in words if "=" in word)
            area = spice_number(sizes.get("w", "0")) * spice_number(sizes.get("l", "0"))
            value = unit * area / (11.03 * 11.03)
        elif words[0][0].lower() == "c":
            value = spice_number(words[3])
        else:
            continue
        pair = tuple(sorted(words[1:3]))
        if pair[0] != pair[1]:
            found[pair] = found.get(pair, 0.0) + value
    if not found:
        raise BenchError(f"the core in {netlist} has no capacitors")
    return found


def two_exponentials(grid, values):
    """Fit of values = final - a1 exp(-t/tau1) - a2 exp(-t/tau2): final, [(a1, tau1), (a2, tau2)], rms.

    The amplitudes are linear for given time constants, so a grid of time constant pairs is searched
    and its best point refined.
    """
    def solve(log_taus):
        taus = np.exp(log_taus)
        design = np.column_stack([np.ones_like(grid), -np.exp(-grid / taus[0]), -np.exp(-grid / taus[1])])
        coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
        return coefficients, float(np.sqrt(np.mean((design @ coefficients - values) ** 2)))

    fast = np.log(np.geomspace(2e-9, 1e-6, 24))
    slow = np.log(np.geomspace(0.2e-6, 4 * grid[-1], 24))
    pairs = [(a, b) for a in fast for b in slow if b > a]
    best = min(pairs, key=lambda pair: solve(pair)[1])
    found = optimize.minimize(lambda pair: solve(pair)[1], best, method="Nelder-Mead",
                              options={"xatol": 1e-6, "fatol": 1e-12, "maxiter": 2000})
    log_taus = found.x if found.fun <= solve(best)[1] else best
    (final, a1, a2), rms = solve(log_taus)
    tau1, tau2 = np.exp(log_taus)
    return final, [(a1, tau1), (a2, tau2)], rms


def settling_terms(columns, periods=READ_PERIODS):
    """Settled level and two exponentials of each half period of the demodulated core output.

    Returns, for phase 1 and phase 2, the settled level per volt of input, the terms (a, tau) relative
    to it, and the mean level per volt of input.
    """
    time, vdem = columns["time"], columns["vdem"]
    grid = np.linspace(0, model.HALF_PERIOD, 2000, endpoint=False)
    phases = {1: [], 2: []}
    for period in range(periods[0], periods[1] + 1):
        for phase in (1, 2):
            edge = CHOP_START + (period - 1) * CHOPPER_PERIOD + (phase - 1) * model.HALF_PERIOD
            if edge + model.HALF_PERIOD > time[-1] + 1e-12:
                raise BenchError(f"the core run ends before the half period at {edge * 1e6:.0f} us")
            values = np.interp(edge + grid, time, vdem)
            final, terms, _ = two_exponentials(grid, values)
            if not final > 0:
                raise BenchError(f"the core output settles to {final * 1e3:.3f} mV at {edge * 1e6:.0f} us")
            phases[phase].append((final, [(a / final, tau) for a, tau in terms], np.mean(values)))
    means = [sum(phases[phase][k][2] for phase in (1, 2)) / 2 for k in range(len(phases[1]))]
    if max(means) - min(means) > SETTLED * abs(np.mean(means)):
        raise BenchError("the chopped core has not settled: its period averages differ by "
                         f"{100 * (max(means) - min(means)) / abs(np.mean(means)):.2f} %")
    found = {}
    for phase, fits in phases.items():
        final = np.mean([fit[0] for fit in fits])
        terms = [(np.mean([fit[1][k][0] for fit in fits]), np.mean([fit[1][k][1] for fit in fits])) for k in range(2)]
        found[phase] = (final / INPUT_STEP, terms, np.mean([fit[2] for fit in fits]) / INPUT_STEP)
    return found


def pumped_charge(columns, periods=READ_PERIODS):
    """Differential charge that leaves the input pins in one chopper period, from the pin currents."""
    time = columns["time"]
    start = CHOP_START + (periods[0] - 1) * CHOPPER_PERIOD
    stop = CHOP_START + periods[1] * CHOPPER_PERIOD
    _, pin_p = period_averages(time, columns["i(vinp)"], start, stop)
    _, pin_n = period_averages(time, columns["i(vinn)"], start, stop)
    return float(np.mean(pin_p - pin_n)) * CHOPPER_PERIOD


def demodulated_period(columns, periods=READ_PERIODS, points=2000):
    """One chopper period of the demodulated core output at uniform samples, averaged over the read periods."""
    time, vdem = columns["time"], columns["vdem"]
    grid = np.arange(points) / points * CHOPPER_PERIOD
    waves = [np.interp(CHOP_START + (period - 1) * CHOPPER_PERIOD + grid, time, vdem)
             for period in range(periods[0], periods[1] + 1)]
    return np.mean(waves, axis=0)


def filter_response(columns, frequency):
    """The filter's complex response at the given frequencies, interpolated in log magnitude and phase."""
    response = columns["h_real"] + 1j * columns["h_imag"]
    grid = np.log(columns["frequency"])
    magnitude = np.interp(np.log(frequency), grid, np.log(np.abs(response)))
    phase = np.interp(np.log(frequency), grid, np.unwrap(np.angle(response)))
    return np.exp(magnitude + 1j * phase)


def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real values, by name."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise BenchError(f"{path} is not an ngspice raw file")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        names = [lines[index + 1 + k].split()[1] for k in range(count)]
        start = lines.index("Values:", index)
        values = [float(line.split()[-1]) for line in lines[start + 1:] if line.strip()]
    except (KeyError, ValueError, IndexError):
        raise BenchError(f"{path}: the raw file is garbled") from None
    if len(values) != count * points:
        raise BenchError(f"{path} holds {len(values)} values, not {count} vectors of {points} points")
    table = np.array(values).reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def noise_densities(vectors):
    """Frequency, the unchopped path's input-referred density, and its output density without flicker."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise BenchError(f"the noise run has no {name}")
    frequency, total_in, total_out = vectors["frequency"], vectors["inoise_spectrum"], vectors["onoise_spectrum"]
    flicker = [value for name, value in vectors.items() if name.endswith(".1overf")]
    if not flicker:
        raise BenchError("the noise run lists no flicker contribution")
    flicker_out = np.sqrt(np.sum(np.square(flicker), axis=0))
    if np.any(flicker_out > total_out * (1 + 1e-6)):
        raise BenchError("the flicker contributions exceed the total noise")
    return frequency, total_in, np.sqrt(np.maximum(total_out ** 2 - flicker_out ** 2, 0.0))


def transistor_ripple(columns, t_ready, delay=RIPPLE_DELAY):
    """Output peak-to-peak over the two chopper periods that end `delay` after READY, as the ripple bench reads it."""
    time, vout = columns["time"], columns["vout"]
    window = (time >= t_ready + delay - 2 * CHOPPER_PERIOD) & (time <= t_ready + delay)
    if t_ready + delay > time[-1] or window.sum() < 10:
        raise WaveformError("the run ends before the ripple window")
    return float(np.ptp(vout[window]))


def build(folder, netlist, blocks):
    """The model at this corner from the block runs in folder: its figures, transfer curve and noise density."""
    # front end
    unit = blocks["model_core"]["c_unit_ff"] * 1e-15
    capacitances = core_capacitances(netlist, unit)
    ratio = {1: model.capacitive_gain(capacitances, "cp"), 2: model.capacitive_gain(capacitances, "cn")}
    loop_gain = 10 ** (blocks["model_chain"]["loop_gain_db"] / 20)
    core = folder / "model_core"
    chopped = settling_terms(read(core / "model_core_10.txt", ["time", "vdem"]))
    front = {phase: model.front_end_gain(ratio[phase], loop_gain, chopped[phase][1]) for phase in (1, 2)}
    front_gain = (front[1] + front[2]) / 2

    # back end
    vtoi = blocks["vtoi_gm"]
    back_gain = model.backend_gain(blocks["model_backend"]["rl_ohm"], vtoi["rdeg_ohm"],
                                   blocks["corner_filter"]["af_normal"], vtoi["gm_error_pct"] / 100)
    sweep = read(folder / "model_backend" / "model_backend.txt", ["v(diff)", "idiff"])
    vtoi_input, current = sweep["v(diff)"], sweep["idiff"]
    ends = (np.interp(0.2, vtoi_input, current) - np.interp(-0.2, vtoi_input, current)) / 0.4
    shape = current / ends

    # transfer curve
    curve = model.transfer_curve(SWEEP, front_gain, back_gain, vtoi_input, shape)
    gain = model.slope(SWEEP, curve, *POINTS)

    # offset
    charge = pumped_charge(read(core / "model_core_0.txt", ["time", "i(vinp)", "i(vinn)"]))
    offset = (model.charge_injection_offset(charge, SOURCE_RESISTANCE)
              + model.referred_backend_offset(blocks["backend_chain"]["offset_in"] * 20, front_gain))

    # ripple
    period = demodulated_period(read(core / "model_core_10.txt", ["time", "vdem"]))
    corner = blocks["corner_filter"]["fc_normal_hz"]
    filtered = read(folder / "corner_filter" / "corner_filter_normal.txt", ["frequency", "h_real", "h_imag"])
    amplitudes = model.harmonics(period)
    amplitudes = amplitudes[:int(filtered["frequency"][-1] / model.CHOP_FREQUENCY)]
    harmonic = np.arange(1, len(amplitudes) + 1) * model.CHOP_FREQUENCY
    response = filter_response(filtered, harmonic)
    ripple = model.ripple_peak_to_peak(amplitudes, back_gain, response) / gain
    ripple_one_pole = model.ripple_peak_to_peak(amplitudes, back_gain, model.low_pass(harmonic, corner)) / gain

    # noise
    frequency, total_in, thermal_out = noise_densities(read_raw(folder / "model_chain" / "model_noise.raw"))
    floor = model.chopped_floor(frequency, thermal_out / front_gain)

    figures = {
        "model_gain_vv": gain,
        "inl_pct": model.integral_nonlinearity(SWEEP, curve),
        "model_front_gain_vv": front_gain,
        "model_back_gain": back_gain,
        "model_ratio_phase1": ratio[1],
        "model_ratio_phase2": ratio[2],
        "model_loop_gain_db": blocks["model_chain"]["loop_gain_db"],
        "model_settling_phase1": model.settling_factor(chopped[1][1]),
        "model_settling_phase2": model.settling_factor(chopped[2][1]),
        "core_chopped_gain_vv": (chopped[1][2] + chopped[2][2]) / 2,
        "model_pumped_charge_fc": charge * 1e15,
        "model_offset_uv": offset * 1e6,
        "model_ripple_uvpp": ripple * 1e6,
        "model_ripple_one_pole_uvpp": ripple_one_pole * 1e6,
        "model_fc_normal_hz": corner,
        "model_fc_boost_hz": blocks["corner_filter"]["fc_boost_hz"],
        "model_filter_20k_db": blocks["corner_filter"]["h_20k_normal_db"],
        "model_shelf_db": blocks["corner_filter"]["shelf_db"],
        "model_noise_floor_nv": floor * 1e9,
        "model_noise_uv": model.integrated_noise(floor, corner=corner) * 1e6,
        "unchopped_noise_20k_nv": float(np.interp(20e3, frequency, total_in)) * 1e9,
    }
    return {"figures": figures, "curve": (SWEEP, curve), "noise": (frequency, total_in, thermal_out / front_gain)}


def compare(runs, t_ready, found):
    """The analog chain's gain, offset and ripple from its point runs, and the model's gain error against it."""
    points = [(point(columns, t_ready)[:2], columns) for columns in runs]
    gain, _ = slopes([read_point for read_point, _ in points])
    zero = min(points, key=lambda item: abs(item[0][0]))
    full = max(points, key=lambda item: abs(item[0][0]))
    model_gain = found["figures"]["model_gain_vv"]
    return {
        "gain_error_pct": 100 * (model_gain / gain - 1),
        "transistor_gain_vv": gain,
        "transistor_offset_uv": zero[0][1] / gain * 1e6,
        "transistor_ripple_uvpp": transistor_ripple(full[1], t_ready) / gain * 1e6,
    }


def run(environment):
    """The block decks one after another beside the chain's two point runs."""
    folder, header, netlist, cells = environment
    jobs = gain_figures.point_jobs(POINTS, "chain", environment)
    jobs += [(name, deck, folder, header, netlist, cells, needed, None) for name, (deck, needed) in BLOCKS.items()]
    results = ngspice_runs.simulate_all(jobs, workers=len(POINTS) + 1)
    blocks = {name: found for name, (found, _) in zip(BLOCKS, results[len(POINTS):])}
    # the loop gain and the noise describe a biased core only if it draws its 3.5 uA
    core_current = blocks["model_chain"]["icore_ua"]
    if abs(core_current / 3.5 - 1) > 0.1:
        raise BenchError(f"model_chain: the core draws {core_current:.3f} uA, not 3.5 uA within 10 %")
    found = build(folder, netlist, blocks)
    runs, t_ready = gain_figures.point_runs(results[:len(POINTS)])
    found["figures"] = {**compare(runs, t_ready, found), **found["figures"]}
    return found


def write_records(folder, results):
    """The transfer curve, its nonlinearity and the noise density as CSV files beside the run."""
    vd, vout = results["curve"]
    deviation = model.end_point_deviation(vd, vout)
    with open(folder / "model_transfer.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vd_mv", "vout_mv", "inl_pct"])
        for x, y, z in zip(vd, vout, deviation):
            writer.writerow([f"{x * 1e3:.4f}", f"{y * 1e3:.6f}", f"{z:.6f}"])
    frequency, total_in, thermal_in = results["noise"]
    with open(folder / "model_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "unchopped_nv", "thermal_chopped_gain_nv"])
        for f, total, thermal in zip(frequency, total_in, thermal_in):
            writer.writerow([f"{f:.6g}", f"{total * 1e9:.6g}", f"{thermal * 1e9:.6g}"])
    with open(folder / "model_figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure", "value"])
        for name, value in results["figures"].items():
            writer.writerow([name, f"{value:.6g}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        environment = ngspice_runs.environment()
        results = run(environment)
    except (BenchError, WaveformError, model.ModelError) as error:
        sys.exit(f"model_bench: {error}")
    write_records(environment[0], results)
    ngspice_runs.report(results["figures"])


if __name__ == "__main__":
    main()
