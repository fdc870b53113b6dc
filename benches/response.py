"""Loop response at one corner from the oscillator, pump and filter fits alone."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
from model_bench import measure_response, response_summary  # noqa: E402
from waveform import MeasureError  # noqa: E402

from model import fit  # noqa: E402


def main():
    started = spice.cpu_seconds()
    wall = time.time()
    c = spice.corner()
    blocks = fit.measure_loop_blocks(c, Path(c["dir"]) / "blocks")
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
