"""CSV and PNG of the typical ramp run or the wake run, from the folder of its last signoff sim."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveforms import WaveformError, read  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = {
    "typ": ("ramp.txt", ["time", "vin", "vout", "v(ready)"]),
    "wake": ("wake.txt", ["time", "vout", "vcm_ota", "v(ready)", "v(en)"]),
}


def waveform(bench, corner, run=None):
    """The bench's waveform from a given run folder, or from its last signoff sim at the corner."""
    name, columns = RUNS[bench]
    folder = Path(run) if run else ROOT / "build/signoff" / f"gopowersense.sim.{bench}" / "spec" / bench / corner
    if not (folder / name).is_file():
        raise WaveformError(f"no {name} in {folder}; run signoff sim {bench} first")
    return read(folder / name, columns)


def plot(bench, columns, folder):
    folder.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    np.savetxt(folder / f"{bench}.csv", np.column_stack([columns[name] for name in names]), delimiter=",",
               header=",".join(names), comments="", fmt="%.9g")
    time_ms = columns["time"] * 1e3
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    if bench == "typ":
        axis.plot(time_ms, columns["vout"] * 1e3, label="OUTP - OUTN")
        axis.plot(time_ms, columns["vin"] * 20e3, "--", label="20 x (INP - INN)")
    else:
        axis.plot(time_ms, columns["vout"] * 1e3, label="OUTP - OUTN")
        axis.plot(time_ms, columns["vcm_ota"] * 1e3, label="OTA output common mode")
    ready = columns["v(ready)"]
    axis.fill_between(time_ms, 0, 1, where=ready > ready.max() / 2, transform=axis.get_xaxis_transform(),
                      alpha=0.1, color="green", label="READY")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("mV")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / f"{bench}.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(RUNS))
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--run", help="a run folder of signoff run, in place of the last signoff sim")
    args = parser.parse_args(argv)
    try:
        plot(args.bench, waveform(args.bench, args.corner, args.run), Path(args.folder))
    except WaveformError as error:
        sys.exit(f"plot_run: {error}")
    print(f"wrote {args.folder}/{args.bench}.csv and {args.bench}.png")


if __name__ == "__main__":
    main()
