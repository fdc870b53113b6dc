"""Tuning curves of the ring's coarse settings for the logic bench, from the vco bench's tuning tables."""

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "benches/logic/vco_curves.svh"
CORNERS = ("typ", "slow", "fast")
VLO, VMID, VHI = 0.35, 0.6, 0.85
SETTINGS = 64
HEADER = ["setting", "vctrl", "f_ghz"]


class CurveError(Exception):
    pass


def read_tuning(path):
    """setting -> {vctrl: GHz} from one tuning.csv; anything missing or unreadable raises."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    table = {}
    with open(path, newline="") as source:
        rows = list(csv.reader(source))
    if not rows or [cell.strip() for cell in rows[0]] != HEADER:
        raise CurveError(f"{path}: the first line is not {','.join(HEADER)}")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER):
            raise CurveError(f"{path}:{number}: {len(row)} fields")
        try:
            setting, vctrl, ghz = int(row[0]), float(row[1]), float(row[2])
        except ValueError as error:
            raise CurveError(f"{path}:{number}: {error}") from error
        if not 0 <= setting < SETTINGS:
            raise CurveError(f"{path}:{number}: setting {setting} outside 0 to {SETTINGS - 1}")
        level = next((v for v in (VLO, VMID, VHI) if abs(vctrl - v) < 1e-9), None)
        if level is None:
            raise CurveError(f"{path}:{number}: vctrl {vctrl:g} V is none of {VLO}, {VMID}, {VHI}")
        if not math.isfinite(ghz) or ghz <= 0.0:
            raise CurveError(f"{path}:{number}: frequency {row[2]}")
        points = table.setdefault(setting, {})
        if level in points:
            raise CurveError(f"{path}:{number}: setting {setting} at {level:g} V given twice")
        points[level] = ghz
    if not table:
        raise CurveError(f"{path} holds no settings")

    # the vco bench sweeps whole banks from setting 0 upwards and leaves out the banks above
    if sorted(table) != list(range(len(table))):
        raise CurveError(f"{path}: settings are not 0 to {len(table) - 1} without a gap")
    for setting, points in table.items():
        if VLO not in points or VHI not in points:
            raise CurveError(f"{path}: setting {setting} lacks {VLO} or {VHI} V")
    return table


def fit(points):
    """(f at VMID, slope at VMID, bend) of f = middle + slope d + bend d^2, with d = vctrl - VMID."""
    low, high = points[VLO], points[VHI]
    half = VHI - VMID
    if VMID in points:
        middle = points[VMID]
        slope = (high - low) / (VHI - VLO)
        bend = (high + low - 2.0 * middle) / (2.0 * half * half)
    else:
        middle = (low + high) / 2.0
        slope = (high - low) / (VHI - VLO)
        bend = 0.0
    if slope - 2.0 * bend * half <= 0.0 or slope + 2.0 * bend * half <= 0.0:
        raise CurveError(f"frequency {low:g}, {points.get(VMID, '-')}, {high:g} GHz does not rise with vctrl")
    return middle, slope, bend


def frequency(curve, vctrl):
    """GHz at vctrl; beyond the measured ends the line of the end's own slope."""
    middle, slope, bend = curve
    d = min(max(vctrl, VLO), VHI) - VMID
    return middle + slope * d + bend * d * d + kvco(curve, vctrl) * (vctrl - VMID - d)


def kvco(curve, vctrl):
    """GHz/V at vctrl, held at the end's value beyond the measured ends."""
    middle, slope, bend = curve
    d = min(max(vctrl, VLO), VHI) - VMID
    return slope + 2.0 * bend * d


def read_runs(folder):
    """corner -> setting -> curve, from folder/CORNER/tuning.csv."""
    curves = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "tuning.csv"
        table = read_tuning(path)
        try:
            curves[corner] = {s: fit(points) for s, points in table.items()}
        except CurveError as error:
            raise CurveError(f"{path}: {error}") from error
    return curves


FUNCTIONS = """\
localparam int TYPICAL = 0;
localparam int SLOW    = 1;
localparam int FAST    = 2;
localparam real CURVE_LOW  = {low};
localparam real CURVE_MID  = {mid};
localparam real CURVE_HIGH = {high};

real curve_middle [3][{settings}];
real curve_slope [3][{settings}];
real curve_bend [3][{settings}];
bit  curve_measured [3][{settings}];

// beyond the measured ends of vctrl the curve goes on as a line of the end's slope, since the
// quadratic bends back outside its three points
function automatic real curve_kvco(input int corner, input int s, input real v);
  real d;
  d = (v < CURVE_LOW ? CURVE_LOW : v > CURVE_HIGH ? CURVE_HIGH : v) - CURVE_MID;
  return curve_slope[corner][s] + 2.0 * curve_bend[corner][s] * d;
endfunction

function automatic real curve_ghz(input int corner, input int s, input real v);
  real d;
  d = (v < CURVE_LOW ? CURVE_LOW : v > CURVE_HIGH ? CURVE_HIGH : v) - CURVE_MID;
  return curve_middle[corner][s] + curve_slope[corner][s] * d + curve_bend[corner][s] * d * d
         + curve_kvco(corner, s, v) * (v - CURVE_MID - d);
endfunction
"""


def render(curves, command, source):
    """Text of the include."""
    lines = [f"// generated by `{command}` from {source}; the logic bench's oscillator model uses these"
             f" curves of frequency (GHz) against vctrl at each corner; do not edit",
             FUNCTIONS.format(low=VLO, mid=VMID, high=VHI, settings=SETTINGS).rstrip("\n"), ""]
    lines.append("// f = middle + slope (vctrl - 0.6) + bend (vctrl - 0.6)^2: a quadratic where 0.6 V was")
    lines.append("// measured, else the line between 0.35 and 0.85 V")
    lines.append("initial begin")
    for index, corner in enumerate(CORNERS):
        if index:
            lines.append("")
        last = max(curves[corner])
        lines.append(f"  // {corner}, settings 0 to {last}" + (", the banks above not swept" if last < SETTINGS - 1 else ""))
        for s, (middle, slope, bend) in sorted(curves[corner].items()):
            lines.append(f"  curve_middle[{index}][{s}] = {middle:.9f}; curve_slope[{index}][{s}] = {slope:.9f};"
                         f" curve_bend[{index}][{s}] = {bend:.9f}; curve_measured[{index}][{s}] = 1'b1;")
    lines.append("end")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="vco bench folder holding typ/, slow/ and fast/tuning.csv")
    parser.add_argument("--commit", required=True, help="commit of the run that wrote the tables")
    parser.add_argument("--output", default=str(OUTPUT))
    options = parser.parse_args(argv)

    try:
        curves = read_runs(options.runs)
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    command = f"python3 benches/logic/curves.py --commit {options.commit} {options.runs}"
    source = f"the vco bench's tuning.csv at {', '.join(CORNERS[:-1])} and {CORNERS[-1]}, run of commit {options.commit}"
    Path(options.output).write_text(render(curves, command, source))
    for corner in CORNERS:
        print(f"{corner}: settings 0 to {max(curves[corner])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
