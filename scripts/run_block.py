"""Run a block testbench at one corner with plain ngspice, from the project root."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402

ROOT = corners.ROOT
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
FAILURES = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted|failed!|could not find", re.I)


def deck_at(deck, corner, seed=None):
    lines = Path(deck).read_text().split("\n")
    return "\n".join([lines[0], corners.header(corner, seed), *lines[1:]])


def run(deck, corner, seed=None, minutes=30):
    deck = Path(deck)
    folder = ROOT / "build" / "blocks" / deck.stem / (corner + (f"_seed{seed}" if seed else ""))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    runnable = folder / deck.name
    runnable.write_text(deck_at(deck, corner, seed).replace("$RUN", str(folder)))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(runnable)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=minutes * 60)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.split("\n") if FAILURES.search(line)]
    return done.returncode, log, bad, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--all", action="store_true", help="print the whole log, not only the figures")
    args = parser.parse_args(argv)
    try:
        code, log, bad, folder = run(args.deck, args.corner, args.seed)
    except corners.CornerError as error:
        sys.exit(f"run_block: {error}")
    shown = log.split("\n") if args.all else [line for line in log.split("\n") if " = " in line and not line.startswith(" ")]
    print("\n".join(shown))
    if code or bad:
        print("\n".join(bad[:10]), file=sys.stderr)
        sys.exit(f"run_block: {args.deck} failed at {args.corner} (exit {code}); see {folder / 'run.log'}")


if __name__ == "__main__":
    main()
