import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402
from flow_figures import PLACE, FlowError  # noqa: E402

CASES = ROOT / "tests/cases"
DRC = CASES / "flow_route_drc.rpt"
ROUTE_LOG = CASES / "flow_route_log.txt"
ANTENNAS = CASES / "flow_antennas.rpt"
STA = CASES / "flow_sta_log.txt"
SPICE = CASES / "flow_sequencer.spice"
VERILOG = CASES / "flow_final.v"


def edited(tmp_path, case, old, new, name=None):
    text = case.read_text()
    assert old in text
    path = tmp_path / (name or case.name)
    path.write_text(text.replace(old, new, 1))
    return path


def sta_log(tmp_path, name, setup, hold):
    text = STA.read_text().replace("49997.02064626306", setup).replace("0.6774103691946852", hold)
    path = tmp_path / name
    path.write_text(text)
    return path


def run_folder(tmp_path, slow=("49997.0", "0.677"), fast=("49999.1", "0.207")):
    reports, logs, results = (tmp_path / "orfs" / kind / PLACE for kind in ("reports", "logs", "results"))
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    shutil.copy(DRC, reports / "5_route_drc.rpt")
    shutil.copy(ANTENNAS, reports / "drt_antennas.log")
    shutil.copy(ROUTE_LOG, logs / "5_2_route.log")
    shutil.copy(VERILOG, results / "6_final.v")
    sta_log(tmp_path, "sta_slow.log", *slow)
    sta_log(tmp_path, "sta_fast.log", *fast)
    return tmp_path


def test_drc_known_answer():
    assert flow_figures.drc_violations(DRC, ROUTE_LOG) == 3


