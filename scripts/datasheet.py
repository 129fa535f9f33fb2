"""Tables and plots of the datasheet and the README's results, from the last signoff runs and the model's records."""

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_run  # noqa: E402
from waveforms import WaveformError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_027C_1v80", "ss_000C_1v62", "ff_070C_1v98")
SHARES = ("vos_front_uv", "vos_vtoi_uv", "vos_filter_uv")
README_START = "<!-- results table, written by scripts/datasheet.py -->"
README_END = "<!-- end of results table -->"

EXTRACTED = "transistors, core extracted"
# row, condition, source, digits
ROWS = (
    ("offset", "Vd = 0, filter boosted, 10 mismatch seeds a corner", EXTRACTED, 1),
    ("gain_low", "smallest slope over -10, 0 and +10 mV, normal mode after READY", EXTRACTED, 2),
    ("gain_high", "largest slope over -10, 0 and +10 mV, normal mode after READY", EXTRACTED, 2),
    ("function", "output at Vd = +10 mV after READY", EXTRACTED, 1),
    ("function_typical", "slope of the -10 to +10 mV ramp after READY", EXTRACTED, 2),
    ("ripple", "Vd = +10 mV, 0.5 ms after READY, input-referred", EXTRACTED, 1),
    ("noise", "input-referred at 20 kHz, .noise of the unchopped path", EXTRACTED, 1),
    ("power", "after READY, supply and IREF", EXTRACTED, 1),
    ("powerdown", "EN low, CLK running, from cold and after a wake", EXTRACTED, 1),
    ("powerdown_hot", "as powerdown (stretch)", EXTRACTED, 1),
    ("wake", "EN to READY and output within 2 mV of final, Vd = +10 mV", EXTRACTED, 2),
    ("startup", "EN to OTA output common mode within 20 mV", EXTRACTED, 0),
    ("phase_margin", "OTA differential loop", EXTRACTED, 1),
    ("phase_margin_common", "OTA common-mode loop", EXTRACTED, 1),
    ("core_gain", "core alone, chopped gain at +10 mV", "extracted core", 2),
    ("model_gain", "model gain against the transistor gain", "model and transistors", 2),
    ("linearity", "end-point INL of the model over -10 to +10 mV (stretch)", "model", 3),
    ("sequencer_bench", "self-checking testbench", "RTL in Icarus", 0),
    ("sequencer_reset", "unknown outputs through reset", "RTL in Icarus", 0),
    ("flow_violations", "DRC and antenna after routing", "routed sequencer", 0),
    ("flow_slack_slow", "worst setup and hold, 5 % derate", "routed sequencer, OpenSTA", 3),
    ("flow_slack_fast", "worst setup and hold, 5 % derate", "routed sequencer, OpenSTA", 3),
)


class DatasheetError(Exception):
    pass


def limits(paths):
    """Each locked row's min, max, unit and whether it is a stretch row."""
    found = {}
    for path in paths:
        try:
            spec = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {path}: {error}") from None
        for row in spec.get("spec", []):
            found[row["name"]] = {key: row.get(key) for key in ("min", "max", "unit", "stretch")}
    return found


def values(path):
    """{row: {corner: [values]}} from a signoff run's spec/values.csv; a sample's values gather under its corner."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not rows or rows[0][:4] != ["row", "where", "value", "unit"]:
        raise DatasheetError(f"{path} is not a signoff values table")
    found = {}
    for line in rows[1:]:
        if len(line) < 4:
            raise DatasheetError(f"{path}: short line {line}")
        corner = line[1].split()[0]
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path}: {line[0]} at {line[1]} has no number ({line[2]!r})") from None
        found.setdefault(line[0], {}).setdefault(corner, []).append(value)
    return found


def offset_shares(run):
    """{corner: {share: [one value a seed]}} from the run logs of the offset bench."""
    found = {}
    for log in sorted(Path(run, "spec", "offset").glob("*_sample_*/run.log")):
        corner = log.parent.name.split("_sample_")[0]
        text = log.read_text(errors="replace")
        for share in SHARES:
            match = re.search(rf"^{share} = (\S+)$", text, re.M)
            if not match:
                raise DatasheetError(f"{log} prints no {share}")
            found.setdefault(corner, {}).setdefault(share, []).append(float(match.group(1)))
    if set(found) != set(CORNERS):
        raise DatasheetError(f"the offset runs in {run} cover {sorted(found)}, not {list(CORNERS)}")
    return found


def model_summary(folder):
    """{figure: {corner: value}} from the model's summary.csv."""
    path = Path(folder) / "summary.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}, so run make model first: {error}") from None
    if not rows or rows[0] != ["figure", *CORNERS]:
        raise DatasheetError(f"{path} does not hold the three corners")
    try:
        return {line[0]: dict(zip(CORNERS, map(float, line[1:]))) for line in rows[1:]}
    except ValueError:
        raise DatasheetError(f"{path} holds a figure that is not a number") from None


