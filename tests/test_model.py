import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import gopowersense_model as model  # noqa: E402
import model_bench  # noqa: E402
import ngspice_runs  # noqa: E402
from model_bench import BenchError  # noqa: E402

UNIT = 0.25e-12


def ideal_core(extra=None):
    capacitances = {
        ("cp", "gp"): model.CIN_UNITS * UNIT,
        ("cn", "gn"): model.CIN_UNITS * UNIT,
        ("fbn", "gp"): model.CF_UNITS * UNIT,
        ("fbp", "gn"): model.CF_UNITS * UNIT,
    }
    capacitances.update(extra or {})
    return capacitances


# front end

def test_ideal_ota_gives_exactly_cin_over_cf():
    assert model.front_end_gain(model.CIN_UNITS / model.CF_UNITS) == 21.0
    for driven in ("cp", "cn"):
        assert model.capacitive_gain(ideal_core(), driven) == pytest.approx(21.0, rel=1e-12)


def test_parasitic_to_ground_at_both_inputs_keeps_the_ratio():
    grounded = ideal_core({("gp", "vss"): 2 * UNIT, ("gn", "vss"): 2 * UNIT, ("gn", "gp"): UNIT})
    assert model.capacitive_gain(grounded, "cp") == pytest.approx(21.0, rel=1e-12)


def test_cross_coupled_inputs_lower_the_ratio():
    crossed = ideal_core({("cp", "gn"): UNIT, ("cn", "gp"): UNIT})
    for driven in ("cp", "cn"):
        assert model.capacitive_gain(crossed, driven) == pytest.approx(20.0, rel=1e-9)


def test_core_without_feedback_fails():
    with pytest.raises(model.ModelError, match="without feedback"):
        model.capacitive_gain({("cp", "gp"): UNIT, ("cn", "gn"): UNIT}, "cp")


def test_finite_loop_gain():
    assert model.front_end_gain(21.0, loop_gain=99.0) == pytest.approx(20.79)
    assert model.loop_gain_factor(math.inf) == 1.0


def test_one_pole_settling_costs_four_tau_over_t():
    tau = 0.5e-6
    assert model.settling_factor([(2.0, tau)]) == pytest.approx(1 - 4 * tau * model.CHOP_FREQUENCY, rel=1e-9)
    assert model.settling_factor([]) == 1.0


def test_settling_as_slow_as_the_half_period():
    assert model.settling_factor([(1.0, model.HALF_PERIOD)]) == pytest.approx(math.exp(-1), rel=1e-12)


# back end and transfer curve

def test_backend_gain_is_two_rl_af_over_rdeg():
    assert model.backend_gain(333.5e3, 667e3, 1.0) == pytest.approx(1.0)
    assert model.backend_gain(333.5e3, 667e3, 1.002, gm_error=0.005) == pytest.approx(1.002 * 1.005)


def test_straight_curve_has_no_nonlinearity():
    vd = np.linspace(-10e-3, 10e-3, 201)
    vout = model.transfer_curve(vd, 20.0, 1.0)
    assert model.slope(vd, vout, 0.0, 10e-3) == pytest.approx(20.0)
    assert model.integral_nonlinearity(vd, vout) == pytest.approx(0.0, abs=1e-12)


def test_known_bow_in_percent_of_full_scale():
    # 1 mV of bow on a curve spanning 392 mV is 0.5 % of the 200 mV full scale, not 0.26 % of the span
    vd = np.linspace(-10e-3, 10e-3, 201)
    vout = 19.6 * vd + 1e-3 * (1 - (vd / 10e-3) ** 2)
    assert model.integral_nonlinearity(vd, vout) == pytest.approx(0.5)


def test_deviation_keeps_its_sign():
    vd = np.linspace(-10e-3, 10e-3, 201)
    bow = 1e-3 * (1 - (vd / 10e-3) ** 2)
    above = model.end_point_deviation(vd, 20.0 * vd + bow)
    below = model.end_point_deviation(vd, 20.0 * vd - bow)
    assert above[100] == pytest.approx(0.5)
    assert below[100] == pytest.approx(-0.5)
    assert above[0] == pytest.approx(0.0, abs=1e-12) and above[-1] == pytest.approx(0.0, abs=1e-12)
    assert model.integral_nonlinearity(vd, 20.0 * vd - bow) == pytest.approx(0.5)


def test_vtoi_shape_bends_the_curve():
    vtoi_input = np.linspace(-0.25, 0.25, 51)
    shape = vtoi_input - 0.5 * vtoi_input ** 3
    vd = np.linspace(-10e-3, 10e-3, 201)
    vout = model.transfer_curve(vd, 20.0, 1.0, vtoi_input, shape)
    assert vout[-1] == pytest.approx(0.2 - 0.5 * 0.2 ** 3, rel=1e-3)
    assert model.integral_nonlinearity(vd, vout) > 0


