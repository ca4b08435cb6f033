#!/usr/bin/env python3
"""Training trace of the logic bench: b1, threshold and trims against words"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("word", "cal", "b1", "threshold", "trim0", "trim1", "trim2", "trim3", "trim4")


class TraceError(ValueError):
    pass


def read_trace(path):
    """The run's name, the table's first line and the columns of a trace the bench wrote"""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith("# ") or not lines[1].startswith("#"):
        raise TraceError(f"{path}: no run and table lines at the top")
    if tuple(lines[2].split(",")) != COLUMNS:
        raise TraceError(f"{path}: columns are not {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[3:], start=4):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise TraceError(f"{path}:{number}: {len(fields)} fields")
        try:
            rows.append([int(field) for field in fields])
        except ValueError as error:
            raise TraceError(f"{path}:{number}: {error}") from None
    values = np.array(rows)
    if np.any(np.diff(values[:, 0]) < 0):
        raise TraceError(f"{path}: words go backwards")
    return lines[0][2:], lines[1], {name: values[:, index] for index, name in enumerate(COLUMNS)}


def plot(path, output):
    run, table_line, trace = read_trace(path)
    table = "stand-in table" if "stand-in" in table_line else "model table"
    words = trace["word"]
    start = words[np.argmax(trace["cal"] > 0)] - 200 if np.any(trace["cal"] > 0) else words[0]
    shown = words >= start

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    for name, style in (("b1", "-"), ("threshold", "-"), ("trim0", ":"), ("trim1", ":"), ("trim2", ":"),
                        ("trim3", ":"), ("trim4", "--")):
        axes.step(words[shown], trace[name][shown], where="post", linestyle=style, label=name)

    # shade the calibrations
    high = np.flatnonzero(trace["cal"] > 0)
    for index in high:
        end = words[index + 1] if index + 1 < len(words) else words[-1]
        axes.axvspan(words[index], end, color="0.9", zorder=0)
    axes.set_xlabel("words of wclk after reset (cal shaded)")
    axes.set_ylabel("code")
    axes.set_title(f"{run.replace('make logic, ', 'make logic: ')}, {table}", fontsize=8)
    axes.legend(fontsize=7, ncol=4, loc="center right", bbox_to_anchor=(1.0, 0.62))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    try:
        plot(args.trace, args.output)
    except (TraceError, OSError) as error:
        print(f"plot_trace: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