def core_area(run):
    path = Path(run) / "report.json"
    try:
        figures = json.loads(path.read_text())["figures"]
        return float(figures["gopowersense_core.area_um2"])
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise DatasheetError(f"no core area in {path}: {error}") from None


def number(value, digits):
    return f"{value:.{digits}f}"


def span(per_corner, digits):
    """Min, typical (tt) and max over the corners and seeds that a row has."""
    every = [value for found in per_corner.values() for value in found]
    typical = per_corner.get("tt_027C_1v80")
    typical = number(typical[0], digits) if typical and len(typical) == 1 else ""
    return number(min(every), digits), typical, number(max(every), digits)


def limit_text(limit):
    low, high, unit = limit["min"], limit["max"], limit.get("unit") or ""
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = f"at least {low:g}"
    return f"{text} {unit}".strip()


def characteristics(found, locked):
    """One line a row: row, condition, min, typ, max, limit, source. A row with no value fails."""
    lines = []
    for row, condition, source, digits in ROWS:
        if row not in found:
            raise DatasheetError(f"the runs give no value for row {row}")
        if row not in locked:
            raise DatasheetError(f"row {row} is not in the locked limits")
        low, typical, high = span(found[row], digits)
        lines.append((row, condition, low, typical, high, limit_text(locked[row]), source))
    return lines


def per_corner(found, row, digits):
    cells = []
    for corner in CORNERS:
        got = found.get(row, {}).get(corner)
        if not got:
            cells.append("")
        elif len(got) == 1:
            cells.append(number(got[0], digits))
        else:
            cells.append(f"{number(min(got), digits)} to {number(max(got), digits)}")
    return cells


def rst_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {cell}" for cell in line[1:])
    return "\n".join(out) + "\n"


def tables(found, locked, shares, summary, area, sources):
    text = [f".. written by scripts/datasheet.py from {sources}; make datasheet writes it again", ""]
    text.append("Electrical characteristics\n--------------------------\n")
    text.append("Min and max are over the three corners (and the ten seeds a corner of the offset row), typ is the "
                "tt_027C_1v80 value.\n")
    header = ("Row", "Condition", "Min", "Typ", "Max", "Limit", "Source")
    text.append(rst_table(header, characteristics(found, locked), (14, 30, 8, 8, 8, 14, 18)))

    text.append("\nOffset shares\n-------------\n")
    text.append("Mean and sigma over the ten seeds of each corner, in uV at the input, from the offset bench's own "
                "split of the output (front end from the demodulated OTA output, V-to-I from its output currents, "
                "filters and loads the rest).\n")
    lines = []
    for share, name in zip(SHARES, ("front end", "V-to-I", "filters and loads")):
        cells = [name]
        for corner in CORNERS:
            seeds = np.array(shares[corner][share])
            cells.append(f"{seeds.mean():.1f} and {seeds.std(ddof=1):.1f}")
        lines.append(cells)
    text.append(rst_table(("Share", *CORNERS), lines, (22, 26, 26, 26)))

    text.append("\nModel\n-----\n")
    text.append("From the model bench at each corner, whose block simulations give the model its parameters "
                "and whose whole-macro wakes give the transistor gain beside it.\n")
    names = (
        ("model_gain_vv", "model gain (V/V)", 3), ("transistor_gain_vv", "transistor gain (V/V)", 3),
        ("gain_error_pct", "gain error (%)", 2), ("inl_pct", "INL (% of the 200 mV full scale)", 3),
        ("model_offset_uv", "charge-injection offset (uV)", 2),
        ("model_ripple_uvpp", "ripple, input-referred (uVpp)", 1),
        ("model_noise_floor_nv", "chopped noise floor (nV/rtHz)", 1),
        ("model_noise_uv", "noise from 0.1 to 100 Hz (uVrms)", 3),
        ("model_fc_normal_hz", "filter corner, normal mode (Hz)", 1),
        ("model_fc_boost_hz", "filter corner, boosted (Hz)", 0),
        ("model_filter_20k_db", "filter response at 20 kHz (dB)", 1),
        ("model_shelf_db", "largest excess over one pole to 20 kHz (dB)", 1),
    )
    lines = []
    for key, name, digits in names:
        if key not in summary:
            raise DatasheetError(f"the model's summary has no {key}")
        lines.append((name, *(number(summary[key][corner], digits) for corner in CORNERS)))
    text.append(rst_table(("Figure", *CORNERS), lines, (34, 22, 22, 22)))
    text.append(f"\nThe drawn core (gopowersense_core) measures {area:,.0f} um2 as signoff measures it.\n")
    return "\n".join(text)


