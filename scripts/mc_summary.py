"""Mean and sigma of a bench's figures over the mismatch seeds of one or more `signoff sim --samples` runs."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<seed>\d+)$")


class SummaryError(Exception):
    pass


def figures_of(log, names):
    """The last printed value of each name in one run log."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise SummaryError(f"cannot read {log}: {error}") from None
    found = {}
    for line in text.split("\n"):
        match = LINE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SummaryError(f"{log}: {match[1]} is not a number ('{match[2]}')") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SummaryError(f"{log} prints no {', '.join(missing)}")
    return found


def samples(folder, bench):
    """Run logs of every sample of the bench under a signoff output folder, by corner and seed."""
    runs = {}
    for log in sorted(Path(folder).glob(f"spec/{bench}/*/run.log")):
        match = SAMPLE.match(log.parent.name)
        if match:
            runs.setdefault(match["corner"], {})[int(match["seed"])] = log
    if not runs:
        raise SummaryError(f"no mismatch sample of bench {bench} under {folder}")
    return runs


def statistics(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise SummaryError("a sigma needs at least two samples")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return {"n": len(values), "mean": mean, "sigma": sigma, "min": float(values.min()), "max": float(values.max()),
            "worst_3sigma": abs(mean) + 3 * sigma}


def summary(folders, bench, names):
    table = {}
    for folder in folders:
        for corner, logs in samples(folder, bench).items():
            values = {name: [] for name in names}
            for seed in sorted(logs):
                for name, value in figures_of(logs[seed], names).items():
                    values[name].append(value)
            table[corner] = {name: statistics(column) for name, column in values.items()}
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="--out folders of signoff sim runs with --samples")
    parser.add_argument("--bench", default="offset")
    parser.add_argument("--figures", default="vos_uv,vos_front_uv,vos_vtoi_uv,vos_filter_uv")
    args = parser.parse_args(argv)
    names = [name for name in args.figures.split(",") if name]
    try:
        table = summary(args.folders, args.bench, names)
    except SummaryError as error:
        sys.exit(f"mc_summary: {error}")
    print(f"{'corner':<14} {'figure':<14} {'n':>3} {'mean':>10} {'sigma':>10} {'min':>10} {'max':>10} {'|mean|+3sigma':>14}")
    for corner, rows in table.items():
        for name, row in rows.items():
            print(f"{corner:<14} {name:<14} {row['n']:>3} {row['mean']:>10.4g} {row['sigma']:>10.4g} {row['min']:>10.4g} "
                  f"{row['max']:>10.4g} {row['worst_3sigma']:>14.4g}")


if __name__ == "__main__":
    main()
