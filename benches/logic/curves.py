"""Tuning curves of the ring's coarse settings for the logic bench, from the vco bench's tuning tables."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import plot_vco  # noqa: E402

OUTPUT = ROOT / "benches/logic/vco_curves.svh"
LIMITS = ROOT / "signoff/gaitsynth.limits.toml"
CORNERS = ("typ", "slow", "fast")
COLD, HOT = -40.0, 125.0

# the corner's own table, and the vco bench's tables at either end of the temperature range
TABLES = ("tuning_cold.csv", "tuning.csv", "tuning_hot.csv")
VLO, VMID, VHI = 0.35, 0.6, 0.85
SETTINGS = 64

# frequency trim of the ring, track 0 to 15 around the reset code 8
TRACK_TABLE = "track.csv"
TRACK_HEADER = ["corner", "code", "frequency_hz"]
TRACK_CODES = 16
TRACK_CENTRE = 8


class CurveError(Exception):
    pass


def read_tuning(path):
    """setting -> {vctrl: GHz} from one tuning.csv; anything missing or unreadable raises."""
    try:
        rows = plot_vco.read_tuning(path)
    except ValueError as error:
        raise CurveError(str(error)) from error
    table = {}
    for setting, pairs in rows.items():
        if not 0 <= setting < SETTINGS:
            raise CurveError(f"{path}: setting {setting} outside 0 to {SETTINGS - 1}")
        points = table.setdefault(setting, {})
        for vctrl, ghz in pairs:
            level = next((v for v in (VLO, VMID, VHI) if abs(vctrl - v) < 1e-9), None)
            if level is None:
                raise CurveError(f"{path}: setting {setting} at vctrl {vctrl:g} V, none of {VLO}, {VMID}, {VHI}")
            if level in points:
                raise CurveError(f"{path}: setting {setting} at {level:g} V given twice")
            points[level] = ghz
    if not table:
        raise CurveError(f"{path} holds no settings")

    # the vco bench writes a run of settings: whole banks from 0 at the corner's own temperature,
    # and the settings that the search can pick at the other temperatures
    first, last = min(table), max(table)
    if sorted(table) != list(range(first, last + 1)):
        raise CurveError(f"{path}: settings {first} to {last} have a gap")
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


def read_track(path, corner):
    """Trim step of one corner as a fraction of frequency a code, from the vco bench's track.csv.

    The step is the slope through code 8 of f(code) / f(8) - 1 against code - 8, fitted by least
    squares over the codes that the table holds. Anything missing, unreadable or not rising raises.
    """
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise CurveError(f"{path}: {error}") from error
    if not rows or [cell.strip() for cell in rows[0]] != TRACK_HEADER:
        raise CurveError(f"{path}: the first line is not {','.join(TRACK_HEADER)}")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(TRACK_HEADER):
            raise CurveError(f"{path}:{number}: {len(row)} fields")
        if row[0].strip() != corner:
            continue
        try:
            code, hz = int(row[1]), float(row[2])
        except ValueError as error:
            raise CurveError(f"{path}:{number}: {error}") from error
        if not 0 <= code < TRACK_CODES:
            raise CurveError(f"{path}:{number}: code {code} outside 0 to {TRACK_CODES - 1}")
        if not math.isfinite(hz) or hz <= 0.0:
            raise CurveError(f"{path}:{number}: frequency {row[2]}")
        if code in table:
            raise CurveError(f"{path}: code {code} given twice at {corner}")
        table[code] = hz
    if TRACK_CENTRE not in table or len(table) < 2:
        raise CurveError(f"{path}: {corner} needs code {TRACK_CENTRE} and at least one other code")
    codes = sorted(table)
    if any(table[a] >= table[b] for a, b in zip(codes, codes[1:])):
        raise CurveError(f"{path}: frequency does not rise with the code at {corner}")
    offsets = [(code - TRACK_CENTRE, table[code] / table[TRACK_CENTRE] - 1.0) for code in codes]
    return sum(k * e for k, e in offsets) / sum(k * k for k, _ in offsets)


def read_steps(folder):
    """corner -> trim step, from the track.csv in each corner's folder."""
    return {corner: read_track(Path(folder) / corner / TRACK_TABLE, corner) for corner in CORNERS}


