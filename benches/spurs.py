import argparse
import json
import os
import random
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop_setting  # noqa: E402
import spice  # noqa: E402
from waveform import MeasureError  # noqa: E402
from model import loopgain, replay, spurs  # noqa: E402

RECORD = 2**21
TRIM_CYCLES = replay.FOREGROUND_CYCLES
SETTLE_CYCLES = 2**13
TABLE_SEED = 7
RATIOS = [1, replay.M // 4 + 1, replay.M // 2 + 1]

# coarse settings with the fine bits clear, each fine bit alone at mid-scale, and full scale
# with two fine-full codes to check the build; the fine base is measured three times, because
# its error enters the sum of the fine weights five times
COARSE_CODES = [32 * u for u in range(replay.COARSE_SETTINGS)]
FINE_BASE = 512
BASE_REPEATS = 2
FINE_CODES = [FINE_BASE + (1 << bit) for bit in range(replay.FINE_BITS)]
CHECK_CODES = [replay.CODE_MAX, 31, 543]

CHARGE_ERRORS_PS = [-40, -8, -2, 0, 2, 8, 40]
SAMPLER_TRIM_CODES = (8, 24)
VCTRL_RANGE = (0.35, 0.85)


# dtc

def dtc_codes():
    codes = COARSE_CODES + [FINE_BASE] * BASE_REPEATS + FINE_CODES + CHECK_CODES
    random.Random(TABLE_SEED).shuffle(codes)
    return codes


def build_dtc(codes, delays):
    """Every code from the coarse settings and the fine weights; the check codes are left out
    of the build and returned with their error against it."""
    import dtc

    table = dtc.code_table(list(codes), list(delays))
    missing = sorted(set(COARSE_CODES + FINE_CODES + CHECK_CODES) - set(table))
    if missing:
        raise MeasureError(f"no delay measured for codes {missing}")
    coarse = [table[code] for code in COARSE_CODES]
    fine = [table[code] - table[FINE_BASE] for code in FINE_CODES]
    if min(fine) <= 0:
        raise MeasureError(f"fine bit {int(np.argmin(fine))} does not add delay ({min(fine) * 1e12:.3f} ps)")
    built = replay.Dtc.from_bits(coarse, fine)
    check = {code: table[code] - built.delay[code] for code in CHECK_CODES}
    return built, check, table


def measure_dtc_bits(c, folder):
    import dtc
    codes = dtc_codes()
    return build_dtc(codes, dtc.delays(c, folder, codes))


def dtc_figures(built, check):
    linear = replay.Dtc.linear(built.lsb, built.delay[0])
    sawtooth = built.delay.reshape(-1, 32) - built.delay.reshape(-1, 32)[:, :1]
    spice.figure("dtc_lsb_ps", built.lsb * 1e12)
    spice.figure("dtc_inl_ps", float(np.abs(built.delay - linear.delay).max()) * 1e12)
    spice.figure("dtc_fine_error_ps", float(np.abs(sawtooth - built.lsb * np.arange(32)).max()) * 1e12)
    spice.figure("dtc_build_error_ps", max(abs(value) for value in check.values()) * 1e12)


# loop blocks

def measure_loop(c, folder, nint, x):
    """Oscillator gain at the setting nearest the output frequency, the pump code that the band
    search would set from it, and vctrl at lock on that setting."""
    ratio = nint + x / replay.M
    target = ratio / loopgain.TREF
    setting, f0 = loop_setting.pick_setting(c, folder, target)
    step = loop_setting.KVCO_STEP
    kvco = (loop_setting.frequency_run(c, folder, setting, loop_setting.VMID + step) - f0) / step
    if not kvco > 0:
        raise MeasureError(f"oscillator gain {kvco:g} Hz/V is not positive")
    code, _ = loop_setting.pump_setting(kvco, ratio)
    vctrl = min(max(loop_setting.VMID + (target - f0) / kvco, VCTRL_RANGE[0]), VCTRL_RANGE[1])
    return {"setting": setting, "kvco": kvco, "code": code, "vctrl": vctrl}


def charge_curve(results):
    """Phase errors and charges of one pump code, rising, with the up and down currents of the
    outer points."""
    points = sorted((r["phase"], r["charge"]) for r in results)
    errors = [p for p, _ in points]
    charges = [q for _, q in points]
    if len(points) < 4 or len(set(errors)) != len(errors):
        raise MeasureError("the charge curve needs four or more distinct phase errors")
    if any(b <= a for a, b in zip(charges, charges[1:])):
        raise MeasureError("pump charge does not rise with the phase error")
    down = (charges[1] - charges[0]) / (errors[1] - errors[0])
    up = (charges[-1] - charges[-2]) / (errors[-1] - errors[-2])
    return errors, charges, up, down


def measure_pump(c, folder, code, vctrl):
    import pump
    local = dict(c, dir=Path(folder))
    return charge_curve(pump.charge_points(local, "charge", vctrl, [e * 1e-12 for e in CHARGE_ERRORS_PS], code))


def whole_curve(errors, charges, up, down):
    """The measured points, carried out to half a reference period either way by the outer currents."""
    half = loopgain.TREF / 2
    return ([-half] + list(errors) + [half],
            [charges[0] - down * (errors[0] + half)] + list(charges) + [charges[-1] + up * (half - errors[-1])])


def trim_step(c, folder):
    """Mean clock delay a trim code between two codes either side of 16, from the ramp deck."""
    import sampler
    codes = list(SAMPLER_TRIM_CODES)
    delays = sampler.trim_delays(c, codes, Path(folder))
    step = (delays[1] - delays[0]) / (codes[1] - codes[0])
    if not step > 0:
        raise MeasureError(f"sampler trim step {step * 1e12:.3f} ps is not positive")
    return step


def measure_sampler(c, folder, code, vctrl, errors, charges):
    """Sampler threshold at trim code 16 placed on the replay's pump curve, and the trim step."""
    import phase_frame
    import pump
    lock = pump.zero_crossing(errors, charges)
    frame = phase_frame.measure(c, Path(folder), code, vctrl, search=phase_frame.SEARCH[:1])
    decision = frame["decision"][phase_frame.TRIM_CENTRE]
    step = trim_step(c, Path(folder) / "trim")
    return {"offset": phase_frame.placed_decision(frame, lock), "step": step,
            "distance": decision - frame["lock"], "decision": decision,
            "lock_pins": frame["lock"], "resolution": frame["resolution"]}


def measure_blocks(c, nint, x):
    folder = Path(c["dir"])
    built, check, table = measure_dtc_bits(c, folder / "dtc")
    dtc_figures(built, check)
    settings = measure_loop(c, folder / "oscillator", nint, x)
    errors, charges, up, down = measure_pump(c, folder / "pump", settings["code"], settings["vctrl"])
    found = measure_sampler(c, folder / "sampler", settings["code"], settings["vctrl"], errors, charges)
    return {"dtc": built, "check": check, "table": table, "settings": settings, "pump": (errors, charges, up, down),
            "sampler": found}


def replay_loop(blocks, nint, x):
    errors, charges, up, down = blocks["pump"]
    return replay.Loop(nint=nint, x=x, kvco=blocks["settings"]["kvco"],
                       charge_curve=whole_curve(errors, charges, up, down),
                       sampler_offset=blocks["sampler"]["offset"], sampler_step=blocks["sampler"]["step"])


def block_figures(blocks):
    import pump
    errors, charges, up, down = blocks["pump"]
    sampler = blocks["sampler"]
    settings = blocks["settings"]
    spice.figure("ring_setting", settings["setting"])
    spice.figure("kvco_mhz_per_v", settings["kvco"] / 1e6)
    spice.figure("icp_code", settings["code"])
    spice.figure("vctrl_v", settings["vctrl"])
    spice.figure("pump_lock_ps", pump.zero_crossing(errors, charges) * 1e12)
    spice.figure("pump_mismatch_pct", 200 * (up - down) / (up + down))
    spice.figure("pump_lock_pins_ps", sampler["lock_pins"] * 1e12)
    spice.figure("sampler_decision_ps", sampler["decision"] * 1e12)
    spice.figure("sampler_offset_ps", sampler["distance"] * 1e12)
    spice.figure("sampler_resolution_ps", sampler["resolution"] * 1e12)
    spice.figure("sampler_step_ps", sampler["step"] * 1e12)


def spur(blocks, nint, x):
    loop = replay_loop(blocks, nint, x)
    result = replay.spur_run(loop, blocks["dtc"], RECORD, TRIM_CYCLES, SETTLE_CYCLES)
    return spurs.worst_spur(result.phase, period=spurs.MASH_PERIOD), result


def save(blocks, path):
    errors, charges, up, down = blocks["pump"]
    record = {
        "delay": blocks["dtc"].delay.tolist(),
        "table": {str(code): delay for code, delay in sorted(blocks["table"].items())},
        "settings": blocks["settings"],
        "pump": {"errors": errors, "charges": charges, "up": up, "down": down},
        "sampler": blocks["sampler"],
    }
    Path(path).write_text(json.dumps(record, indent=1))


def save_dtc(built, table, check, path):
    """The built DTC of one sample, so that its replays can be rerun without the simulator."""
    record = {
        "delay": built.delay.tolist(),
        "table": {str(code): delay for code, delay in sorted(table.items())},
        "check": {str(code): error for code, error in sorted(check.items())},
        "seed": os.environ.get("SIGNOFF_SEED"),
        "corner": os.environ.get("SIGNOFF_CORNER"),
    }
    Path(path).write_text(json.dumps(record, indent=1))


def load_dtc(path):
    record = json.loads(Path(path).read_text())
    delay = np.asarray(record["delay"], dtype=float)
    if delay.shape != (replay.CODE_MAX + 1,) or not np.all(np.isfinite(delay)):
        raise MeasureError(f"{path} does not hold a delay for each of the {replay.CODE_MAX + 1} codes")
    return replay.Dtc(delay), record


def nominal(c):
    nint, x = spice.ratio_setting()
    started = spice.cpu_seconds()
    blocks = measure_blocks(c, nint, x)
    save(blocks, Path(c["dir"]) / "blocks.json")
    block_figures(blocks)

    worst, result = spur(blocks, nint, x)
    spice.figure("trim_error_pct", 100 * (result.state["trim_gain"] / blocks["dtc"].gain - 1))
    spice.figure("gain_error_pct", 100 * (float(np.mean(result.gain)) / blocks["dtc"].gain - 1))
    spice.figure("residue_rms_ps", float(result.error.std()) * 1e12)
    spice.figure("samp_trim_min", int(result.samp_trim.min()))
    spice.figure("samp_trim_max", int(result.samp_trim.max()))
    spice.figure("worst_dbc", worst.dbc)
    spice.figure("worst_khz", worst.hz / 1e3)
    spice.figure("worst_wandering", int(worst.kind == "wandering"))
    spice.figure("cpu_s", spice.cpu_seconds() - started)


def mismatch(c):
    """One mismatch sample of the DTC, measured at the corner, in the loop at its design gain with
    an ideal pump and sampler, at each ratio of the specification's row."""
    import dtc
    if not dtc.mismatch_sample(os.environ, Path(c["header"]).read_text()):
        raise MeasureError("the mismatch figure needs a sample run (SIGNOFF_SEED and the mismatch models)")
    nint = spice.whole_number("SIGNOFF_NINT")
    started = spice.cpu_seconds()
    built, check, table = measure_dtc_bits(c, Path(c["dir"]) / "dtc")
    save_dtc(built, table, check, Path(c["dir"]) / "dtc.json")
    dtc_figures(built, check)

    levels = []
    for x in RATIOS:
        result = replay.spur_run(replay.Loop(nint=nint, x=x), built, RECORD, TRIM_CYCLES, SETTLE_CYCLES)
        worst = spurs.worst_spur(result.phase, period=spurs.MASH_PERIOD)
        spice.figure(f"worst_dbc_x{x}", worst.dbc)
        spice.figure(f"worst_khz_x{x}", worst.hz / 1e3)
        spice.figure(f"worst_wandering_x{x}", int(worst.kind == "wandering"))
        levels.append(worst.dbc)
    spice.figure("worst_dbc", max(levels))
    spice.figure("cpu_s", spice.cpu_seconds() - started)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--mismatch", action="store_true", help="one mismatch sample, every ratio of the row")
    args = parser.parse_args(argv)
    c = spice.corner()
    if args.mismatch:
        mismatch(c)
    else:
        nominal(c)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
