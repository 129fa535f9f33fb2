"""Violations and slacks of the sequencer's OpenROAD flow run, from the flow's reports and OpenSTA's logs."""

import argparse
import math
import re
import sys
from pathlib import Path

DESIGN = "gopowersense_sequencer"
PLACE = Path("sky130hd") / DESIGN / "base"
CORNERS = ("slow", "fast")

DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_SOURCES = re.compile(r"^\s+srcs:.*$")
DRC_BOX = re.compile(r"^\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+\s*$")
ROUTE_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")

ANTENNA_NET = re.compile(r"^Net: \S+\s*$")
ANTENNA_PIN = re.compile(r"^\s+Pin:\s+\S+ \(\S+\)\s*$")
ANTENNA_LINE = re.compile(r"^\s+(Layer: \S+|(Partial|Cumulative) area ratio:\s+[-\d.]+"
                          r"|Required ratio:\s+[-\d.]+ \([A-Za-z. ]+\)( \(VIOLATED\))?)\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")

SLACK = re.compile(r"^(setup|hold)_slack_ns = (\S+)\s*$")
REGISTER = re.compile(r"sky130_fd_sc_hd__(df|edf|sdf|sedf|dlx|dlr)\w*")


class FlowError(Exception):
    pass


def read(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read the {what} {path}: {error.strerror}") from None


def last_count(text, pattern, path, what):
    counts = pattern.findall(text)
    if not counts:
        raise FlowError(f"{path} states no {what}")
    return int(counts[-1])


def drc_violations(report, route_log):
    """Violations in the detailed router's DRC report, checked against the router's own total."""
    lines = [line for line in read(report, "DRC report").split("\n") if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"{report}: {len(lines)} lines do not form whole violations")
    for first in range(0, len(lines), 3):
        for line, pattern in zip(lines[first:first + 3], (DRC_TYPE, DRC_SOURCES, DRC_BOX)):
            if not pattern.match(line):
                raise FlowError(f"{report}: cannot parse {line.strip()!r}")
    found = len(lines) // 3
    total = last_count(read(route_log, "detailed routing log"), ROUTE_TOTAL, route_log, "number of violations")
    if found != total:
        raise FlowError(f"{report} lists {found} violations where {route_log} counts {total}")
    return found


def antenna_violations(report, route_log):
    """Nets in the antenna report after detailed routing, checked against the checker's own counts."""
    nets = pins = 0
    for line in read(report, "antenna report").split("\n"):
        if not line.strip():
            continue
        if ANTENNA_NET.match(line):
            nets += 1
        elif ANTENNA_PIN.match(line):
            if not nets:
                raise FlowError(f"{report}: a pin comes before any net")
            pins += 1
        elif not ANTENNA_LINE.match(line):
            raise FlowError(f"{report}: cannot parse {line.strip()!r}")
    text = read(route_log, "detailed routing log")
    counted = (last_count(text, ANTENNA_NETS, route_log, "antenna net count"),
               last_count(text, ANTENNA_PINS, route_log, "antenna pin count"))
    if (nets, pins) != counted:
        raise FlowError(f"{report} lists {nets} nets and {pins} pins where {route_log} counts "
                        f"{counted[0]} and {counted[1]}")
    return nets


def worst_slack(log):
    """The worse of setup and hold slack from one OpenSTA session of flow/sta.tcl."""
    found = {}
    for line in read(log, "OpenSTA log").split("\n"):
        if line.startswith(("Error", "Warning")):
            raise FlowError(f"{log}: {line.strip()}")
        match = SLACK.match(line)
        if not match:
            continue
        if match[1] in found:
            raise FlowError(f"{log} prints {match[1]} slack twice")
        try:
            value = float(match[2])
        except ValueError:
            raise FlowError(f"{log}: {match[1]} slack is not a number ('{match[2]}')") from None
        # OpenSTA reports an unconstrained check as an infinite slack
        if not math.isfinite(value) or abs(value) >= 1e20:
            raise FlowError(f"{log}: no {match[1]} path is timed (slack {match[2]})")
        found[match[1]] = value
    missing = [check for check in ("setup", "hold") if check not in found]
    if missing:
        raise FlowError(f"{log} prints no {' or '.join(missing)} slack")
    return min(found.values())


def spice_registers(netlist):
    """Flip-flops and latches of the sequencer subcircuit in a SPICE netlist."""
    text = re.sub(r"\n\+", " ", read(netlist, "netlist"))
    inside, seen, count = False, False, 0
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == DESIGN
            seen = seen or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and REGISTER.fullmatch(words[-1]):
            count += 1
    if not seen:
        raise FlowError(f"{netlist} holds no subcircuit {DESIGN}")
    return count


def verilog_registers(netlist):
    """Flip-flops and latches instantiated in a flat gate-level Verilog netlist."""
    text = read(netlist, "netlist")
    if not re.search(rf"^\s*module\s+{DESIGN}\b", text, re.M):
        raise FlowError(f"{netlist} holds no module {DESIGN}")
    return len(re.findall(rf"^\s*{REGISTER.pattern}\s+\S+\s*\(", text, re.M))


def figures(folder, netlist):
    folder = Path(folder)
    reports, logs = folder / "orfs/reports" / PLACE, folder / "orfs/logs" / PLACE
    route_log = logs / "5_2_route.log"
    violations = (drc_violations(reports / "5_route_drc.rpt", route_log)
                  + antenna_violations(reports / "drt_antennas.log", route_log))
    slacks = {corner: worst_slack(folder / f"sta_{corner}.log") for corner in CORNERS}

    # the flow synthesises the RTL afresh, so its registers must match the simulated netlist's
    simulated = spice_registers(netlist)
    routed = verilog_registers(folder / "orfs/results" / PLACE / "6_final.v")
    if not simulated:
        raise FlowError(f"{netlist} holds no register")
    if simulated != routed:
        raise FlowError(f"the routed netlist has {routed} registers where {netlist} has {simulated}")
    return {"violations": violations, "slack_slow_ns": slacks["slow"], "slack_fast_ns": slacks["fast"],
            "registers": routed}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of flow/run.sh, holding orfs/ and the OpenSTA logs")
    parser.add_argument("--netlist", required=True, help="SPICE netlist that holds the simulated sequencer")
    args = parser.parse_args(argv)
    try:
        values = figures(args.folder, args.netlist)
    except FlowError as error:
        sys.exit(f"flow_figures: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