def corner_temperatures(path=LIMITS):
    """corner -> its own temperature in C, from the corners of the limits."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CurveError(f"{path}: {error}") from error
    temps = {row.get("name"): row.get("temp") for row in rows}
    for corner in CORNERS:
        temp = temps.get(corner)
        if not isinstance(temp, (int, float)) or not COLD <= temp <= HOT:
            raise CurveError(f"{path}: corner {corner} has no temperature within {COLD:g} to {HOT:g} C")
    return {corner: float(temps[corner]) for corner in CORNERS}


def read_runs(folder):
    """corner -> (cold, own, hot) -> setting -> curve, from folder/CORNER/ and the three tables."""
    curves = {}
    for corner in CORNERS:
        curves[corner] = []
        for name in TABLES:
            path = Path(folder) / corner / name
            table = read_tuning(path)
            try:
                curves[corner].append({s: fit(points) for s, points in table.items()})
            except CurveError as error:
                raise CurveError(f"{path}: {error}") from error
    return curves


def fill_ends(curves):
    """Settings of the own table that an end table lacks, scaled from the nearest measured one.

    The vco bench measures at -40 and 125 C only the settings that the search can pick, while the
    search passes others on its way. Such a setting takes its own curve times the ratio of the end
    table to the own table at VMID of the nearest setting that both hold. Returns the filled curves
    and corner -> table -> setting -> the setting it was scaled from.
    """
    filled = {corner: {} for corner in curves}
    result = {}
    for corner, tables in curves.items():
        own = tables[TABLES.index("tuning.csv")]
        result[corner] = []
        for table, curve in enumerate(tables):
            curve = dict(curve)
            shared = sorted(set(curve) & set(own))
            if not shared:
                raise CurveError(f"{corner}: {TABLES[table]} shares no setting with tuning.csv")
            for setting in sorted(set(own) - set(curve)):
                nearest = min(shared, key=lambda m: (abs(m - setting), m))
                ratio = curve[nearest][0] / own[nearest][0]
                curve[setting] = tuple(value * ratio for value in own[setting])
                filled[corner].setdefault(table, {})[setting] = nearest
            result[corner].append(curve)
    return result, filled


FUNCTIONS = """\
localparam int TYPICAL = 0;
localparam int SLOW    = 1;
localparam int FAST    = 2;
localparam int COLD_TABLE = 0;
localparam int OWN_TABLE  = 1;
localparam int HOT_TABLE  = 2;
localparam real CURVE_LOW  = {low};
localparam real CURVE_MID  = {mid};
localparam real CURVE_HIGH = {high};
localparam real CURVE_COLD = {cold};
localparam real CURVE_HOT  = {hot};

real curve_temp [3];
real curve_track_step [3];
real curve_middle [3][3][{settings}];
real curve_slope [3][3][{settings}];
real curve_bend [3][3][{settings}];
bit  curve_measured [3][3][{settings}];
bit  curve_scaled [3][3][{settings}];

// beyond the measured ends of vctrl the curve goes on as a line of the end's slope, since the
// quadratic bends back outside its three points
function automatic real curve_table_kvco(input int corner, input int kind, input int s, input real v);
  real d;
  d = (v < CURVE_LOW ? CURVE_LOW : v > CURVE_HIGH ? CURVE_HIGH : v) - CURVE_MID;
  return curve_slope[corner][kind][s] + 2.0 * curve_bend[corner][kind][s] * d;
endfunction

function automatic real curve_table_ghz(input int corner, input int kind, input int s, input real v);
  real d;
  d = (v < CURVE_LOW ? CURVE_LOW : v > CURVE_HIGH ? CURVE_HIGH : v) - CURVE_MID;
  return curve_middle[corner][kind][s] + curve_slope[corner][kind][s] * d + curve_bend[corner][kind][s] * d * d
         + curve_table_kvco(corner, kind, s, v) * (v - CURVE_MID - d);
endfunction

// the own table stands at the corner's temperature and the end tables at {cold:g} and {hot:g} C;
// between them the frequency is a line in temperature, and outside them it is held
function automatic int curve_end(input int corner, input real temp);
  return temp < curve_temp[corner] ? COLD_TABLE : HOT_TABLE;
endfunction

function automatic real curve_weight(input int corner, input real temp);
  real t, end_temp;
  t = temp < CURVE_COLD ? CURVE_COLD : temp > CURVE_HOT ? CURVE_HOT : temp;
  end_temp = t < curve_temp[corner] ? CURVE_COLD : CURVE_HOT;
  if (end_temp == curve_temp[corner]) return 0.0;
  return (t - curve_temp[corner]) / (end_temp - curve_temp[corner]);
endfunction

