import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ramp_figures  # noqa: E402
from waveforms import WaveformError  # noqa: E402


def ramp(gain=19.6, tau=1.5e-3, t_ready=1.02e-3, start=1.1e-3, stop=5.1e-3, ripple=0.2e-3):
    """A -10 to +10 mV ramp through one real pole of gain `gain`, starting settled, with chopper ripple."""
    time = np.linspace(0, stop, 51001)
    vin = np.interp(time, [0, start, stop], [-10e-3, -10e-3, 10e-3])
    rate = 20e-3 / (stop - start)
    lag = np.where(time < start, 0.0, rate * (time - start - tau * (1 - np.exp(-(time - start) / tau))))
    vout = gain * (-10e-3 + lag) + 0.1e-3 + ripple * np.sign(np.sin(2 * np.pi * time / 50e-6))
    return {"time": time, "vin": vin, "vout": vout, "v(ready)": np.where(time < t_ready, 0.0, 1.8)}


def test_known_gain():
    found = ramp_figures.figures(ramp())
    assert found["ramp_gain_vv"] == pytest.approx(19.6, rel=1e-3)
    assert found["ramp_tau_ms"] == pytest.approx(1.5, rel=0.05)


def test_half_gain_is_seen():
    assert ramp_figures.figures(ramp(gain=9.8))["ramp_gain_vv"] == pytest.approx(9.8, rel=1e-3)


def test_inverted_output_gives_negative_gain():
    assert ramp_figures.figures(ramp(gain=-19.6))["ramp_gain_vv"] == pytest.approx(-19.6, rel=1e-3)


def test_ramp_before_ready_fails():
    with pytest.raises(WaveformError, match="before READY"):
        ramp_figures.figures(ramp(t_ready=1.5e-3))


def test_flat_input_fails():
    columns = ramp()
    columns["vin"] = np.zeros_like(columns["vin"])
    with pytest.raises(WaveformError, match="does not ramp"):
        ramp_figures.figures(columns)


def test_clipped_output_fails():
    columns = ramp()
    columns["vout"] = np.clip(columns["vout"], -0.2, 0.0)
    with pytest.raises(WaveformError, match="fit leaves"):
        ramp_figures.figures(columns)


def test_missing_column_fails():
    with pytest.raises(SystemExit) as stop:
        ramp_figures.main([str(ROOT / "tests/cases/ramp_missing_vin.txt")])
    assert "no column vin" in str(stop.value)
