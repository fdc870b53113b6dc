import random
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
from waveform import MeasureError  # noqa: E402
from model import loopgain, pump_code, replay, spurs  # noqa: E402

RECORD = 2**21
TRIM_CYCLES = 2**14
SETTLE_CYCLES = 2**13
TABLE_SEED = 7


def measure_dtc(c, folder):
    """Delay of every 32nd code at this corner, each edge after an unrelated code as in the loop."""
    import dtc
    codes = list(range(0, dtc.FULL_SCALE, 32)) + [dtc.FULL_SCALE]
    random.Random(TABLE_SEED).shuffle(codes)
    delays = dtc.delays(c, folder, codes)
    return replay.Dtc.from_table(dtc.code_table(codes, delays))


def measure_loop(c, folder, nint, x):
    """Oscillator gain at the setting nearest the output frequency, and the pump code that the
    band search would set from it."""
    import jitter
    ratio = nint + x / replay.M
    setting, f0 = jitter.pick_setting(c, folder, ratio / loopgain.TREF)
    kvco = (jitter.frequency_run(c, folder, setting, jitter.VMID + jitter.KVCO_STEP) - f0) / jitter.KVCO_STEP
    if not kvco > 0:
        raise MeasureError(f"oscillator gain {kvco:g} Hz/V is not positive")
    code, loop_gain = jitter.pump_setting(kvco, ratio)
    return setting, kvco, code, loop_gain


def main():
    c = spice.corner()
    nint, x = spice.ratio_setting()
    started = spice.cpu_seconds()

    measured = measure_dtc(c, Path(c["dir"]) / "dtc")
    linear = replay.Dtc.linear(measured.lsb, measured.delay[0])
    spice.figure("dtc_lsb_ps", measured.lsb * 1e12)
    spice.figure("dtc_inl_ps", float(np.abs(measured.delay - linear.delay).max()) * 1e12)

    setting, kvco, code, loop_gain = measure_loop(c, Path(c["dir"]) / "oscillator", nint, x)
    spice.figure("ring_setting", setting)
    spice.figure("kvco_mhz_per_v", kvco / 1e6)
    spice.figure("icp_code", code)
    spice.figure("loop_gain_pct", 100 * loop_gain / pump_code.DESIGN_GAIN)
    loop = replay.Loop(nint=nint, x=x, kvco=kvco, loop_gain=loop_gain)

    result = replay.spur_run(loop, measured, RECORD, TRIM_CYCLES, SETTLE_CYCLES)
    worst = spurs.worst_spur(result.phase, period=spurs.MASH_PERIOD)

    spice.figure("trim_error_pct", 100 * (result.state["trim_gain"] / measured.gain - 1))
    spice.figure("residue_rms_ps", float(result.error.std()) * 1e12)
    spice.figure("worst_dbc", worst.dbc)
    spice.figure("worst_khz", worst.hz / 1e3)
    spice.figure("worst_wandering", int(worst.kind == "wandering"))
    spice.figure("cpu_s", spice.cpu_seconds() - started)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
