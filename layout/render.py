import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dtc  # noqa: E402

# drawn from the bottom up, each with its colour and opacity
SHOWN = [
    ("NWell", (31, 0), "#c8e6c9", 0.5),
    ("Activ", (1, 0), "#2e7d32", 0.6),
    ("GatPoly", (5, 0), "#d32f2f", 0.7),
    ("Metal1", (8, 0), "#1e88e5", 0.35),
    ("Metal2", (10, 0), "#8e24aa", 0.35),
    ("Metal3", (30, 0), "#00897b", 0.35),
    ("Metal4", (50, 0), "#f4511e", 0.35),
    ("Metal5", (67, 0), "#6d4c41", 0.3),
    ("MIM", (36, 0), "#e53935", 0.45),
    ("rppd body", (128, 0), "#5e35b1", 0.8),
    ("TopMetal1", (126, 0), "#fdd835", 0.3),
    ("TopMetal2", (134, 0), "#ffb300", 0.3),
]


def places():
    """where the text for each group goes, from the script's own floorplan"""
    array = (dtc.AX + 4.5 * dtc.PITCH + 0.8, dtc.AY + dtc.SHIELD * dtc.PITCH + 0.8)
    rows = [dtc.ROW_BASE + number * dtc.ROW_PITCH + 1.9 for number in range(4)]
    right = dtc.ROW_LEFT + 15.0
    return [
        ("x units below, y units above,\ndummy units around and between", array),
        ("xcf", (12.5, 80.5)),
        ("xcb", (dtc.BRIDGE[0], dtc.BRIDGE[1] - 2.2)),
        ("xcd (vb)", (41.0, 19.0)),
        ("plate drivers c5 to c9", (right, rows[3])),
        ("plate drivers c0 to c4", (right, rows[2])),
        ("ramp control and output", (right, rows[1])),
        ("input and reset window", (right, rows[0])),
        ("xrr", (1.0, 75.0)),
        ("xrs4", (3.0, 30.0)),
        ("xm4, xm1", (8.3, 58.5)),
        ("xsx, xsd", (12.0, 65.0)),
        ("xp1, xn5, xp5", (18.5, 40.5)),
        ("xp2", (dtc.XP2[0] + 0.5, dtc.XP2[1] - 2.0)),
    ]


def main(source, target):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    bounds = cell.dbbox()
    figure, axes = plt.subplots(figsize=(6.0, 8.4), dpi=110)
    for name, (number, purpose), colour, alpha in SHOWN:
        index = layout.find_layer(number, purpose)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        polygons = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()] for polygon in region.each()]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for text, (x, y) in places():
        axes.text(x, y, text, fontsize=6.5, ha="center", va="center", bbox={"facecolor": "white", "alpha": 0.75, "pad": 1.0, "edgecolor": "none"})
    axes.set_xlim(bounds.left - 1, bounds.right + 1)
    axes.set_ylim(bounds.bottom - 1, bounds.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(f"dtc as drawn by layout/dtc.py, {bounds.width():.1f} x {bounds.height():.1f} um\n(picture made by layout/render.py from the GDS)", fontsize=9)
    axes.legend(loc="upper left", fontsize=5.5, ncol=2, framealpha=0.8)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