def readme_table(found, locked):
    lines = ["| row | limit | tt_027C_1v80 | ss_000C_1v62 | ff_070C_1v98 | source |", "|---|---|---|---|---|---|"]
    for row, _, source, digits in ROWS:
        cells = per_corner(found, row, digits)
        lines.append(f"| {row} | {limit_text(locked[row])} | {' | '.join(cells)} | {source} |")
    return "\n".join(lines)


def replace_readme(path, table):
    text = Path(path).read_text()
    start, end = text.find(README_START), text.find(README_END)
    if start < 0 or end < start:
        raise DatasheetError(f"{path} lacks the markers of the results table")
    return text[:start + len(README_START)] + "\n" + table + "\n" + text[end:]


def records(path, needed):
    """Columns of a comma-separated model record by name; a missing file, column or number fails."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if len(rows) < 3:
        raise DatasheetError(f"{path} holds no record")
    missing = [name for name in needed if name not in rows[0]]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    if any(len(row) != len(rows[0]) for row in rows[1:]):
        raise DatasheetError(f"{path} has rows of another length than its header")
    try:
        table = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError:
        raise DatasheetError(f"{path} holds a cell that is not a number") from None
    return {name: table[:, rows[0].index(name)] for name in needed}


def plot_noise(model, folder):
    path = Path(model) / "tt_027C_1v80" / "model_noise.csv"
    data = records(path, ["frequency_hz", "unchopped_nv", "thermal_chopped_gain_nv"])
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.loglog(data["frequency_hz"], data["unchopped_nv"], label="unchopped path (.noise)")
    axis.loglog(data["frequency_hz"], data["thermal_chopped_gain_nv"], "--", label="chopped floor (model)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV/rtHz at the input")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "noise.png")
    plt.close(figure)


def plot_inl(model, folder):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        data = records(Path(model) / corner / "model_transfer.csv", ["vd_mv", "inl_pct"])
        axis.plot(data["vd_mv"], data["inl_pct"], label=corner)
    axis.set_xlabel("Vd (mV)")
    axis.set_ylabel("INL (% of 200 mV full scale)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "inl.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=ROOT / "build/signoff/gopowersense", help="the macro's last signoff run")
    parser.add_argument("--core-run", default=ROOT / "build/signoff/gopowersense_core", help="the core's last signoff run")
    parser.add_argument("--model", default=ROOT / "build/model", help="the records of make model")
    parser.add_argument("--gds", default=ROOT / "build/gds/gopowersense_core.gds")
    parser.add_argument("--doc", default=ROOT / "doc", help="folder of datasheet_tables.rst and plots/")
    parser.add_argument("--readme", default=ROOT / "README.md")
    args = parser.parse_args(argv)
    plots = Path(args.doc) / "plots"
    try:
        found = values(Path(args.run) / "spec/values.csv")
        for row, per in values(Path(args.core_run) / "spec/values.csv").items():
            found.setdefault(row, {}).update(per)
        locked = limits([ROOT / "signoff/gopowersense.limits.toml", ROOT / "signoff/gopowersense_core.limits.toml"])
        summary = model_summary(args.model)
        sources = f"{Path(args.run).name}, {Path(args.core_run).name} and the model records"
        text = tables(found, locked, offset_shares(args.run), summary, core_area(args.core_run), sources)
        readme = replace_readme(args.readme, readme_table(found, locked))
        if not Path(args.gds).is_file():
            raise DatasheetError(f"{args.gds} is missing, so run make gds first")
        plots.mkdir(parents=True, exist_ok=True)
        for bench in ("typ", "wake"):
            columns = plot_run.waveform(bench, "tt_027C_1v80", Path(args.run) / "spec" / bench / "tt_027C_1v80")
            plot_run.plot(bench, columns, Path(args.doc) / "plots")
            (plots / f"{bench}.csv").unlink()
        plot_noise(args.model, plots)
        plot_inl(args.model, plots)
    except (DatasheetError, WaveformError) as error:
        sys.exit(f"datasheet: {error}")
    subprocess.run([sys.executable, str(ROOT / "scripts/layout_png.py"), str(args.gds), str(plots / "core_layout.png")],
                   check=True)
    (Path(args.doc) / "datasheet_tables.rst").write_text(text)
    Path(args.readme).write_text(readme)
    print(f"wrote {args.doc}/datasheet_tables.rst, the README's results table and five plots in {plots}")


if __name__ == "__main__":
    main()
