"""DEC - REF at FIRE_B's fall against the cell's resistance at the five corners, for the datasheet.

Reads the sweep bench's run logs (make curves: build/curves/spec/sweep/CORNER/run.log, lines
"split_rOHMS = MILLIVOLTS") and, when given, the model's law at tt from the model bench's printout
(lines "law_* = value" in its run.log), and draws both.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]


class PlotError(Exception):
    pass


def sweep(log):
    """(resistance in Ohm, split in mV) pairs of one corner's run log, sorted by resistance."""
    path = Path(log)
    if not path.is_file():
        raise PlotError(f"no run log {path}")
    pairs = []
    for match in re.finditer(r"^split_r(\d+) = (\S+)\s*$", path.read_text(), re.M):
        try:
            pairs.append((float(match.group(1)), float(match.group(2))))
        except ValueError:
            raise PlotError(f"{path}: unreadable split {match.group(2)!r}") from None
    if len(pairs) < 3:
        raise PlotError(f"{path}: {len(pairs)} sweep points, fewer than 3")
    return sorted(pairs)


def plot(folder, png, title):
    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    for corner in CORNERS:
        pairs = sweep(Path(folder) / corner / "run.log")
        axes.plot([r / 1e3 for r, _ in pairs], [s for _, s in pairs], "o-", markersize=3, label=corner)
    axes.axhline(0, color="0.7", linewidth=0.8)
    for limit in (50, -50):
        axes.axhline(limit, color="0.85", linewidth=0.8, linestyle="--")
    axes.set_xlabel("cell resistance (kOhm)")
    axes.set_ylabel("V(DEC) - V(REF) at FIRE_B's fall (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(png)
    print(f"{png}: sweeps of {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the sweep bench's spec folder, e.g. build/curves/spec/sweep")
    parser.add_argument("png")
    parser.add_argument("--title", default="transistors, extracted core, five corners")
    args = parser.parse_args(argv)
    try:
        plot(args.folder, args.png, args.title)
    except PlotError as error:
        sys.exit(f"Error: {error}")


if __name__ == "__main__":
    main()
