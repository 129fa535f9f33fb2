import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_bench  # noqa: E402
from sequencer_bench import BenchError, figure  # noqa: E402

NETLIST = ROOT / "tests/cases/sequencer_ports.spice"
RTL = ROOT / "rtl/gopowersense_sequencer.sv"


def rtl_with(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    path = tmp_path / "gopowersense_sequencer.sv"
    path.write_text(text.replace(old, new, 1))
    return path


def run(tmp_path, *arguments):
    sequencer_bench.main(["--netlist", str(NETLIST), "--out", str(tmp_path / "run"), *arguments])


def test_known_answer(tmp_path, capsys):
    run(tmp_path)
    assert capsys.readouterr().out == "failures = 0\nunknown_outputs = 0\n"


@pytest.mark.parametrize("old, new, message", [
    ("state <= ARM;", "state <= SETTLE;", "reset fell with chop_en at 1"),
    ("4'(SETTLE_CYCLES - 1)", "4'(SETTLE_CYCLES - 2)", "SETTLE 14 after a clock edge: expected 11010, outputs 11001"),
    ("if (sync[1])", "if (sync[0])", "SYNC 2 after a clock edge: expected 00100, outputs 10110"),
    ("always_ff @(posedge clk or negedge en)\n    if (!en) begin", "always_ff @(posedge clk)\n    if (!en) begin",
     "OFF 0 after an EN edge: expected 00100, outputs 11001"),
])
def test_wrong_sequence_fails(tmp_path, capsys, old, new, message):
    run(tmp_path, "--rtl", str(rtl_with(tmp_path, old, new)))
    output = capsys.readouterr()
    assert int(figure("failures", output.out)) > 0
    assert message in output.err


def test_state_without_asynchronous_reset_is_unknown(tmp_path, capsys):
    run(tmp_path, "--rtl", str(rtl_with(tmp_path, "always_ff @(posedge clk or negedge en)\n    if (!en) begin",
                                        "always_ff @(posedge clk)\n    if (!en) begin")))
    output = capsys.readouterr()
    assert figure("unknown_outputs", output.out) > 0
    assert "outputs xxxxx with CLK still unknown" in output.err


@pytest.mark.parametrize("text, message", [
    ("* empty\n", "holds 0 subcircuits gopowersense_sequencer"),
    (NETLIST.read_text().replace("boost ready", "ready boost"), "has ports vdd vss clk en bias_en chop_en reset ready boost"),
    (NETLIST.read_text().replace("\n+ chop_en", "\n* chop_en"), "has ports vdd vss clk en bias_en, expected"),
    (NETLIST.read_text() * 2, "holds 2 subcircuits"),
])
def test_wrong_netlist_fails(tmp_path, capsys, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(SystemExit, match=message):
        sequencer_bench.main(["--netlist", str(netlist), "--out", str(tmp_path / "run")])
    assert capsys.readouterr().out == ""


def test_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    with pytest.raises(SystemExit, match="cannot read the netlist"):
        sequencer_bench.main(["--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "run")])
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_NETLIST is unset"):
        sequencer_bench.main(["--out", str(tmp_path / "run")])
    assert capsys.readouterr().out == ""


def test_missing_simulator_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit, match="cannot run iverilog"):
        run(tmp_path)
    assert capsys.readouterr().out == ""


def test_rtl_that_does_not_compile_fails(tmp_path, capsys):
    with pytest.raises(SystemExit, match="iverilog exited with"):
        run(tmp_path, "--rtl", str(rtl_with(tmp_path, "endmodule", "")))
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("printed, message", [
    ("", "prints 0 lines 'failures = N'"),
    ("failures = 0", "prints 0 lines 'unknown_outputs = N'"),
    ("failures = 0\nunknown_outputs = 0\nfailures = 0\nunknown_outputs = 0", "prints 2 lines 'failures = N'"),
    ("failures = x\nunknown_outputs = 0", "prints 0 lines 'failures = N'"),
])
def test_missing_figure_fails(tmp_path, capsys, monkeypatch, printed, message):
    # a stand-in vvp that prints the given text and exits 0
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "iverilog").symlink_to(shutil.which("iverilog"))
    fake = bin_folder / "vvp"
    fake.write_text(f"#!/bin/sh\nprintf '%s\\n' '{printed}'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_folder))
    with pytest.raises(SystemExit, match=message):
        run(tmp_path)
    assert capsys.readouterr().out == ""


def test_failing_simulation_fails(tmp_path, capsys, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "iverilog").symlink_to(shutil.which("iverilog"))
    fake = bin_folder / "vvp"
    fake.write_text("#!/bin/sh\necho 'failures = 0'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_folder))
    with pytest.raises(SystemExit, match="vvp exited with 1"):
        run(tmp_path)
    assert capsys.readouterr().out == ""


def test_figure_reads_one_line():
    assert figure("failures", "x\nfailures = 12\n") == 12
    with pytest.raises(BenchError):
        figure("failures", "failures = -1\n")
