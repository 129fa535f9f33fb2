import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings_table  # noqa: E402

CHECKS = [("vtoi", "vtoi_gm", "gm_error_pct", -3, 3), ("core", "core_headroom", "margin_min_mv", 0, None)]


def log(folder, bench, corner, text):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_inside_and_outside_the_range(tmp_path):
    log(tmp_path, "vtoi_gm", "a", "gm_error_pct = -0.4\n")
    log(tmp_path, "vtoi_gm", "b", "gm_error_pct = -4.5\n")
    log(tmp_path, "core_headroom", "a", "margin_min_mv = 12\n")
    log(tmp_path, "core_headroom", "b", "margin_min_mv = -3\n")
    table = crossings_table.rows(tmp_path, ["a", "b"], CHECKS)
    assert [(row[1], row[4]) for row in table] == [("a", True), ("b", False), ("a", True), ("b", False)]
    assert table[1][3] == pytest.approx(-4.5)


def test_a_missing_run_or_figure_does_not_work(tmp_path):
    log(tmp_path, "vtoi_gm", "a", "Error: timestep too small\n")
    table = crossings_table.rows(tmp_path, ["a", "b"], CHECKS[:1])
    assert [row[3:] for row in table] == [(None, False), (None, False)]
    assert "no value" in crossings_table.render(table, CHECKS)


def test_the_last_printed_value_counts(tmp_path):
    log(tmp_path, "vtoi_gm", "a", "gm_error_pct = 9\nline without a figure\ngm_error_pct = 1\n")
    assert crossings_table.rows(tmp_path, ["a"], CHECKS[:1])[0][4]


def test_a_meas_line_gives_its_value(tmp_path):
    log(tmp_path, "vtoi_gm", "a", "gm_error_pct        =  -2.5e+00 at=  1.0e-04\n")
    assert crossings_table.rows(tmp_path, ["a"], CHECKS[:1])[0][3] == pytest.approx(-2.5)


def test_no_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        crossings_table.main([str(tmp_path)])
    assert "no signoff run" in str(stop.value)
