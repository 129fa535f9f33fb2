"""Run the sequencer's Icarus testbench and reset test on the RTL and print their figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/gopowersense_sequencer.sv"
BENCHES = {"gopowersense_sequencer_tb": "failures", "gopowersense_sequencer_reset_tb": "unknown_outputs"}
PORTS = ["vdd", "vss", "clk", "en", "bias_en", "chop_en", "reset", "boost", "ready"]


class BenchError(Exception):
    pass


def check_netlist(path):
    """The netlist that signoff simulates must hold the synthesized sequencer with its ports."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    headers = re.findall(r"^\s*\.subckt\s+gopowersense_sequencer\s+(.*)$", text, re.I | re.M)
    if len(headers) != 1:
        raise BenchError(f"{path} holds {len(headers)} subcircuits gopowersense_sequencer, expected one")
    ports = [word.lower() for word in headers[0].split() if "=" not in word]
    if ports != PORTS:
        raise BenchError(f"{path}: gopowersense_sequencer has ports {' '.join(ports)}, expected {' '.join(PORTS)}")


def figure(name, output):
    values = re.findall(rf"^{name} = (\d+)$", output, re.M)
    if len(values) != 1:
        raise BenchError(f"the bench prints {len(values)} lines '{name} = N', expected one")
    return int(values[0])


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(rtl, top, folder):
    binary = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(binary), str(rtl), str(ROOT / "tb" / f"{top}.sv")],
        folder / f"{top}.iverilog.log")
    return run(["vvp", "-n", str(binary)], folder / f"{top}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="SPICE netlist that signoff simulates (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ROOT / "build/icarus"),
                        help="folder for the compiled benches and their logs (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=RTL, help="sequencer RTL to simulate")
    args = parser.parse_args(argv)
    found = {}
    try:
        if not args.netlist:
            raise BenchError("no netlist, as $SIGNOFF_NETLIST is unset and --netlist is not given")
        check_netlist(args.netlist)
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        for top, name in BENCHES.items():
            output = simulate(args.rtl, top, folder)
            found[name] = figure(name, output)
            for line in output.splitlines():
                if not line.startswith(f"{name} = "):
                    print(f"{top}: {line}", file=sys.stderr)
    except (BenchError, OSError) as error:
        sys.exit(f"sequencer_bench: {error}")
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
