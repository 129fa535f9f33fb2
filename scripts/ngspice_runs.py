"""ngspice runs of the project's decks from a command bench, on the corner and cells that signoff hands it."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"\berror\b|\bfailed\b|\bnot found\b|\bunknown\b|\bsingular\b|\babort", re.IGNORECASE)


class BenchError(Exception):
    pass


def environment():
    """The run folder, corner header and cell netlist that signoff hands a command bench, and the cells it holds."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} is not set; run it through signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    cells = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.MULTILINE))
    return folder, header, netlist, cells


def prepare(deck, header, netlist, cells, params=None):
    """Deck text for ngspice: the corner's header and the cells' netlist in place of the deck's own cell files.

    params become .param lines ahead of the deck's own lines.
    """
    lines = Path(ROOT / deck).read_text().split("\n")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    out += [f".param {name}={value}" for name, value in (params or {}).items()]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip("\"'")
            if Path(target).stem in cells and target.startswith("spice/"):
                continue
            if not target.startswith(("/", "$")):
                line = f".include {ROOT / target}"
        out.append(line)
    return "\n".join(out) + "\n"


def figures(text, needed, source):
    """The name = value lines of an ngspice log; a missing figure or a log that reports an error fails."""
    found = {}
    for line in text.split("\n"):
        if ERROR.search(line):
            raise BenchError(f"{source}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{source}: not a number in '{line.strip()}'") from None
    missing = [name for name in needed if name not in found]
    if missing:
        raise BenchError(f"{source} prints no {', '.join(missing)}")
    bad = [name for name in needed if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"{source}: {', '.join(bad)} is not finite")
    return found


def simulate(name, deck, folder, header, netlist, cells, needed=(), params=None):
    """Runs one deck in a folder of its own and returns its figures and the folder."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    (work / "run.sp").write_text(prepare(deck, header, netlist, cells, params))
    with open(work / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    text = (work / "run.log").read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"{name}: ngspice exited with {done.returncode} (see {work / 'run.log'})")
    return figures(text, needed, name), work


def simulate_all(jobs, workers):
    """simulate() for each (name, deck, folder, header, netlist, cells, needed, params), `workers` at a time.

    Returns the results in the order of jobs; the first failure is raised once every run has ended.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, *job) for job in jobs]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]


def report(found):
    """Prints figures as signoff reads them."""
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    sys.stdout.flush()