def test_curve_beyond_the_vtoi_sweep_fails():
    vtoi_input = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(model.ModelError, match="beyond the V-to-I sweep"):
        model.transfer_curve([-10e-3, 10e-3], 20.0, 1.0, vtoi_input, vtoi_input)


def test_flat_curve_fails():
    with pytest.raises(model.ModelError, match="no span"):
        model.integral_nonlinearity([0, 1], [1, 1])


# offset

def test_pumped_charge_drops_across_both_source_resistors():
    # 1 fC a period at 20 kHz is a mean current of 20 pA
    assert model.charge_injection_offset(1e-15, 1e3) == pytest.approx(20e-9)
    assert model.referred_backend_offset(2e-3, 20.0) == pytest.approx(100e-6)


# ripple

def test_first_order_filter_attenuation_at_20_khz():
    corner = 100.0
    expected = 1 / math.sqrt(1 + (20e3 / corner) ** 2)
    assert abs(model.low_pass(20e3, corner)) == pytest.approx(expected)
    sine = [1e-3 / 1j]
    response = model.low_pass([20e3], corner)
    assert model.ripple_peak_to_peak(sine, 1.0, response) == pytest.approx(2e-3 * expected, rel=1e-4)


def test_square_wave_through_the_filter_is_a_triangle():
    # far above the corner the filter integrates, so +-A for T/2 gives A T / (2 tau) peak to peak
    amplitude, corner = 1e-3, 100.0
    tau = 1 / (2 * math.pi * corner)
    response = model.low_pass(np.arange(1, 1000) * model.CHOP_FREQUENCY, corner)
    found = model.ripple_peak_to_peak(model.square_wave(amplitude, 999), 1.0, response)
    assert found == pytest.approx(amplitude / (2 * model.CHOP_FREQUENCY * tau), rel=0.01)


def test_response_of_another_length_fails():
    with pytest.raises(model.ModelError, match="harmonics against"):
        model.ripple_peak_to_peak(model.square_wave(1.0, 5), 1.0, model.low_pass([20e3], 100.0))


def test_harmonics_of_a_sampled_square_wave():
    samples = np.where(np.arange(2000) < 1000, 1.0, -1.0)
    found = model.harmonics(samples)
    assert abs(found[0]) == pytest.approx(4 / math.pi, rel=1e-3)
    assert abs(found[1]) == pytest.approx(0.0, abs=1e-9)


# noise

def test_white_density_integrates_to_density_times_root_bandwidth():
    assert model.integrated_noise(80e-9) == pytest.approx(80e-9 * math.sqrt(99.9))
    wide = model.integrated_noise(80e-9, corner=1e9)
    assert wide == pytest.approx(80e-9 * math.sqrt(99.9), rel=1e-6)


def test_filter_corner_narrows_the_band():
    # from 0 to infinity one pole passes pi/2 times its corner
    assert model.integrated_noise(1.0, 0.0, 1e12, corner=100.0) == pytest.approx(math.sqrt(50 * math.pi), rel=1e-6)


def test_chopping_keeps_a_white_density():
    frequency = np.geomspace(10, 100e6, 400)
    density = np.full_like(frequency, 80e-9)
    assert model.chopped_floor(frequency, density) == pytest.approx(80e-9, rel=0.01)


def test_chopping_folds_only_the_odd_harmonics():
    frequency = np.array([10.0, 30e3, 50e3, 70e3, 1e6])
    density = np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    assert model.chopped_floor(frequency, density, chop_frequency=25e3) == pytest.approx(0.0, abs=1e-12)


def test_density_below_the_chopper_fails():
    with pytest.raises(model.ModelError, match="does not reach"):
        model.chopped_floor([10.0, 100.0], [1.0, 1.0])


# the bench's reading of its runs

def test_figures_are_read_by_name():
    found = ngspice_runs.figures("a = 1\n b = 2.5e-3\nnote\n", ["a", "b"], "deck")
    assert found == {"a": 1.0, "b": 2.5e-3}


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="prints no loop_gain_db"):
        ngspice_runs.figures("icore_ua = 3.5\n", ["icore_ua", "loop_gain_db"], "model_chain")


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="not a number"):
        ngspice_runs.figures("rl_ohm = 3.3e5x\n", ["rl_ohm"], "model_backend")


def test_log_with_an_error_fails():
    text = (ROOT / "tests/cases/model_chain_failed.txt").read_text()
    with pytest.raises(BenchError, match="failed"):
        ngspice_runs.figures(text, ["loop_gain_db"], "model_chain")


def test_figure_named_after_an_error_is_no_error():
    assert ngspice_runs.figures("gm_error_pct = 0.5\n", ["gm_error_pct"], "vtoi_gm") == {"gm_error_pct": 0.5}


