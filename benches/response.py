"""Loop response at one corner from the oscillator and filter fits and the gain of PFD and pump
in the loop's wiring, without the model's lock and trim runs."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
from model_bench import measure_response, print_loop_gain, response_summary  # noqa: E402
from waveform import MeasureError  # noqa: E402

from model import fit  # noqa: E402


def main():
    started = spice.cpu_seconds()
    wall = time.time()
    c = spice.corner()
    folder = Path(c["dir"]) / "blocks"
    blocks = fit.measure_loop_blocks(c, folder, pump_curve=False)
    osc = blocks["oscillator"]
    spice.figure("setting", osc["setting"])
    spice.figure("vctrl_preset", osc["preset"])
    spice.figure("kvco_mhz_per_v", osc["kvco"] / 1e6)
    spice.figure("icp_code", blocks["pump"]["code"])
    blocks["loop_gain"] = fit.measure_loop_gain(c, folder / "loop_gain", blocks["pump"]["code"],
                                                fit.response_levels(blocks))
    print_loop_gain(blocks)
    codes, _, rows = measure_response(blocks)
    for name, value in response_summary(codes, rows).items():
        spice.figure(name, value)
    spice.figure("cpu_s", spice.cpu_seconds() - started)
    spice.figure("wall_s", time.time() - wall)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, fit.FitError) as error:
        print(f"response bench failed: {error}", file=sys.stderr)
        sys.exit(1)
