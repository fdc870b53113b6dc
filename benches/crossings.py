"""Each block's shortest bench at the crossings of the specification's ranges, outside CI."""

import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/gaitsynth_crossings.toml"
BENCHES = ["vco", "div", "outbuf", "dtc", "pump", "sampler"]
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


def run(bench, corner, out):
    proc = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = out / f"{bench}.{corner}.log"
    log.write_text(proc.stdout)
    table = ROOT / f"build/signoff/gaitsynth_crossings.sim.{bench}/spec/table.md"
    rows = table.read_text() if table.exists() else ""
    if table.exists():
        shutil.copy(table, out / f"{bench}.{corner}.table.md")
    return bench, corner, proc.returncode, figures(proc.stdout), rows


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
            lines.extend(f"| {bench}.{name} | {value:.6g} |" for name, value in values)
            lines.append("")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", nargs="*", default=BENCHES)
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    # runs of one bench share its folder, so a bench's corners run in turn
    results = []
    with ThreadPoolExecutor(max_workers=len(args.benches)) as pool:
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
