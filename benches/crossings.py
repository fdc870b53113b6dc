"""Each block's shortest bench at the crossings of the specification's ranges, outside CI."""

import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/gaitsynth_crossings.toml"
BENCHES = ["vco", "div", "outbuf", "dtc", "pump", "sampler", "response"]
CORNERS = {
    "slow_cold": "ss, 1.14 V, 1.425 V, -40 C, wcs passives",
    "fast_hot_low": "ff, 1.14 V, 1.425 V, 125 C, bcs passives",
    "ss_bcs": "ss, 1.14 V, 1.425 V, 125 C, bcs passives",
    "ff_wcs": "ff, 1.26 V, 1.575 V, -40 C, wcs passives",
}


def figures(text):
    """Lines of the form name = number that a bench printed."""
    found = []
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip().split()
        if not name.isidentifier() or not value:
            continue
        try:
            found.append((name, float(value[0])))
        except ValueError:
            continue
    return found


def bench_figures(folder, corner):
    """Figures of every run at the corner (the corner and each at = {...} variant), by run folder.

    signoff sim prints only a summary line, so the figures come from the bench's command.log."""
    runs = sorted(folder.glob(f"{corner}")) + sorted(folder.glob(f"{corner}_*"))
    if not runs:
        raise FileNotFoundError(f"no run of {corner} in {folder}")
    found = []
    for run_folder in runs:
        log = run_folder / "command.log"
        if not log.exists():
            raise FileNotFoundError(f"no command.log in {run_folder}")
        found += [(f"{run_folder.name}: {name}", value) for name, value in figures(log.read_text())]
    return found


def run(bench, corner, out):
    # once at each crossing: without --samples 0 the DTC's mismatch row adds ten parallel runs
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    proc = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    log = out / f"{bench}.{corner}.log"
    log.write_text(proc.stdout)

    # signoff empties the bench's folder at every run, so keep what this one left
    spec = ROOT / f"build/signoff/gaitsynth_crossings.sim.{bench}/spec"
    table = spec / "table.md"
    rows = table.read_text() if table.exists() else ""
    if table.exists():
        shutil.copy(table, out / f"{bench}.{corner}.table.md")
    code = proc.returncode
    try:
        values = bench_figures(spec / bench, corner)
    except FileNotFoundError as missing:
        values = []
        code = code or 1
        log.write_text(proc.stdout + f"\n{missing}\n")
    for command_log in (spec / bench).glob(f"{corner}*/command.log"):
        shutil.copy(command_log, out / f"{bench}.{command_log.parent.name}.command.log")
    return bench, corner, code, values, rows


def report(results):
    lines = []
    for bench, corner, code, values, rows in results:
        lines.append(f"### {bench} at {corner} ({CORNERS[corner]})")
        lines.append("")
        if code != 0:
            lines.append(f"The run failed (signoff sim exit {code}); its log is kept beside the table.")
            lines.append("")
        if rows:
            lines.append(rows.strip())
            lines.append("")
        if values:
            lines.append("| Figure | Value |")
            lines.append("|---|---|")
            lines.extend(f"| {name} | {value:.6g} |" for name, value in values)
            lines.append("")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", nargs="*", default=BENCHES)
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    # runs of one bench share its folder, so a bench's corners run in turn. One bench at a time
    # by default, because div and vco start two and three ngspice runs of their own
    results = []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = [pool.submit(lambda b: [run(b, c, out) for c in args.corners], bench)
                for bench in args.benches]
        for job in jobs:
            results.extend(job.result())
    (out / "results.md").write_text(report(results))
    failed = [f"{b}@{c}" for b, c, code, _, _ in results if code != 0]
    print(f"crossing runs: {len(results)}, failed to run: {len(failed)} {' '.join(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
