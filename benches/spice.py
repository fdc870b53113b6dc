"""Running ngspice decks from the benches, inside signoff or by hand."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")


class SimulationError(RuntimeError):
    pass


class RatioError(SimulationError, ValueError):
    pass


HEADER_VALUE = re.compile(rf"^\s*\.(temp|param\s+vdd|param\s+vdd_osc)\s*=?\s*({NUMBER})\s*$", re.I)


def header_values(path):
    """Temperature and supplies that the corner's header sets."""
    found = {}
    for line in Path(path).read_text().splitlines():
        m = HEADER_VALUE.match(line)
        if m:
            found[m.group(1).split()[-1].lower()] = float(m.group(2))
    missing = [key for key in ("temp", "vdd", "vdd_osc") if key not in found]
    if missing:
        raise SimulationError(f"{path} sets no " + ", ".join(missing))
    return found


def corner():
    """Corner of the run, read from the header that signoff writes."""
    env = os.environ
    if "SIGNOFF_HEADER" not in env or "SIGNOFF_NETLIST" not in env:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run through signoff sim")
    values = header_values(env["SIGNOFF_HEADER"])
    return {
        "name": env.get("SIGNOFF_CORNER", "typ"),
        "vdd": values["vdd"],
        "vdd_osc": values["vdd_osc"],
        "temp": values["temp"],
        "header": env["SIGNOFF_HEADER"],
        "netlist": env["SIGNOFF_NETLIST"],
        "dir": Path(env.get("SIGNOFF_DIR", ".")),
        "seed": env.get("SIGNOFF_SEED") or "1",
    }


def whole_number(name):
    """A row's value that must be a whole number; signoff sim passes 23 as 23.0."""
    text = os.environ.get(name, "").strip()
    if not text:
        raise RatioError(f"{name} is not set: the row must give it")
    try:
        value = float(text)
    except ValueError:
        raise RatioError(f"{name} is {text!r}, not a number") from None
    if not value.is_integer():
        raise RatioError(f"{name} is {text!r}, not a whole number")
    return int(value)


def ratio_setting():
    """Nint and x of the row, passed as SIGNOFF_NINT and SIGNOFF_FRAC."""
    nint = whole_number("SIGNOFF_NINT")
    x = whole_number("SIGNOFF_FRAC")
    if not 22 <= nint <= 28 or not 0 <= x < 2**20:
        raise RatioError(f"Nint {nint} or x {x} outside the synthesizer's range")
    return nint, x


# the ring's 4-bit frequency trim, held at its reset code except in the vco bench's trim run
TRIM_RESET = 8
TRIM_CODES = 16


def trim_bits(code=TRIM_RESET):
    """Pin t0 to t3 of ring_vco -> bit of the trim code."""
    if not 0 <= code < TRIM_CODES:
        raise ValueError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
    return {f"t{k}": (code >> k) & 1 for k in range(4)}


def cpu_seconds():
    """CPU of this process and of every child that it waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def includes(c):
    """Model, cell and kit standard-cell lines for a deck."""
    return "\n".join([
        f".include {c['header']}",
        f".include {c['netlist']}",
        f".include {STDCELL}",
    ])


def write_spiceinit(folder):
    lines = [f"osdi '{KIT / 'libs.tech/ngspice/osdi' / name}'" for name in OSDI]
    lines.append("set num_threads=1")
    lines.append("set ngbehavior=hsa")
    # written beside the name and moved into place, so that a run starting in the same
    # folder never reads a half-written file
    target = Path(folder) / ".spiceinit"
    text = "\n".join(lines) + "\n"
    if target.exists() and target.read_text() == text:
        return
    partial = target.with_name(f".spiceinit.{os.getpid()}")
    partial.write_text(text)
    os.replace(partial, target)


# gmin and source stepping warn on their way to an operating point that they then find;
# a run whose operating point really fails still prints an error or an abort
STEPPING_WARNING = re.compile(r"warning:\s*(dynamic gmin|true gmin|gmin|source) stepping failed|warning:\s*singular matrix", re.I)


def bias_nodeset(c, instance):
    """Starting guesses for the bias cell, whose operating point is slow to find."""
    top = c["vdd_osc"]
    guess = {"gate": top - 0.627, "cascode": top - 0.737, "fold": top - 0.607, "drive_hi": top - 0.561,
             "nref": 0.428, "core_a": 0.705, "core_b": 0.705, "delta": 0.650, "tail": 0.430,
             "drive_lo": 0.367, "ref_hi": 0.850, "ref_lo": 0.350, "start": 0.012}
    return ".nodeset " + " ".join(f"v({instance}.{node})={value:.3f}" for node, value in guess.items())


def run(deck_text, name, folder):
    """Run one deck in batch mode and return its log. Any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(proc.stdout)
    failed = [line for line in proc.stdout.splitlines()
              if re.search(r"\berror\b|failed|singular|timestep too small|no such vector|aborted", line, re.I)
              and "measure" not in line.lower() and not STEPPING_WARNING.search(line)]
    if proc.returncode != 0 or failed:
        raise SimulationError(f"{deck} failed (exit {proc.returncode}): " + "; ".join(failed[:5]))
    return proc.stdout


def measures(log, required=()):
    """Values printed as 'name = number' by .meas or echo. A missing one raises."""
    values = {}
    for line in log.splitlines():
        m = MEASURE.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    missing = [key for key in required if key.lower() not in values]
    if missing:
        raise SimulationError("measures missing: " + ", ".join(missing))
    return values


def read_table(path, columns):
    """Rows of a wrdata file as lists of floats, checking the column count."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise SimulationError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        rows.append([float(f) for f in fields])
    if not rows:
        raise SimulationError(f"{path}: no data")
    return rows


def figure(name, value, unit_note=""):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