function automatic real curve_ghz(input int corner, input int s, input real v, input real temp);
  real w;
  w = curve_weight(corner, temp);
  return (1.0 - w) * curve_table_ghz(corner, OWN_TABLE, s, v) + w * curve_table_ghz(corner, curve_end(corner, temp), s, v);
endfunction

function automatic real curve_kvco(input int corner, input int s, input real v, input real temp);
  real w;
  w = curve_weight(corner, temp);
  return (1.0 - w) * curve_table_kvco(corner, OWN_TABLE, s, v)
         + w * curve_table_kvco(corner, curve_end(corner, temp), s, v);
endfunction

// a curve of an end table scaled from another setting, for the search's way past it
function automatic bit curve_scaled_at(input int corner, input int s, input real temp);
  return curve_weight(corner, temp) != 0.0 && curve_scaled[corner][curve_end(corner, temp)][s];
endfunction

// frequency of the ring at track against its frequency at the reset code
function automatic real curve_track_factor(input int corner, input int trim_code);
  return 1.0 + curve_track_step[corner] * (trim_code - {centre});
endfunction

function automatic bit curve_measured_at(input int corner, input int s, input real temp);
  real w;
  w = curve_weight(corner, temp);
  return (w == 1.0 || curve_measured[corner][OWN_TABLE][s]) && (w == 0.0 || curve_measured[corner][curve_end(corner, temp)][s]);
endfunction
"""


def render(curves, temps, command, source, steps, filled=None):
    """Text of the include."""
    trim = f"the trim steps come from {TRACK_TABLE} beside the tables"
    functions = FUNCTIONS.format(low=VLO, mid=VMID, high=VHI, cold=COLD, hot=HOT, settings=SETTINGS,
                                 centre=TRACK_CENTRE)
    lines = [f"// generated by `{command}` from {source}; {trim}; the logic bench's oscillator model uses these"
             f" curves of frequency (GHz) against vctrl and trim code at each corner and temperature; do not edit",
             functions.rstrip("\n"), ""]
    lines.append("// f = middle + slope (vctrl - 0.6) + bend (vctrl - 0.6)^2: a quadratic where 0.6 V was")
    lines.append("// measured, else the line between 0.35 and 0.85 V")
    lines.append("initial begin")
    for index, corner in enumerate(CORNERS):
        lines.append(f"  curve_temp[{index}] = {temps[corner]:g};")
    lines.append("")
    lines.append(f"  // trim step a code, from the vco bench's {TRACK_TABLE}")
    for index, corner in enumerate(CORNERS):
        lines.append(f"  curve_track_step[{index}] = {steps[corner]:.6f}; // {corner}")
    for index, corner in enumerate(CORNERS):
        for table, name in enumerate(TABLES):
            lines.append("")
            first, last = min(curves[corner][table]), max(curves[corner][table])
            lines.append(f"  // {corner}, {name}, settings {first} to {last}")
            scaled = (filled or {}).get(corner, {}).get(table, {})
            for s, (middle, slope, bend) in sorted(curves[corner][table].items()):
                at = f"[{index}][{table}][{s}]"
                lines.append(f"  curve_middle{at} = {middle:.9f}; curve_slope{at} = {slope:.9f};"
                             f" curve_bend{at} = {bend:.9f}; curve_measured{at} = 1'b1;"
                             + (f" curve_scaled{at} = 1'b1; // from setting {scaled[s]}" if s in scaled else ""))
    lines.append("end")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder holding typ/, slow/ and fast/, each with " + ", ".join(TABLES) + " and " + TRACK_TABLE)
    parser.add_argument("--commit", required=True, help="commit of the runs that wrote the tables")
    parser.add_argument("--source", help="the runs, where they are not all of one commit")
    parser.add_argument("--output", default=str(OUTPUT))
    options = parser.parse_args(argv)

    try:
        curves, filled = fill_ends(read_runs(options.runs))
        steps = read_steps(options.runs)
        temps = corner_temperatures()
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    command = f"python3 benches/logic/curves.py --commit {options.commit} {options.runs}"
    source = options.source or (f"the vco bench's {', '.join(TABLES)} at {', '.join(CORNERS[:-1])} and {CORNERS[-1]},"
                                f" runs of commit {options.commit}")
    Path(options.output).write_text(render(curves, temps, command, source, steps, filled))
    for corner in CORNERS:
        step = f"{steps[corner]:.3%}"
        print(f"{corner}: " + ", ".join(f"{name} settings {min(table)} to {max(table)}"
                                        for name, table in zip(TABLES, curves[corner])) + f", trim step {step}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