def test_clean_route_counts_zero(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    log = edited(tmp_path, ROUTE_LOG, "Number of violations = 3.", "Number of violations = 0.")
    assert flow_figures.drc_violations(report, log) == 0


def test_antenna_known_answer():
    assert flow_figures.antenna_violations(ANTENNAS, ROUTE_LOG) == 2


def test_worst_slack_is_the_hold_slack():
    assert flow_figures.worst_slack(STA) == pytest.approx(0.6774103691946852)


@pytest.mark.parametrize("setup, hold, worst", [("0.25", "3.5", 0.25), ("3.5", "0.25", 0.25), ("-0.1", "0.2", -0.1)])
def test_worst_slack_in_both_orders(tmp_path, setup, hold, worst):
    assert flow_figures.worst_slack(sta_log(tmp_path, "sta.log", setup, hold)) == pytest.approx(worst)


def test_registers_of_the_sequencer_only():
    assert flow_figures.spice_registers(SPICE) == 2
    assert flow_figures.verilog_registers(VERILOG) == 2


def test_figures_known_answer(tmp_path, capsys):
    flow_figures.main([str(run_folder(tmp_path)), "--netlist", str(SPICE)])
    assert capsys.readouterr().out.splitlines() == [
        "violations = 5",
        "slack_slow_ns = 0.677",
        "slack_fast_ns = 0.207",
        "registers = 2",
    ]


def test_corners_are_not_swapped(tmp_path):
    values = flow_figures.figures(run_folder(tmp_path, slow=("1.5", "0.9"), fast=("2.5", "0.3")), SPICE)
    assert values["slack_slow_ns"] == pytest.approx(0.9)
    assert values["slack_fast_ns"] == pytest.approx(0.3)


@pytest.mark.parametrize("name", ["orfs/reports/" + str(PLACE / "5_route_drc.rpt"),
                                  "orfs/reports/" + str(PLACE / "drt_antennas.log"),
                                  "orfs/logs/" + str(PLACE / "5_2_route.log"),
                                  "orfs/results/" + str(PLACE / "6_final.v"),
                                  "sta_slow.log", "sta_fast.log"])
def test_missing_file_fails(tmp_path, capsys, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(SystemExit, match=f"cannot read .*{Path(name).name}"):
        flow_figures.main([str(folder), "--netlist", str(SPICE)])
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("old, new, message", [
    ("on Layer li1", "on li1", "cannot parse 'bbox"),
    ("violation type: Short\n", "", "do not form whole violations"),
    ("violation type: Cut Spacing", "violation: Cut Spacing", "cannot parse 'violation: Cut Spacing'"),
])
def test_garbled_drc_report_fails(tmp_path, old, new, message):
    with pytest.raises(FlowError, match=message):
        flow_figures.drc_violations(edited(tmp_path, DRC, old, new), ROUTE_LOG)


@pytest.mark.parametrize("old, new, message", [
    ("Number of violations = 3.", "Number of violations = 4.", "lists 3 violations where .* counts 4"),
    ("Number of violations = 3.", "Number of violations = many.", "lists 3 violations where .* counts 12"),
])
def test_drc_report_against_the_log(tmp_path, old, new, message):
    with pytest.raises(FlowError, match=message):
        flow_figures.drc_violations(DRC, edited(tmp_path, ROUTE_LOG, old, new))


def test_route_log_without_a_total_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="states no number of violations"):
        flow_figures.drc_violations(DRC, log)


@pytest.mark.parametrize("old, new, message", [
    ("Partial area ratio:  612.95", "Partial area ratio:  lots", "cannot parse 'Partial area ratio:  lots'"),
    ("Net: clk\n", "", "a pin comes before any net"),
    ("Net: _40_\n", "", "lists 1 nets and 3 pins"),
])
def test_garbled_antenna_report_fails(tmp_path, old, new, message):
    with pytest.raises(FlowError, match=message):
        flow_figures.antenna_violations(edited(tmp_path, ANTENNAS, old, new), ROUTE_LOG)


def test_antenna_log_without_counts_fails(tmp_path):
    log = edited(tmp_path, ROUTE_LOG, "[INFO ANT-0001] Found 3 pin violations.\n", "")
    log.write_text(log.read_text().replace("[INFO ANT-0001] Found 1 pin violations.\n", ""))
    with pytest.raises(FlowError, match="states no antenna pin count"):
        flow_figures.antenna_violations(ANTENNAS, log)


@pytest.mark.parametrize("old, new, message", [
    ("hold_slack_ns = 0.6774103691946852\n", "", "prints no hold slack"),
    ("hold_slack_ns = 0.6774103691946852", "hold_slack_ns = INF", "no hold path is timed"),
    ("hold_slack_ns = 0.6774103691946852", "hold_slack_ns = 1e+30", "no hold path is timed"),
    ("hold_slack_ns = 0.6774103691946852", "hold_slack_ns = 0.67.7", "hold slack is not a number"),
    ("setup_slack_ns = 49997.02064626306", "setup_slack_ns = 49997.0\nsetup_slack_ns = 1.0", "setup slack twice"),
    ("Path Group: clk", "Error: cannot read file 6_final.spef.", "Error: cannot read file"),
    ("Path Group: clk", "Warning: 6_final.spef line 12, net _40_ not found.", "Warning: 6_final.spef"),
])
def test_garbled_sta_log_fails(tmp_path, old, new, message):
    with pytest.raises(FlowError, match=message):
        flow_figures.worst_slack(edited(tmp_path, STA, old, new))


def test_register_mismatch_fails(tmp_path):
    folder = run_folder(tmp_path)
    netlist = edited(tmp_path, SPICE, "sky130_fd_sc_hd__dlygate4sd3_1", "sky130_fd_sc_hd__dfxtp_1")
    with pytest.raises(FlowError, match="routed netlist has 2 registers where .* has 3"):
        flow_figures.figures(folder, netlist)


def test_netlist_without_the_sequencer_fails(tmp_path):
    netlist = edited(tmp_path, SPICE, ".subckt gopowersense_sequencer", ".subckt gopowersense_clock")
    with pytest.raises(FlowError, match="holds no subcircuit gopowersense_sequencer"):
        flow_figures.spice_registers(netlist)


def test_verilog_without_the_sequencer_fails(tmp_path):
    netlist = edited(tmp_path, VERILOG, "module gopowersense_sequencer", "module gopowersense_clock")
    with pytest.raises(FlowError, match="holds no module gopowersense_sequencer"):
        flow_figures.verilog_registers(netlist)


def test_run_script_stops_without_flow_home(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([str(ROOT / "flow/run.sh")], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr
    assert result.stdout == ""
    assert list(tmp_path.iterdir()) == []
