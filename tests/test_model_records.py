import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_records  # noqa: E402
from model_records import RecordError  # noqa: E402


def corner_run(folder, figures=None):
    folder.mkdir(parents=True)
    figures = figures or {name: 1.0 for name in model_records.SUMMARY}
    (folder / "model_figures.csv").write_text("figure,value\n" + "".join(f"{k},{v}\n" for k, v in figures.items()))
    (folder / "model_transfer.csv").write_text("vd_mv,vout_mv,inl_pct\n-10,-200,0\n10,200,0\n")
    (folder / "model_noise.csv").write_text("frequency_hz,unchopped_nv,thermal_chopped_gain_nv\n10,900,80\n")


def test_summary_of_three_corners(tmp_path):
    for corner in model_records.CORNERS:
        corner_run(tmp_path / "runs" / corner)
    found = model_records.collect(tmp_path / "runs", tmp_path / "out")
    assert set(found) == set(model_records.CORNERS)
    lines = (tmp_path / "out/summary.csv").read_text().split("\n")
    assert lines[0] == "figure," + ",".join(model_records.CORNERS)
    assert (tmp_path / "out/ss_000C_1v62/model_transfer.csv").is_file()


def test_missing_corner_fails(tmp_path):
    corner_run(tmp_path / "runs" / "tt_027C_1v80")
    with pytest.raises(RecordError, match="did not finish at ss_000C_1v62"):
        model_records.collect(tmp_path / "runs", tmp_path / "out")


def test_garbled_figures_fail(tmp_path):
    for corner in model_records.CORNERS:
        corner_run(tmp_path / "runs" / corner)
    (tmp_path / "runs/ff_070C_1v98/model_figures.csv").write_text("figure,value\ngain_error_pct,1.2x\n")
    with pytest.raises(RecordError, match="not a name and a number"):
        model_records.collect(tmp_path / "runs", tmp_path / "out")


def test_missing_figure_fails(tmp_path):
    for corner in model_records.CORNERS:
        corner_run(tmp_path / "runs" / corner, {"gain_error_pct": 0.1})
    with pytest.raises(RecordError, match="has no"):
        model_records.collect(tmp_path / "runs", tmp_path / "out")
