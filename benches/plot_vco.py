"""Tuning curves of the ring oscillator from the vco bench's tuning.csv files."""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STYLES = ["-", "--", ":"]


HEADER = ["setting", "vctrl", "f_ghz"]


def read_tuning(path):
    """{setting: [(vctrl, f_ghz), ...]} from one tuning.csv. A missing or bad file raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [cell.strip() for cell in rows[0]] != HEADER:
        raise ValueError(f"{path}: the first line is not {','.join(HEADER)}")
    curves = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER):
            raise ValueError(f"{path}:{number}: {len(row)} fields")
        try:
            setting, vctrl, ghz = int(row[0]), float(row[1]), float(row[2])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error
        if not math.isfinite(ghz) or ghz <= 0.0:
            raise ValueError(f"{path}:{number}: frequency {row[2]}")
        curves.setdefault(setting, []).append((vctrl, ghz))
    if not curves:
        raise ValueError(f"{path}: no rows")
    return curves


def plot(out, paths, labels=None):
    labels = labels or [Path(p).parent.name for p in paths]
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=90)
    for index, (path, label) in enumerate(zip(paths, labels)):
        style = STYLES[index % len(STYLES)]
        for setting, points in sorted(read_tuning(path).items()):
            points.sort()
            colour = plt.cm.viridis(setting / 63)
            axes.plot([v for v, _ in points], [f for _, f in points], style, linewidth=0.8,
                      color=colour, label=label if setting == 0 else None)
    axes.axhspan(2.8, 3.6, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("ring_vco, setting 0 (dark) to 63 (light)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    if len(argv) < 3:
        print("usage: plot_vco.py OUT.png CSV...", file=sys.stderr)
        return 2
    paths = argv[2:]
    # signoff run folders end in the corner name
    plot(argv[1], paths, [Path(p).parent.name for p in paths])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
