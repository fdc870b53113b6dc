import json
import os
import random
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
from waveform import MeasureError  # noqa: E402
from model import loopgain, replay, spurs  # noqa: E402

RECORD = 2**21
TRIM_CYCLES = 2**14
SETTLE_CYCLES = 2**13
TABLE_SEED = 7
COMPARE_CYCLES = 2**16


def ratio_setting():
    """Nint and x of the row, which signoff passes as SIGNOFF_NINT and SIGNOFF_FRAC."""
    values = []
    for name in ("SIGNOFF_NINT", "SIGNOFF_FRAC"):
        text = os.environ.get(name, "")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{name} is {text!r}, not a number")
        if value != int(value):
            raise MeasureError(f"{name} is {text!r}, not an integer")
        values.append(int(value))
    nint, x = values
    if not 22 <= nint <= 28 or not 0 <= x < replay.M:
        raise MeasureError(f"Nint {nint} or x {x} outside the synthesizer's range")
    return nint, x


def measure_dtc(c, folder):
    """Delay of every 32nd code at this corner, each edge after an unrelated code as in the loop."""
    import dtc
    codes = list(range(0, dtc.FULL_SCALE, 32)) + [dtc.FULL_SCALE]
    random.Random(TABLE_SEED).shuffle(codes)
    delays = dtc.delays(c, folder, codes)
    return replay.Dtc.from_table(dtc.code_table(codes, delays))


def replay_from_blocks(blocks, nint, x):
    """Loop and DTC of the replay from the block measurements of model/fit.py."""
    oscillator, pump = blocks["oscillator"], blocks["pump"]
    ratio = nint + x / replay.M
    errors, charges = zip(*pump["charge"])
    loop = replay.Loop(
        nint=nint, x=x,
        lf=loopgain.Filter.checked(**blocks["filter"]),
        kvco=oscillator["kvco"],
        loop_gain=pump["gain"] * oscillator["kvco"] / ratio,
        charge_curve=(errors, charges),
    )
    table = dict(zip(blocks["dtc"]["codes"], blocks["dtc"]["delays"]))
    return loop, replay.Dtc.from_table(table, blocks["dtc"]["bypass_delay"])


def model_comparison(blocks, loop, dtc, folder):
    """Output phase of the replay and of the ngspice model over the same 2^16 cycles in lock.

    Both hold the preset gain with the trim off and start the modulator at loop closure, so
    the comparison is of the rms output phase and of the largest spur in the window, which do
    not depend on aligning the two records cycle by cycle.
    """
    from model import loop_model
    lock = loop_model.LOCK_CYCLES
    run = loop_model.Run(nint=loop.nint, frac=loop.x, writes=loop_model.preset_writes(blocks),
                         vctrl0=blocks["oscillator"]["preset"], error0=0.0,
                         stop=(lock + COMPARE_CYCLES + 1) * loop_model.TREF)
    record = loop_model.simulate(blocks, run, folder)
    _, closed = loop_model.closure(record)
    if record["psi"].size - closed < lock + COMPARE_CYCLES:
        raise MeasureError(f"the model run holds {record['psi'].size - closed} cycles after closure")
    model_phase = 2 * np.pi * record["psi"][-COMPARE_CYCLES:]

    gain = round(dtc.gain * replay.GAIN_SCALE) / replay.GAIN_SCALE
    replayed = replay.run(replace(loop, trim=False), dtc, lock + COMPARE_CYCLES, gain=gain, record_from=lock)

    lowest = 4 * spurs.FREF / COMPARE_CYCLES
    spur_model = spurs.worst_spur(model_phase, lowest_hz=lowest)
    spur_replay = spurs.worst_spur(replayed.phase, lowest_hz=lowest)
    rms_model = float(np.std(model_phase))
    rms_replay = float(np.std(replayed.phase))
    if not rms_model > 0:
        raise MeasureError("the model's output phase does not move in the window")
    return {
        "diff_pct": 100 * abs(rms_replay - rms_model) / rms_model,
        "spur_diff_db": spur_replay.dbc - spur_model.dbc,
        "model_cpu_s": record["cpu"],
    }


def cpu_seconds():
    """CPU of this script and of every simulation that it waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    c = spice.corner()
    nint, x = ratio_setting()
    started = cpu_seconds()

    from model import fit
    blocks = fit.measure_blocks(c, Path(c["dir"]) / "blocks")
    with open(Path(c["dir"]) / "blocks.json", "w") as out:
        json.dump(blocks, out, indent=1, default=float)
    loop, measured = replay_from_blocks(blocks, nint, x)
    linear = replay.Dtc.linear(measured.lsb, measured.delay[0])
    spice.figure("dtc_lsb_ps", measured.lsb * 1e12)
    spice.figure("dtc_inl_ps", float(np.abs(measured.delay - linear.delay).max()) * 1e12)
    spice.figure("kvco_mhz_per_v", loop.kvco / 1e6)
    spice.figure("loop_gain", loop.loop_gain)
    result = replay.spur_run(loop, measured, RECORD, TRIM_CYCLES, SETTLE_CYCLES)
    worst = spurs.worst_spur(result.phase, period=spurs.MASH_PERIOD)

    spice.figure("trim_error_pct", 100 * (result.state["trim_gain"] / measured.gain - 1))
    spice.figure("residue_rms_ps", float(result.error.std()) * 1e12)
    spice.figure("worst_dbc", worst.dbc)
    spice.figure("worst_khz", worst.hz / 1e3)
    spice.figure("worst_wandering", int(worst.kind == "wandering"))

    comparison = model_comparison(blocks, loop, measured, Path(c["dir"]) / "model")
    spice.figure("replay_diff_pct", comparison["diff_pct"])
    spice.figure("replay_spur_diff_db", comparison["spur_diff_db"])
    spice.figure("model_cpu_s", comparison["model_cpu_s"])
    spice.figure("cpu_s", cpu_seconds() - started)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
