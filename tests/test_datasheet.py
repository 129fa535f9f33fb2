import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_values_gather_samples_under_their_corner():
    found = datasheet.values(CASES / "datasheet_values.csv")
    assert found["offset"]["tt_027C_1v80"] == [-25.7, 159.3]
    assert found["offset"]["ff_070C_1v98"] == [12.5]
    assert found["power"] == {"tt_027C_1v80": [14.73]}


def test_values_refuse_a_garbled_number(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npower,tt_027C_1v80,,uW,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="no number"):
        datasheet.values(path)


def test_values_refuse_a_missing_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.values(tmp_path / "values.csv")


def test_span_takes_min_and_max_in_both_orders():
    assert datasheet.span({"tt_027C_1v80": [2.0], "ss_000C_1v62": [1.0], "ff_070C_1v98": [3.0]}, 1) == ("1.0", "2.0", "3.0")
    assert datasheet.span({"tt_027C_1v80": [2.0], "ss_000C_1v62": [3.0], "ff_070C_1v98": [1.0]}, 1) == ("1.0", "2.0", "3.0")


def test_span_leaves_typical_blank_over_seeds():
    assert datasheet.span({"tt_027C_1v80": [-5.0, 7.0]}, 0) == ("-5", "", "7")


def test_limit_text():
    assert datasheet.limit_text({"min": -250, "max": 250, "unit": "uV"}) == "-250 to 250 uV"
    assert datasheet.limit_text({"min": None, "max": 16, "unit": "uW"}) == "at most 16 uW"
    assert datasheet.limit_text({"min": 45, "max": None, "unit": "deg"}) == "at least 45 deg"


def test_characteristics_refuse_a_row_with_no_value():
    locked = {row: {"min": 0, "max": None, "unit": ""} for row, *_ in datasheet.ROWS}
    found = {row: {"tt_027C_1v80": [1.0]} for row, *_ in datasheet.ROWS[1:]}
    with pytest.raises(datasheet.DatasheetError, match="no value for row offset"):
        datasheet.characteristics(found, locked)


def test_offset_shares_need_every_share(tmp_path):
    for corner in datasheet.CORNERS:
        folder = tmp_path / "spec" / "offset" / f"{corner}_sample_1"
        folder.mkdir(parents=True)
        folder.joinpath("run.log").write_text("vos_front_uv = 0.1\nvos_vtoi_uv = -3\nvos_filter_uv = 2\n")
    shares = datasheet.offset_shares(tmp_path)
    assert shares["ss_000C_1v62"]["vos_vtoi_uv"] == [-3.0]
    tmp_path.joinpath("spec/offset/ff_070C_1v98_sample_1/run.log").write_text("vos_front_uv = 0.1\n")
    with pytest.raises(datasheet.DatasheetError, match="prints no vos_vtoi_uv"):
        datasheet.offset_shares(tmp_path)


def test_offset_shares_need_every_corner(tmp_path):
    folder = tmp_path / "spec" / "offset" / "tt_027C_1v80_sample_1"
    folder.mkdir(parents=True)
    folder.joinpath("run.log").write_text("vos_front_uv = 0.1\nvos_vtoi_uv = -3\nvos_filter_uv = 2\n")
    with pytest.raises(datasheet.DatasheetError, match="cover"):
        datasheet.offset_shares(tmp_path)


def test_model_summary_needs_three_corners(tmp_path):
    tmp_path.joinpath("summary.csv").write_text("figure,tt_027C_1v80\ninl_pct,0.05\n")
    with pytest.raises(datasheet.DatasheetError, match="three corners"):
        datasheet.model_summary(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="make model"):
        datasheet.model_summary(tmp_path / "missing")


def test_readme_table_goes_between_the_markers(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(f"before\n{datasheet.README_START}\nold\n{datasheet.README_END}\nafter\n")
    text = datasheet.replace_readme(path, "| new |")
    assert text == f"before\n{datasheet.README_START}\n| new |\n{datasheet.README_END}\nafter\n"
    path.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.replace_readme(path, "| new |")


def test_records_read_columns_by_name(tmp_path):
    path = tmp_path / "model_noise.csv"
    path.write_text("frequency_hz,unchopped_nv,thermal_chopped_gain_nv\n10,900,80\n100,300,81\n")
    found = datasheet.records(path, ["thermal_chopped_gain_nv", "frequency_hz"])
    assert list(found["frequency_hz"]) == [10.0, 100.0]
    assert list(found["thermal_chopped_gain_nv"]) == [80.0, 81.0]


def test_records_refuse_a_missing_column_and_a_garbled_cell(tmp_path):
    path = tmp_path / "model_transfer.csv"
    path.write_text("vd_mv,vout_mv\n-10,-200\n10,200\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.records(path, ["vd_mv", "inl_pct"])
    path.write_text("vd_mv,inl_pct\n-10,0\n10,x\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.records(path, ["vd_mv", "inl_pct"])
    path.write_text("vd_mv,inl_pct\n-10,0\n10\n")
    with pytest.raises(datasheet.DatasheetError, match="length"):
        datasheet.records(path, ["vd_mv", "inl_pct"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.records(tmp_path / "absent.csv", ["vd_mv"])
