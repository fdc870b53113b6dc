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


def corner():
    """Corner of the run, as signoff sets it."""
    env = os.environ
    if "SIGNOFF_HEADER" not in env or "SIGNOFF_NETLIST" not in env:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run through signoff sim")
    return {
        "name": env.get("SIGNOFF_CORNER", "typ"),
        "vdd": float(env.get("SIGNOFF_VDD", "1.2")),
        "vdd_osc": float(env.get("SIGNOFF_VDD_OSC", "1.5")),
        "temp": float(env.get("SIGNOFF_TEMP", "27")),
        "header": env["SIGNOFF_HEADER"],
        "netlist": env["SIGNOFF_NETLIST"],
        "dir": Path(env.get("SIGNOFF_DIR", ".")),
        "seed": env.get("SIGNOFF_SEED") or "1",
    }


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
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, name, folder, timeout=None):
    """Run one deck in batch mode and return its log. Any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          timeout=timeout)
    log.write_text(proc.stdout)
    failed = [line for line in proc.stdout.splitlines()
              if re.search(r"\berror\b|failed|singular|timestep too small|no such vector", line, re.I)
              and "measure" not in line.lower()]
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
