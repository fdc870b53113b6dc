"""Tuning curves of the ring oscillator from the vco bench's tuning.csv files."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STYLES = ["-", "--", ":"]


def read_tuning(path):
    """{setting: [(vctrl, f_ghz), ...]} from one tuning.csv. A bad file raises."""
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["setting", "vctrl", "f_ghz"]:
            raise ValueError(f"{path}: header is {reader.fieldnames}, expected setting,vctrl,f_ghz")
        for row in reader:
            curves.setdefault(int(row["setting"]), []).append((float(row["vctrl"]), float(row["f_ghz"])))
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
