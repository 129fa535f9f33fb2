"""The largest noise contributors of a one-point .noise run, referred to the input, from the ngspice log."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(onoise[\w.\[\]#]*|inoise_spectrum)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


def extends(name, names):
    """True when name is another entry followed by '.' or '_' and more."""
    return any(name[:index] in names for index, char in enumerate(name) if char in "._" and index > 0)


def contributions(text):
    """Input-referred density of each noise element, in V/rtHz, and the total, from `print all` of plot noise1."""
    values = {}
    for line in text.split("\n"):
        match = LINE.match(line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise NoiseError(f"not a number in '{line.strip()}'") from None
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise NoiseError(f"the log has no {name}; print all of the noise plot must run")
    total_in, total_out = values.pop("inoise_spectrum"), values.pop("onoise_spectrum")
    if not total_in > 0 or not total_out > 0:
        raise NoiseError("the total noise is not positive")
    gain = total_out / total_in

    # an element's total is the entry that no other entry extends it from
    totals = {name: value for name, value in values.items() if not extends(name, values)}
    if not totals:
        raise NoiseError("the log lists no noise element")
    covered = math.sqrt(sum(value ** 2 for value in totals.values()))
    if abs(covered - total_out) > 0.01 * total_out:
        raise NoiseError(f"the elements add to {covered:.4g} V/rtHz, not the total {total_out:.4g}")
    return {name: value / gain for name, value in totals.items()}, total_in


def label(name):
    name = re.sub(r"^onoise[._](m\.|r\.)?", "", name)
    return re.sub(r"\.msky130_fd_pr__\w+$", "", name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="default: run.log in $SIGNOFF_DIR")
    parser.add_argument("--top", type=int, default=5)
    args = parser.parse_args(argv)
    path = Path(args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    try:
        found, total = contributions(path.read_text())
    except OSError as error:
        sys.exit(f"noise_figures: cannot read {path}: {error}")
    except NoiseError as error:
        sys.exit(f"noise_figures: {path}: {error}")
    ranked = sorted(found.items(), key=lambda item: -item[1])[:args.top]
    for rank, (name, value) in enumerate(ranked, 1):
        share = (value / total) ** 2 * 100
        print(f"contributor {rank}: {label(name)}, {value * 1e9:.1f} nV/rtHz, {share:.0f} % of the power")
        print(f"vn_top{rank}_nv = {value * 1e9:.4g}")


if __name__ == "__main__":
    main()
