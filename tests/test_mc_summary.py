import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import mc_summary  # noqa: E402


def write_runs(folder, corner, values, name="vos_uv", bench="offset"):
    for seed, value in enumerate(values, 1):
        run = folder / "spec" / bench / f"{corner}_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Doing analysis at TEMP = 27\n{name} = {value}\nother = 1\n")


def test_known_mean_and_sigma(tmp_path):
    write_runs(tmp_path, "tt_027C_1v80", [10.0, -30.0, 50.0, 10.0])
    row = mc_summary.summary([tmp_path], "offset", ["vos_uv"])["tt_027C_1v80"]["vos_uv"]
    assert row["n"] == 4
    assert row["mean"] == pytest.approx(10.0)
    # deviations 0, -40, 40, 0 over three degrees of freedom
    assert row["sigma"] == pytest.approx((3200 / 3) ** 0.5)
    assert row["min"] == -30.0 and row["max"] == 50.0


def test_worst_takes_the_magnitude_of_a_negative_mean(tmp_path):
    write_runs(tmp_path / "a", "ss_000C_1v62", [-100.0, -120.0])
    write_runs(tmp_path / "b", "ff_070C_1v98", [100.0, 120.0])
    table = mc_summary.summary([tmp_path / "a", tmp_path / "b"], "offset", ["vos_uv"])
    low, high = table["ss_000C_1v62"]["vos_uv"], table["ff_070C_1v98"]["vos_uv"]
    assert low["worst_3sigma"] == pytest.approx(high["worst_3sigma"])
    assert low["worst_3sigma"] == pytest.approx(110 + 3 * 200 ** 0.5)


def test_a_sample_without_its_figure_fails(tmp_path):
    write_runs(tmp_path, "tt_027C_1v80", [1.0, 2.0])
    (tmp_path / "spec/offset/tt_027C_1v80_sample_2/run.log").write_text("Error: no convergence\n")
    with pytest.raises(mc_summary.SummaryError, match="prints no vos_uv"):
        mc_summary.summary([tmp_path], "offset", ["vos_uv"])


def test_a_garbled_value_fails(tmp_path):
    write_runs(tmp_path, "tt_027C_1v80", ["1.0", "nonsense"])
    with pytest.raises(mc_summary.SummaryError, match="not a number"):
        mc_summary.summary([tmp_path], "offset", ["vos_uv"])


def test_no_samples_fail(tmp_path):
    with pytest.raises(SystemExit) as stop:
        mc_summary.main([str(tmp_path)])
    assert "no mismatch sample" in str(stop.value)
