"""Full settling run on transistors at the typical corner, outside CI.

It reuses the typical corner's header and cell netlist that the loop bench's
last run left, so run `signoff sim signoff/gaitsynth.toml loop --corner typ`
first.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import spice  # noqa: E402

def main():
    runs = sorted((spice.ROOT / "build/signoff/gaitsynth.sim.loop/spec/loop").glob("typ*"))
    if not runs:
        raise spice.SimulationError("no typical run of the loop bench: run it first")
    source = runs[0]
    for name in ("header.spice", "cells.spice"):
        if not (source / name).exists():
            raise spice.SimulationError(f"{source / name} is missing: run the loop bench at typ first")
    os.environ.update(SIGNOFF_HEADER=str(source / "header.spice"), SIGNOFF_NETLIST=str(source / "cells.spice"),
                      SIGNOFF_DIR=str(spice.ROOT / "build/loop_full"), SIGNOFF_CORNER="typ",
                      SIGNOFF_VDD="1.2", SIGNOFF_VDD_OSC="1.5", SIGNOFF_TEMP="27",
                      SIGNOFF_NINT="28", SIGNOFF_FRAC="524289")
    c = spice.corner()
    oscillator, _ = loop.prepare(c)
    start_cpu = loop.cpu_seconds()
    run = loop.transistor_run(c, oscillator["setting"], oscillator["preset"], 0.0, c["ref_delay"],
                              loop.SETTLE_CYCLES, step=loop.PHASE_STEP)
    spread, mean = loop.lock_error(run["errors"])
    spice.figure("initial_error_ps", (run["errors"][0] - mean) * 1e12)
    spice.figure("lock_error_ps", spread * 1e12)
    spice.figure("settled_mean_ps", mean * 1e12)
    spice.figure("settle_drift_ps", loop.settle_drift(run["errors"]) * 1e12)
    spice.figure("count_errors", run["wrong_count"])
    wrong, judged = loop.sign_errors(run["errors"], run["charge"], mean)
    spice.figure("sign_errors", wrong)
    spice.figure("judged_cycles", judged)
    spice.figure("power_mw", run["power"] * 1e3)
    spice.figure("full_run_cpu_s", loop.cpu_seconds() - start_cpu)
    loop.plot(run | {"errors": run["errors"]}, Path(c["dir"]) / "lock_full.png")
    np.savetxt(Path(c["dir"]) / "errors.txt", run["errors"])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, loop.MeasureError) as error:
        print(f"full loop run failed: {error}", file=sys.stderr)
        sys.exit(1)
