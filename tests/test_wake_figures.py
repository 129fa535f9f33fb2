import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import wake_figures  # noqa: E402
from waveforms import WaveformError, read  # noqa: E402

SUPPLY = 1.8
T_EN = 21e-6


def wake(final=0.2, step=-4e-3, tau=1.8e-3, t_ready=1.02e-3, t_cm=150e-6, ripple=0.2e-3, stop=3.6e-3, boosted_error=None):
    """A wake waveform: boosted settling to READY, then a decay with tau toward final, chopper ripple on top."""
    time = np.linspace(0, stop, 36001)
    vout = np.where(time < T_EN, 0.0, final + step - (final + step) * np.exp(-(time - T_EN) / 90e-6))
    if boosted_error is not None:
        vout = np.where(time < t_ready, vout + boosted_error, vout)
    after = time >= t_ready
    vout[after] = final + step * np.exp(-(time[after] - t_ready) / tau)
    vout += ripple * np.sign(np.sin(2 * np.pi * time / 50e-6))
    vcm = np.where(time < T_EN + t_cm, 0.0, 0.6)
    return {
        "time": time,
        "vout": vout,
        "vcm_ota": vcm,
        "v(ready)": np.where(time < t_ready, 0.0, SUPPLY),
        "v(en)": np.where(time < T_EN, 0.0, SUPPLY),
        "v(iref)": np.where(time < T_EN, 0.0, 1.2),
        "v(vdd)": np.full_like(time, SUPPLY),
    }


def test_known_final_value_and_times():
    found = wake_figures.figures(wake())
    assert found["vout_mv"] == pytest.approx(200.0, abs=0.2)
    assert found["tau_normal_ms"] == pytest.approx(1.8, rel=0.05)
    assert found["t_ready_ms"] == pytest.approx(0.999, abs=0.002)
    # 4 mV decaying with 1.8 ms, plus 0.2 mV of ripple, enters the 2 mV band ln(4/1.8) tau after READY
    assert found["t_settle_ms"] == pytest.approx(0.999 + 1.8 * np.log(4 / 1.8), abs=0.03)
    assert found["t_start_us"] == pytest.approx(150, abs=1)


def test_start_up_reads_period_averages_and_the_spike_peak():
    # 25 mV kicks of 2 us at every chopper edge stay out of the start-up time; they lift the mean by 2 mV,
    # so they peak 23 mV above it
    columns = wake(t_cm=150e-6)
    time = columns["time"]
    kicks = np.where(np.mod(time, 25e-6) < 2e-6, 25e-3, 0.0)
    columns["vcm_ota"] = columns["vcm_ota"] + np.where(time > T_EN + 150e-6, kicks, 0.0)
    found = wake_figures.figures(columns)
    assert found["t_start_us"] == pytest.approx(150, abs=1)
    assert found["cm_spike_mv"] == pytest.approx(23, abs=0.1)


def test_late_common_mode_sets_start_up():
    found = wake_figures.figures(wake(t_cm=400e-6))
    assert found["t_start_us"] == pytest.approx(400, abs=1)
    assert found["cm_spike_mv"] == pytest.approx(0, abs=1e-6)


def test_common_mode_that_never_starts_fails():
    columns = wake()
    columns["vcm_ota"] = np.where(columns["time"] < columns["time"][-1] - 100e-6, 0.0, 0.6)
    with pytest.raises(WaveformError, match="common mode"):
        wake_figures.figures(columns)


def test_a_fast_release_transient_does_not_bend_the_final_value():
    # a 1.6 mV dip that recovers in 50 us after READY, on top of the slow decay
    columns = wake()
    time = columns["time"]
    after = time >= 0.999e-3 + T_EN
    columns["vout"] = columns["vout"] - np.where(after, 1.6e-3 * np.exp(-(time - 0.999e-3 - T_EN) / 50e-6), 0.0)
    found = wake_figures.figures(columns)
    assert found["vout_mv"] == pytest.approx(200.0, abs=0.2)


def test_a_late_read_final_value_is_not_used():
    # a final value read at the end of a short run would pass this case; the fit must not
    found = wake_figures.figures(wake(stop=3.0e-3))
    assert found["t_settle_ms"] > 2.0


def test_double_gain_is_seen():
    assert wake_figures.figures(wake(final=0.4))["vout_mv"] == pytest.approx(400.0, abs=0.2)


def test_negative_output_keeps_its_sign():
    assert wake_figures.figures(wake(final=-0.2, step=4e-3))["vout_mv"] == pytest.approx(-200.0, abs=0.2)


def test_settling_before_ready_counts_ready():
    found = wake_figures.figures(wake(step=0.5e-3))
    assert found["t_settle_ms"] == pytest.approx(found["t_ready_ms"], abs=1e-3)


def test_late_boosted_error_counts_when_it_ends_after_ready():
    # outside the band only before READY, so READY decides
    early = wake_figures.figures(wake(step=0.5e-3, boosted_error=5e-3))
    assert early["t_settle_ms"] == pytest.approx(early["t_ready_ms"], abs=1e-3)
    # outside the band after READY, so the band decides
    late = wake_figures.figures(wake(step=-6e-3))
    assert late["t_settle_ms"] > late["t_ready_ms"] + 1.0


def test_swapped_ready_edge_fails():
    columns = wake()
    columns["v(ready)"] = SUPPLY - columns["v(ready)"]
    with pytest.raises(WaveformError):
        wake_figures.figures(columns)


def test_output_that_never_settles_fails():
    columns = wake()
    columns["vout"] = columns["vout"] + 10e-3 * np.sin(2 * np.pi * columns["time"] / 400e-6)
    with pytest.raises(WaveformError):
        wake_figures.figures(columns)


def test_iref_pin_below_ground_fails():
    columns = wake()
    columns["v(iref)"] = np.where(columns["time"] < 100e-6, -0.3, 1.2)
    with pytest.raises(WaveformError, match="IREF"):
        wake_figures.figures(columns)


def test_garbled_file_fails():
    with pytest.raises(WaveformError, match="not a number"):
        read(ROOT / "tests/cases/wake_garbled.txt", ["time", "vout"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read(tmp_path / "absent.txt", ["time"])


def test_missing_column_fails_from_the_command_line(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        wake_figures.main([str(ROOT / "tests/cases/ramp_missing_vin.txt")])
    assert "no column" in str(stop.value)
