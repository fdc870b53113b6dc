"""Logic bench on a reference-rate model of the loop, and the reset test of the logic, in Icarus."""

import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/logic"
RTL = [
    "gaitsynth_logic.sv", "regs.sv", "sequencer.sv", "band_search.sv", "lock_detect.sv",
    "mash11.sv", "dtc_cal.sv", "dtc_code.sv", "serial_divider.sv", "count_cdc.sv",
    "readback_cdc.sv", "frequency_handshake.sv", "reset_sync.sv", "vctrl_track.sv",
]
BENCHES = {"logic_bench": "benches/logic/logic_bench.sv", "reset_bench": "benches/logic/reset_bench.sv"}
INCLUDE = ROOT / "benches/logic"

# figures of the retune, relock and temperature cases, which a full run must print
RECOVERY_FIGURES = ("retune_us_max", "relock_us_max", "recovery_searches", "temperature_losses", "rail_lock_us",
                    "track_steps", "track_code_min", "track_code_max")


class BenchError(Exception):
    pass


def pump_rule():
    """Unit current, PFD gain and design loop gain of the pump code, as plusargs."""
    path = ROOT / "model" / "pump_code.py"
    if not path.exists():
        raise BenchError(f"{path} is missing")
    spec = importlib.util.spec_from_file_location("pump_code_rule", path)
    rule = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(rule)
    return [f"+unit={rule.UNIT_A!r}", f"+pump_gain={rule.GAIN_A!r}", f"+design={rule.DESIGN_GAIN!r}"]


FAIL_LINE = re.compile(r"^FAIL (\S+) ?(.*)$")
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+)$")


def parse_bench(text):
    """Failed checks and counts of the logic bench; anything unexpected raises."""
    failed = []
    figures = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = FAIL_LINE.match(line)
        if match:
            failed.append((match.group(1), match.group(2)))
            continue
        match = FIGURE_LINE.match(line)
        if match:
            if match.group(1) in figures:
                raise BenchError(f"figure {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
            continue
        if line == "done":
            done = True
            continue
        if line.startswith("note "):
            continue
        if re.search(r"\$finish called", line) or line.startswith("VCD info"):
            continue
        raise BenchError(f"unexpected line from the logic bench: {line!r}")
    if not done:
        raise BenchError("the logic bench did not finish")
    for name in ("checks", "failures"):
        if name not in figures:
            raise BenchError(f"the logic bench printed no {name}")
    if figures["failures"] != len(failed):
        raise BenchError(f"failures = {figures['failures']} but {len(failed)} FAIL lines")
    if figures["checks"] < figures["failures"] or figures["checks"] == 0:
        raise BenchError(f"{figures['checks']} checks for {figures['failures']} failures")
    return failed, figures["checks"]


def bench_figures(text, required=()):
    """Figures of the logic bench other than its counts; a required one that is missing raises."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) not in ("checks", "failures"):
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError(f"the logic bench printed no {', '.join(missing)}")
    return figures


def cpu_seconds():
    """CPU of this process and of every child that it waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def parse_reset(text):
    """Outputs left unknown after reset, by name; anything unexpected raises."""
    names = []
    count = None
    done = False
    for line in text.splitlines():
        line = line.strip()
        if not line or re.search(r"\$finish called", line):
            continue
        if line.startswith("unknown "):
            names.append(line.split()[1])
        elif line.startswith("unknown_outputs = "):
            count = int(line.split("=", 1)[1])
        elif line == "done":
            done = True
        else:
            raise BenchError(f"unexpected line from the reset test: {line!r}")
    if not done or count is None:
        raise BenchError("the reset test did not finish")
    if count != len(set(names)):
        raise BenchError(f"unknown_outputs = {count} but {len(set(names))} outputs named")
    return count, names


def compile_bench(top, folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    sources = [str(ROOT / BENCHES[top])] + [str(ROOT / "rtl" / name) for name in RTL]
    run = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(INCLUDE), "-s", top, "-o", str(image),
                          *sources],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"iverilog failed for {top}:\n{run.stderr}")
    return image


def simulate(image, arguments=()):
    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"{image.name} exited with {run.returncode}:\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build-only", action="store_true")
    parser.add_argument("--cases", default="all")
    options = parser.parse_args()

    try:
        bench = compile_bench("logic_bench", BUILD)
        reset = compile_bench("reset_bench", BUILD)
        if options.build_only:
            return 0
        bench_text = simulate(bench, [f"+cases={options.cases}", *pump_rule()])
        failed, checks = parse_bench(bench_text)
        figures = bench_figures(bench_text, RECOVERY_FIGURES if options.cases == "all" else ())
        unknown, names = parse_reset(simulate(reset))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, detail in failed:
        print(f"failed {name}: {detail}")
    (BUILD / "logic_bench.log").write_text(bench_text)
    for line in bench_text.splitlines():
        if line.startswith("note ") and "search_" not in line:
            print(line)
    for name in names:
        print(f"unknown after reset: {name}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"checks = {checks}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