def test_spice_numbers():
    assert model_bench.spice_number("4.4e-16") == pytest.approx(4.4e-16)
    assert model_bench.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert model_bench.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(BenchError):
        model_bench.spice_number("f1")


def test_core_capacitances_from_a_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt gopowersense_core vdd vss inp inn outp outn p1 p1b p2 p2b pz pzb rst en ib fbp fbn\n"
        "X1 gp cp sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03\n"
        "X2 gp cp sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03\n"
        "X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03\n"
        "Cw0 cp gp 5f\n"
        "Cw1 gp vss 1.5e-15\n"
        ".ends\n")
    found = model_bench.core_capacitances(netlist, UNIT)
    assert found[("cp", "gp")] == pytest.approx(2 * UNIT + 5e-15)
    assert found[("gp", "vss")] == pytest.approx(1.5e-15)
    assert ("vss", "vss") not in found


def test_netlist_without_the_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gopowersense_vtoi vdd vss\n.ends\n")
    with pytest.raises(BenchError, match="no gopowersense_core"):
        model_bench.core_capacitances(netlist, UNIT)


def core_run(terms, final=(0.21, 0.20), stop=190e-6):
    """A demodulated core output that settles after every chopper edge with the given terms."""
    time = np.arange(0, stop + 1e-9, 5e-9)
    vdem = np.zeros_like(time)
    since = np.mod(time - model_bench.CHOP_START, model.HALF_PERIOD)
    phase = np.where(np.mod(time - model_bench.CHOP_START, 2 * model.HALF_PERIOD) < model.HALF_PERIOD, 0, 1)
    level = np.where(phase == 0, final[0], final[1])
    vdem = level * (1 - sum(a * np.exp(-since / tau) for a, tau in terms))
    return {"time": time, "vdem": vdem}


def test_settling_terms_are_recovered():
    terms = [(0.9, 0.15e-6), (0.45, 2.5e-6)]
    found = model_bench.settling_terms(core_run(terms))
    assert found[1][0] == pytest.approx(21.0, rel=1e-3)
    assert found[2][0] == pytest.approx(20.0, rel=1e-3)
    for phase in (1, 2):
        assert model.settling_factor(found[phase][1]) == pytest.approx(model.settling_factor(terms), rel=1e-3)


def test_core_still_starting_fails():
    columns = core_run([(0.9, 0.15e-6), (0.45, 2.5e-6)])
    columns["vdem"] = columns["vdem"] * (1 + 0.05 * np.exp(-columns["time"] / 60e-6))
    with pytest.raises(BenchError, match="has not settled"):
        model_bench.settling_terms(columns)


def test_core_run_that_ends_early_fails():
    with pytest.raises(BenchError, match="ends before"):
        model_bench.settling_terms(core_run([(0.5, 1e-6)], stop=150e-6))


def test_pumped_charge_from_pin_currents():
    time = np.linspace(0, 200e-6, 40001)
    columns = {"time": time, "i(vinp)": np.full_like(time, 30e-12), "i(vinn)": np.full_like(time, 10e-12)}
    assert model_bench.pumped_charge(columns) == pytest.approx(20e-12 * 50e-6)


def test_noise_run_is_split_into_flicker_and_thermal(tmp_path):
    vectors = model_bench.read_raw(ROOT / "tests/cases/model_noise_two_points.txt")
    frequency, total_in, thermal_out = model_bench.noise_densities(vectors)
    assert list(frequency) == [10.0, 20e3]
    assert thermal_out[1] == pytest.approx(math.sqrt(2e-6 ** 2 - 1e-6 ** 2), rel=1e-9)
    assert total_in[1] == pytest.approx(1e-7)


def test_garbled_noise_run_fails():
    with pytest.raises(BenchError, match="garbled"):
        model_bench.read_raw(ROOT / "tests/cases/model_noise_garbled.txt")


def test_missing_noise_run_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        model_bench.read_raw(tmp_path / "model_noise.raw")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        model_bench.main([])
    assert "run it through signoff" in str(stop.value)


def test_deck_takes_the_cells_from_the_netlist(tmp_path):
    text = ngspice_runs.prepare("benches/model_core.sp", "/h.spice", "/n.spice",
                               {"gopowersense_core", "gopowersense_vtoi", "gopowersense_output_chopper"})
    lines = text.split("\n")
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert not any(line.startswith(".include spice/") for line in lines)


def test_deck_parameters_come_ahead_of_the_deck():
    text = ngspice_runs.prepare("benches/gain_point.sp", "/h.spice", "/n.spice", set(), {"vd": "-0.01"})
    lines = text.split("\n")
    assert lines[3] == ".param vd=-0.01"
    assert lines.index(".param vd=-0.01") < next(k for k, line in enumerate(lines) if "vinp" in line)
