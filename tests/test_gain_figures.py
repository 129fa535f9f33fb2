import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gain_figures  # noqa: E402
from waveforms import WaveformError  # noqa: E402

SUPPLY = 1.8


def wake(vin, gain=20.0, boost_gain=None, step=-1.4e-3, tau=1.6e-3, t_ready=1.07e-3, stop=2.2e-3):
    """One wake at input vin: boosted output up to READY, then a decay with tau to gain * vin, ripple on top."""
    boost_gain = gain if boost_gain is None else boost_gain
    time = np.linspace(0, stop, 22001)
    final = gain * vin
    vout = np.where(time < t_ready, boost_gain * vin, final + step * np.exp(-(time - t_ready) / tau))
    vout = vout + 0.2e-3 * np.sign(np.sin(2 * np.pi * time / 50e-6))
    return {
        "time": time,
        "vin": np.full_like(time, vin),
        "vout": vout,
        "v(ready)": np.where(time < t_ready, 0.0, SUPPLY),
    }


def test_known_gain():
    found = gain_figures.figures([wake(-10e-3), wake(0.0), wake(10e-3)])
    assert found["gain_min_vv"] == pytest.approx(20.0, abs=0.02)
    assert found["gain_max_vv"] == pytest.approx(20.0, abs=0.02)


def test_boosted_gain_is_read_before_ready():
    found = gain_figures.figures([wake(vin, boost_gain=10.0) for vin in (-10e-3, 0.0, 10e-3)])
    assert found["gain_boost_min_vv"] == pytest.approx(10.0, abs=0.02)
    assert found["gain_min_vv"] == pytest.approx(20.0, abs=0.02)


def test_unequal_slopes_in_both_orders():
    bent = [wake(-10e-3, gain=18.0), wake(0.0), wake(10e-3, gain=22.0)]
    for runs in (bent, bent[::-1]):
        found = gain_figures.figures(runs)
        assert found["gain_min_vv"] == pytest.approx(18.0, abs=0.02)
        assert found["gain_max_vv"] == pytest.approx(22.0, abs=0.02)


def test_sign_of_the_output_is_kept():
    found = gain_figures.figures([wake(vin, gain=-20.0, step=1.4e-3) for vin in (-10e-3, 0.0, 10e-3)])
    assert found["gain_max_vv"] == pytest.approx(-20.0, abs=0.02)


def test_points_at_one_input_fail():
    with pytest.raises(WaveformError, match="too close"):
        gain_figures.figures([wake(10e-3), wake(10e-3), wake(0.0)])


def test_output_that_does_not_settle_fails():
    columns = wake(10e-3)
    columns["vout"] = columns["vout"] + 5e-3 * np.sin(2 * np.pi * columns["time"] / 300e-6)
    with pytest.raises(WaveformError, match="decay fit"):
        gain_figures.figures([wake(-10e-3), wake(0.0), columns])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        gain_figures.main([str(tmp_path / "gain_0.txt")])
    assert "cannot read" in str(stop.value)


def test_garbled_waveform_fails():
    with pytest.raises(SystemExit) as stop:
        gain_figures.main([str(ROOT / "tests/cases/wake_garbled.txt")])
    assert "not a number" in str(stop.value) or "no column" in str(stop.value)


def test_ready_time_given_for_chain_runs():
    runs = [wake(vin) for vin in (-10e-3, 0.0, 10e-3)]
    for columns in runs:
        del columns["v(ready)"]
    found = gain_figures.figures(runs, t_ready=1.07e-3)
    assert found["gain_min_vv"] == pytest.approx(20.0, abs=0.02)


def test_ready_time_at_a_wrong_edge_moves_the_boosted_read():
    runs = [wake(vin, boost_gain=10.0) for vin in (-10e-3, 0.0, 10e-3)]
    late = gain_figures.figures(runs, t_ready=1.6e-3)
    assert late["gain_boost_min_vv"] > 15.0
