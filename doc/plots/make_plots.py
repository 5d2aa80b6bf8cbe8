#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
import dll_bench  # noqa: E402
import measure  # noqa: E402


def tuning(runs, out):
    """Delay against coarse code at fine 0, and against fine code at coarse 0, one line a corner."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    for label, folder in runs:
        coarse, fine, *_ = dll_bench.segment_tables(Path(folder))
        left.plot(range(16), numpy.array(coarse) * 1e12, marker=".", label=label)
        right.plot(range(16), (numpy.array(fine) - fine[0]) * 1e12, marker=".", label=label)
    left.set(xlabel="coarse code", ylabel="segment delay (ps)", title="Coarse, fine code 0")
    right.set(xlabel="fine code", ylabel="added delay (ps)", title="Fine, coarse code 0")
    for axes in (left, right):
        axes.grid(alpha=0.3)
    right.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"make_plots: wrote {out}")


def lock(path, volts, out):
    """F and the lock flag over the settling run."""
    time_, values = measure.read_columns(Path(path), dll_bench.MODEL_NODES)
    wave = dict(zip(dll_bench.MODEL_NODES, values))
    count = measure.bits_to_code([wave[f"v(fm{bit})"] for bit in range(5)], volts)
    figure, axes = plt.subplots(figsize=(7, 2.6), dpi=100)
    axes.plot(time_ * 1e9, count, label="F")
    axes.plot(time_ * 1e9, (wave["v(locked)"] > volts / 2) * 2, label="locked (x2)")
    axes.set(xlabel="time (ns)", ylabel="code", title="Settling run, behavioural loop fitted at tt")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"make_plots: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--segment", nargs=2, action="append", metavar=("CORNER", "FOLDER"), default=[],
                        help="a segment bench run folder and its corner")
    parser.add_argument("--model", metavar="FILE", help="model.txt of a loop bench run")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    here = Path(__file__).resolve().parent
    if args.segment:
        tuning(args.segment, here / "tuning.png")
    if args.model:
        lock(args.model, args.vdd, here / "lock.png")


if __name__ == "__main__":
    main()
