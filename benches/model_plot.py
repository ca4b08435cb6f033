#!/usr/bin/env python3
"""Bathtub plot of the model bench"""
import argparse
import sys
from pathlib import Path

import numpy as np

RATES = {"full": "10 GBd", "half": "5 GBd"}


def read_bathtub(path):
    """Phase in UI, estimated error rate and the noise and jitter assumed, from a bathtub file"""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no bathtub file {path}")
    first = path.read_text().split("\n", 1)[0]
    if not first.startswith("# noise "):
        raise ValueError(f"{path} does not state its noise and jitter")
    data = np.loadtxt(path, delimiter=",", skiprows=2, ndmin=2)
    if data.shape[1] != 2 or len(data) < 8 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise ValueError(f"{path} is not a bathtub of phases and positive rates")
    return data[:, 0], data[:, 1], first[2:]


def draw(folder, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    for rate, label in RATES.items():
        phase, rate_estimate, assumed = read_bathtub(Path(folder) / f"bathtub_{rate}.csv")
        axes.plot(phase, np.log10(rate_estimate), marker=".", markersize=3, linewidth=1, label=label)
    title = f"{title}, {assumed}"
    axes.axhline(-12, color="gray", linestyle="--", linewidth=0.8)
    axes.set_ylim(-40, 0)
    axes.set_xlabel("sampling phase (UI)")
    axes.set_ylabel("log10 error rate, estimate")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding bathtub_full.csv and bathtub_half.csv")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", required=True, help="the run that made the files, named in the title")
    args = parser.parse_args()
    print(f"model_plot: drawing {args.output} from {args.folder}", flush=True)
    draw(args.folder, args.output, f"{args.run}\nSampler input, model estimate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
