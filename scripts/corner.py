"""Model and condition lines for one corner of the locked limits, for decks run outside signoff."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gopowersense.limits.toml"


class CornerError(Exception):
    pass


def corners(limits=LIMITS):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read the corners from {limits}: {error}") from None
    found = {entry["name"]: entry for entry in table.get("corner", [])}
    if not found:
        raise CornerError(f"{limits} names no corner")
    return found


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise CornerError(f"no sky130.lib.spice under {folder}")
    return folder


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise CornerError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(name, seed=None, limits=LIMITS):
    table = corners(limits)
    if name not in table:
        raise CornerError(f"unknown corner {name}; the corners are {', '.join(table)}")
    corner = table[name]
    mismatch = seed is not None
    lines = list(_section(kit_folder() / "sky130.lib.spice", corner["process"] + ("_mm" if mismatch else "")))

    # the kit pairs passive corners with typical devices only
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    if res != "nom" or cap != "nom":
        text = "\n".join(lines)
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
        lines = text.split("\n")

    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--seed", type=int)
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(header(args.corner, args.seed))
    except CornerError as error:
        sys.exit(f"corner: {error}")


if __name__ == "__main__":
    main()
