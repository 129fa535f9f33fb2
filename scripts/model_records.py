"""Records of the model bench at each corner: transfer curve and nonlinearity, noise density, and a summary."""

import argparse
import csv
import shutil
import sys
from pathlib import Path

CORNERS = ("tt_027C_1v80", "ss_000C_1v62", "ff_070C_1v98")
RECORDS = ("model_transfer.csv", "model_noise.csv", "model_figures.csv")
SUMMARY = (
    "transistor_gain_vv", "model_gain_vv", "gain_error_pct", "inl_pct", "transistor_offset_uv",
    "model_offset_uv", "transistor_ripple_uvpp", "model_ripple_uvpp", "unchopped_noise_20k_nv",
    "model_noise_floor_nv", "model_noise_uv", "model_fc_normal_hz", "model_fc_boost_hz", "model_filter_20k_db",
    "model_shelf_db",
)


class RecordError(Exception):
    pass


def figures(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    if not rows or rows[0] != ["figure", "value"]:
        raise RecordError(f"{path} is not a figure table")
    try:
        found = {name: float(value) for name, value in rows[1:]}
    except ValueError:
        raise RecordError(f"{path} holds a line that is not a name and a number") from None
    missing = [name for name in SUMMARY if name not in found]
    if missing:
        raise RecordError(f"{path} has no {', '.join(missing)}")
    return found


def collect(runs, out, corners=CORNERS):
    """Copies each corner's records to out/CORNER and writes out/summary.csv; every corner must be there."""
    summary = {}
    for corner in corners:
        folder = Path(runs) / corner
        for name in RECORDS:
            if not (folder / name).is_file():
                raise RecordError(f"{folder} has no {name}; the model bench did not finish at {corner}")
        summary[corner] = figures(folder / "model_figures.csv")
        (Path(out) / corner).mkdir(parents=True, exist_ok=True)
        for name in RECORDS:
            shutil.copy(folder / name, Path(out) / corner / name)
    with open(Path(out) / "summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure", *corners])
        for name in SUMMARY:
            writer.writerow([name, *(f"{summary[corner][name]:.5g}" for corner in corners)])
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the model bench's folder of corner runs (OUT/spec/model of signoff sim)")
    parser.add_argument("out", help="folder for the records")
    args = parser.parse_args(argv)
    try:
        summary = collect(args.runs, args.out)
    except RecordError as error:
        sys.exit(f"model_records: {error}")
    width = max(len(name) for name in SUMMARY)
    print(f"{'':{width}}  " + "  ".join(f"{corner:>13}" for corner in summary))
    for name in SUMMARY:
        print(f"{name:{width}}  " + "  ".join(f"{summary[corner][name]:13.5g}" for corner in summary))


if __name__ == "__main__":
    main()
