"""Waveforms of two reads of the tile, for the datasheet, from a readall run's waveform file."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from printout import BenchError  # noqa: E402
from readout import column, load  # noqa: E402

TLEAD = 20e-9
TCLK = 10e-9


def window(data, first, reads):
    """Sample indices from 1 ns before read `first` to the end of read first + reads - 1."""
    time = data["time"]
    start = TLEAD + first * TCLK - 1e-9
    stop = TLEAD + (first + reads) * TCLK
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 10:
        raise BenchError(f"the waveforms do not cover reads {first} to {first + reads - 1}")
    return keep, start


def plot(dat, png, first, title):
    data = load(dat)
    keep, start = window(data, first, 2)
    t = (data["time"][keep] - start) * 1e9
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    for name, label in (("clk", "CLK"), ("xtile.fire_b", "FIRE_B"), ("rd", "RD")):
        top.plot(t, column(data, name)[keep], label=label)
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8, ncol=3)
    for name, label in (("xtile.dec", "DEC"), ("xtile.ref", "REF"),
                        ("xtile.xcore.outp", "OUTP"), ("xtile.xcore.outn", "OUTN")):
        bottom.plot(t, column(data, name)[keep], label=label)
    bottom.set_ylabel("V")
    bottom.set_xlabel("ns from 1 ns before the first edge shown")
    bottom.legend(loc="upper right", fontsize=8, ncol=4)
    top.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    print(f"{png}: reads {first} and {first + 1} of {dat}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("dat", help="readall_*.dat of a readall run")
    parser.add_argument("png")
    parser.add_argument("--first", type=int, default=7, help="index of the first read shown")
    parser.add_argument("--title", default="two reads at tt, extracted core")
    args = parser.parse_args(argv)
    try:
        plot(args.dat, args.png, args.first, args.title)
    except BenchError as error:
        sys.exit(f"Error: {error}")


if __name__ == "__main__":
    main()
