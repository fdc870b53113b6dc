"""Loop model at one corner: block fits, loop response, lock from preset codes and the gain trim."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
from waveform import MeasureError  # noqa: E402

from model import fit, loop_model  # noqa: E402
from model.loopgain import Filter, response  # noqa: E402

TREF = loop_model.TREF
RESPONSE_RATIOS = [22.4, 25.6, 28.8]
PHASE_ERROR = 100e-12
LOCK_CYCLES = 1600
TRIM_LIMIT = 0.03
TRIM_SPAN = 100e-6
TRIM_WINDOW = 256
RATIO_CHANGE = 0.01
CODE_FULL = 1023


def cpu_seconds():
    return spice.cpu_seconds()


# loop response

LEVEL_TAGS = {"preset": "", "lo": "lo_", "hi": "hi_"}


def crossover_rows(kvco, pump_gains, lf, level="preset"):
    """Crossover and margin at each ratio from the gain of PFD and pump at its code."""
    rows = []
    for n, gain in pump_gains.items():
        try:
            fc, margin = response(gain, kvco, n, *lf)
        except ValueError as error:
            raise MeasureError(f"loop gain at N = {n}, vctrl {level}: {error}") from error
        rows.append((level, n, fc, margin))
    return rows


def measure_response(blocks):
    """Crossover and margin at each ratio with the code rule's pump code, at the preset and at
    the window's two thresholds.

    The code is the rule's at the Kvco of the target's setting at its preset, and stays while
    vctrl moves inside the window. At each level of vctrl the gain of PFD and pump is the local
    slope at the pump's lock point in the loop's wiring, measured at the target's code and scaled
    by the code, since the pump's legs are unit cells; Kvco is the tuning curve's slope there.
    """
    from model.pump_code import pump_code

    osc, loop_gain = blocks["oscillator"], blocks["loop_gain"]
    lf = Filter(**blocks["filter"])
    codes = {n: int(pump_code(osc["kvco"], n)) for n in RESPONSE_RATIOS}
    rows, gains = [], {}
    for level, point in loop_gain["levels"].items():
        per_code = point["gain"] / loop_gain["code"]
        gains[level] = {n: per_code * code for n, code in codes.items()}
        rows += crossover_rows(fit.kvco_at(osc, point["vctrl"]), gains[level], lf, level)
    return codes, gains, rows


def response_summary(codes, rows):
    """Figures of the loop response: each ratio's code, each level's crossover and margin at
    each ratio, then the extremes over all of them."""
    if not rows:
        raise MeasureError("no loop response to summarize")
    figures = {f"icp_code_n{n * 10:.0f}": code for n, code in codes.items()}
    for level, n, fc, margin in rows:
        tag = f"{LEVEL_TAGS[level]}n{n * 10:.0f}"
        figures[f"bw_{tag}_mhz"] = fc / 1e6
        figures[f"pm_{tag}_deg"] = margin
    figures["bw_min_mhz"] = min(fc for *_, fc, _ in rows) / 1e6
    figures["bw_max_mhz"] = max(fc for *_, fc, _ in rows) / 1e6
    figures["pm_min_deg"] = min(margin for *_, margin in rows)
    return figures


def print_loop_gain(blocks):
    """Where the response is taken: the pump's lock point and the gain of PFD and pump at the code
    in use at each level, and vctrl and Kvco at the window's thresholds (the preset's are printed
    with the blocks)."""
    osc, loop_gain = blocks["oscillator"], blocks["loop_gain"]
    for level, point in loop_gain["levels"].items():
        tag = "" if level == "preset" else f"_{level}"
        spice.figure(f"loop_lock{tag}_ps", point["lock"] * 1e12)
        spice.figure(f"loop_gain{tag}_ua", point["gain"] * 1e6)
        if tag:
            spice.figure(f"vctrl{tag}_v", point["vctrl"])
            spice.figure(f"kvco{tag}_mhz_per_v", fit.kvco_at(osc, point["vctrl"]) / 1e6)


# lock and trim

def lock_time(record):
    """Time from loop closure to the lock flag."""
    start, row = loop_model.closure(record)
    locked = np.nonzero(record["lock"][row:] > 0.5)[0]
    if locked.size == 0:
        raise MeasureError("lock never rises after the loop closes")
    return float(record["t"][row + locked[0]] - start)


def gain_ratio(code, residue, ratio, lsb):
    """DTC gain the codes apply, as a share of the gain that cancels the residue.

    code = G (1 - r) / N, so its slope against the residue is -G / N; the DTC
    cancels the residue exactly when that slope times the LSB is one oscillator
    period. Codes at either end of the range are left out.
    """
    code = np.asarray(code, dtype=float)
    residue = np.asarray(residue, dtype=float)
    if code.shape != residue.shape:
        raise MeasureError("one residue is needed for each code")
    inside = (code > 0.5) & (code < CODE_FULL - 0.5)
    if np.count_nonzero(inside) < 8 or np.ptp(residue[inside]) < 0.2:
        raise MeasureError("too few codes inside the range, or too little residue spread, to judge the gain")
    slope = np.polyfit(residue[inside], code[inside], 1)[0]
    return float(-slope * lsb * ratio / TREF)


def ratio_in_use(residue, used, programmed):
    """Ratio that the logic ran over a window, or None if it changed inside the window.

    residue is counted against the programmed ratio and used against the ratio in use, so
    their difference grows by the difference of the two ratios each cycle.
    """
    drift = np.asarray(residue, dtype=float) - np.asarray(used, dtype=float)
    cycles = np.arange(drift.size)
    slope, offset = np.polyfit(cycles, drift, 1)
    if np.max(np.abs(drift - slope * cycles - offset)) > RATIO_CHANGE:
        return None
    return programmed + float(slope)


def gain_track(record, ratio, lsb, start_row, window=TRIM_WINDOW):
    """Gain ratio over consecutive windows of reference cycles from start_row.

    The codes are judged against the residue of the ratio that the logic used, since the
    residue of the programmed ratio drifts while the trim runs at the calibration ratio.
    Windows with the DTC bypassed, or with a change of ratio inside them, are left out.
    """
    times, ratios = [], []
    for first in range(start_row, record["t"].size - window + 1, window):
        rows = slice(first, first + window)
        if np.any(record["bypass"][rows] > 0.5):
            continue
        running = ratio_in_use(record["r"][rows], record["used"][rows], ratio)
        if running is None:
            continue
        times.append(float(record["t"][first + window - 1]))
        ratios.append(gain_ratio(record["code"][rows], record["used"][rows], running, lsb))
    if not ratios:
        raise MeasureError("no window of DTC codes after the loop closes")
    return np.array(times), np.array(ratios)


def settle_time(times, errors, limit, start):
    """Time from start until every later error stays within limit, or None."""
    errors = np.abs(np.asarray(errors, dtype=float))
    outside = np.nonzero(errors > limit)[0]
    if outside.size == 0:
        return float(times[0] - start)
    if outside[-1] == errors.size - 1:
        return None
    return float(times[outside[-1] + 1] - start)


def run_lock(blocks, folder, osdi=None):
    run = loop_model.Run(nint=blocks["nint"], frac=blocks["frac"], writes=loop_model.preset_writes(blocks),
                         vctrl0=blocks["oscillator"]["preset"], error0=PHASE_ERROR, stop=LOCK_CYCLES * TREF)
    return loop_model.simulate(blocks, run, folder, osdi=osdi)


def run_trim(blocks, folder, closed_at, osdi=None):
    """Start-up with no gain written, so the trim starts from the reset gain."""
    run = loop_model.Run(nint=blocks["nint"], frac=blocks["frac"],
                         writes=loop_model.preset_writes(blocks, None, lms=True),
                         vctrl0=blocks["oscillator"]["preset"], error0=PHASE_ERROR,
                         stop=closed_at + TRIM_SPAN + 2 * TRIM_WINDOW * TREF)
    return loop_model.simulate(blocks, run, folder, osdi=osdi)


def print_blocks(blocks):
    osc, lf, pump, dtc = blocks["oscillator"], blocks["filter"], blocks["pump"], blocks["dtc"]
    spice.figure("setting", osc["setting"])
    spice.figure("vctrl_preset", osc["preset"])
    spice.figure("kvco_mhz_per_v", osc["kvco"] / 1e6)
    spice.figure("icp_code", pump["code"])
    spice.figure("pump_gain_ua", pump["gain"] * 1e6)
    spice.figure("icp_up_ua", pump["iup"] * 1e6)
    spice.figure("icp_dn_ua", pump["idn"] * 1e6)
    spice.figure("r1_kohm", lf["r1"] / 1e3)
    spice.figure("c1_pf", lf["c1"] * 1e12)
    spice.figure("c2_pf", lf["c2"] * 1e12)
    spice.figure("r3_kohm", lf["r3"] / 1e3)
    spice.figure("c3_pf", lf["c3"] * 1e12)
    spice.figure("dtc_d0_ps", dtc["d0"] * 1e12)
    spice.figure("dtc_lsb_ps", dtc["lsb"] * 1e12)
    sampler = blocks["sampler"]
    for code, point in sorted(sampler["decisions"].items()):
        spice.figure(f"sampler_decision_t{code}_ps", point * 1e12)
    spice.figure("pump_lock_pins_ps", sampler["lock"] * 1e12)
    spice.figure("sampler_offset_ps", sampler["distance"] * 1e12)
    spice.figure("sampler_trim_step_ps", sampler["step"] * 1e12)
    spice.figure("sampler_reach_margin_ps", sampler["reach_margin"] * 1e12)
    spice.figure("sampler_resolution_ps", sampler["resolution"] * 1e12)


def main():
    started = cpu_seconds()
    wall = time.time()
    c = spice.corner()
    base = Path(c["dir"])

    blocks = fit.measure_blocks(c, base / "blocks")
    print_blocks(blocks)
    print_loop_gain(blocks)
    codes, gains, rows = measure_response(blocks)
    for name, value in response_summary(codes, rows).items():
        spice.figure(name, value)
    spice.figure("fit_cpu_s", cpu_seconds() - started)

    # one build of the oscillator and filter serves both runs
    osdi = loop_model.compile_blocks(base / "osdi")
    locked = run_lock(blocks, base / "lock", osdi)
    spice.figure("lock_us", lock_time(locked) * 1e6)

    closed_at, _ = loop_model.closure(locked)
    trim = run_trim(blocks, base / "trim", closed_at, osdi)
    start, row = loop_model.closure(trim)
    times, ratios = gain_track(trim, blocks["ratio"], blocks["dtc"]["lsb"], row)
    errors = ratios - 1
    reached = settle_time(times, errors, TRIM_LIMIT, start)
    spice.figure("lms_start_pct", 100 * float(errors[0]))
    spice.figure("lms_error_pct", 100 * float(np.max(np.abs(errors[-2:]))))
    spice.figure("lms_reached", 0 if reached is None else 1)
    # a trim that never settles reports the whole simulated span, so the row fails
    spice.figure("lms_time_us", (times[-1] - start if reached is None else reached) * 1e6)
    cycles = locked["t"].size + trim["t"].size
    spice.figure("cpu_ms_per_cycle", 1e3 * (locked["cpu"] + trim["cpu"]) / cycles)
    spice.figure("cpu_s", cpu_seconds() - started)
    spice.figure("wall_s", time.time() - wall)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, loop_model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
