"""Block measurements at one corner and the fits that the loop model is built from."""

import importlib
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spice  # noqa: E402
from waveform import MeasureError  # noqa: E402

from model.loopgain import Filter  # noqa: E402

TREF = 8e-9
M = 2**20
RING_PIN = 15e-15
FORCE_LEVELS = {"vlo": 0.35, "vmid": 0.6, "vhi": 0.85}
FILTER_FREQUENCIES = np.logspace(4, 8.5, 28)
FILTER_TOLERANCE = 0.02
FIT_ITERATIONS = 60
CHARGE_ERRORS = [-40e-12, -8e-12, 0.0, 8e-12, 40e-12]
GAIN_ERROR = 8e-12
CHARGE_CYCLES = 2
DTC_CODES = list(range(0, 1024, 64)) + [1023]
BYPASS_EDGES = 2


class FitError(MeasureError):
    pass


def ratio():
    nint, frac = spice.ratio_setting()
    return nint, frac, nint + frac / M


# filter

def ladder(frequencies, r1, c1, c2, r3, c3):
    """Impedance at vcp and transfer to vctrl of the filter ladder."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    y = 1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / (r3 + 1 / (s * c3))
    z = 1 / y
    return z, z / (1 + s * r3 * c3)


def fit_filter(frequencies, z_in, z_out, start=None):
    """R1, C1, C2, R3 and C3 from the measured impedance and transfer.

    Damped Gauss-Newton on the logarithm of each value against the log of the
    complex responses. A fit that misses any point by more than 2% raises.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    z_in = np.asarray(z_in, dtype=complex)
    z_out = np.asarray(z_out, dtype=complex)
    if frequencies.size < 6 or z_in.shape != frequencies.shape or z_out.shape != frequencies.shape:
        raise FitError("filter: need six or more frequencies with one impedance and one transfer each")
    if not (np.all(np.isfinite(z_in)) and np.all(np.isfinite(z_out))) or np.any(z_in == 0) or np.any(z_out == 0):
        raise FitError("filter: a measured response is zero or not a number")
    first = start or Filter(r1=11e3, c1=40e-12, c2=1.3e-12, r3=10e3, c3=0.4e-12)
    x = np.log([first.r1, first.c1, first.c2, first.r3, first.c3])
    measured = np.concatenate([np.log(z_in), np.log(z_out)])

    def residual(values):
        zi, zo = ladder(frequencies, *np.exp(values))
        diff = np.concatenate([np.log(zi), np.log(zo)]) - measured
        diff.imag = (diff.imag + np.pi) % (2 * np.pi) - np.pi
        return np.concatenate([diff.real, diff.imag])

    damping = 1e-3
    error = residual(x)
    for _ in range(FIT_ITERATIONS):
        jacobian = np.empty((error.size, x.size))
        for k in range(x.size):
            step = np.zeros_like(x)
            step[k] = 1e-6
            jacobian[:, k] = (residual(x + step) - error) / 1e-6
        normal = jacobian.T @ jacobian
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error)
        trial = residual(x + move)
        if np.sum(trial ** 2) < np.sum(error ** 2):
            x, error = x + move, trial
            damping = max(damping / 3, 1e-9)
            if np.max(np.abs(move)) < 1e-9:
                break
        else:
            damping *= 10
            if damping > 1e8:
                break
    worst = float(np.max(np.abs(error)))
    if not worst < FILTER_TOLERANCE:
        raise FitError(f"filter: fit misses the measured response by {100 * worst:.1f}%")
    return Filter(*[float(v) for v in np.exp(x)])


def filter_deck(c):
    vdd = c["vdd"]
    levels = "\n".join(f"v{name} {name} 0 {value}" for name, value in FORCE_LEVELS.items())
    return f"""* loop filter impedance
{spice.includes(c)}
vdd vdd 0 {vdd}
{levels}
vforce0 force0 0 0
vforce1 force1 0 0
iin 0 vcp dc 0 ac 1
rhold vcp hold 1g
vhold hold 0 {FORCE_LEVELS['vmid']}
cpin vctrl 0 {RING_PIN:.3e}
xlf vdd 0 vcp vctrl force0 force1 vlo vmid vhi loop_filter
.control
ac dec 6 {FILTER_FREQUENCIES[0]:.3e} {FILTER_FREQUENCIES[-1]:.3e}
let zr = real(v(vcp))
let zi = imag(v(vcp))
let tr = real(v(vctrl))
let ti = imag(v(vctrl))
wrdata filter.txt zr zi tr ti
.endc
.end
"""


def measure_filter(c, folder):
    folder = Path(folder)
    spice.run(filter_deck(c), "filter", folder)
    rows = np.array(spice.read_table(folder / "filter.txt", 8))
    frequencies = rows[:, 0]
    z_in = rows[:, 1] + 1j * rows[:, 3]
    z_out = rows[:, 5] + 1j * rows[:, 7]
    return fit_filter(frequencies, z_in, z_out)


# pump

def charge_slope(errors, charges, span=GAIN_ERROR):
    """Small-signal gain of PFD and pump, in amperes: charge against error within span of zero."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape:
        raise FitError("pump: one charge is needed for each error")
    near = np.abs(errors) <= span * (1 + 1e-9)
    if np.count_nonzero(near & (errors > 0)) < 1 or np.count_nonzero(near & (errors < 0)) < 1:
        raise FitError("pump: need an early and a late error within the gain span")
    slope = np.polyfit(errors[near], charges[near], 1)[0]
    if not slope > 0:
        raise FitError(f"pump: charge falls as the divided edge gets later (slope {slope:g} A)")
    return float(slope)


def pump_module():
    try:
        return importlib.import_module("model.pump_code")
    except ImportError as error:
        raise FitError(f"pump: model/pump_code.py can't be imported ({error})") from error


def run_pump(c, folder, code, voltage, errors):
    """Charge per cycle of PFD and pump at each phase error, from the pump bench's deck.

    The charge is taken in the second reference cycle rather than the bench's third. The
    bias is still settling then, which moves the gain and the currents by about 0.5%.
    """
    import pump

    local = dict(c, dir=Path(folder))
    cases = [(voltage, e) for e in errors]
    try:
        results, _ = pump.run_charges(local, f"charge_code{code}", cases, code=code, cycles=CHARGE_CYCLES)
    except (MeasureError, spice.SimulationError) as error:
        raise FitError(f"pump: {error}") from error
    return [(r["phase"], r["charge"]) for r in results]


def outer_currents(errors, charges):
    """Up and down currents from the charge slope outside the small-signal span."""
    points = sorted(zip(errors, charges))
    if len(points) < 4:
        raise FitError("pump: need two early and two late errors for the currents")
    (e0, q0), (e1, q1) = points[0], points[1]
    (e2, q2), (e3, q3) = points[-2], points[-1]
    down = (q1 - q0) / (e1 - e0)
    up = (q3 - q2) / (e3 - e2)
    if not (up > 0 and down > 0):
        raise FitError(f"pump: currents up {up:g} A and down {down:g} A must both be positive")
    return up, down


def measure_pump(c, folder, code, voltage):
    """Charge per cycle against phase error at one code, its small-signal gain and the currents.

    The currents come from the charge slope between the two widest errors on each
    side, where both PFD outputs pulse fully.
    """
    charge = run_pump(c, folder, code, voltage, CHARGE_ERRORS)
    up, down = outer_currents(*zip(*charge))
    return {"code": code, "charge": charge, "iup": up, "idn": down, "gain": charge_slope(*zip(*charge))}


# oscillator

def setting_frequency(short, long, setting):
    """Frequency at one coarse setting from a short run, or a full-length run when the short
    run holds too few cycles (the lowest settings while the ring's bias still settles)."""
    try:
        return short(setting)
    except MeasureError as error:
        if "too few" not in str(error):
            raise
    return long(setting)


def search_setting(short, long, target, count):
    """Coarse setting for the target and the frequencies measured on the way.

    Bisection over the count settings, whose frequency rises with the setting; the closer of
    the two settings around the target is kept.
    """
    import loop

    best, measured = loop.bisect_setting(lambda s: setting_frequency(short, long, s), target, count)
    order = sorted(measured)
    for first, second in zip(order, order[1:]):
        if not measured[second] > measured[first]:
            raise MeasureError(f"frequency does not rise from setting {first} to {second}")
    return best, measured


def measure_oscillator(c, folder):
    """Coarse setting for the target and the fitted tuning curve there, from the loop bench's decks.

    The search ranks settings with the loop bench's short runs and the tuning points
    take the full-length runs, since the period drifts by about 0.5% while the bias settles.
    """
    import loop

    folder = Path(folder)
    local = dict(c)
    local["ports"] = loop.block_ports(Path(c["netlist"]).read_text())
    count = 64 if "bank0" in local["ports"]["ring_vco"] else 8
    full = {}

    def long_run(setting, vctrl, name):
        if (setting, vctrl) not in full:
            full[setting, vctrl] = loop.oscillator_frequency(local, setting, vctrl, name, folder, loop.FIT_TIME,
                                                        loop.FIT_SKIP)
        return full[setting, vctrl]

    _, _, _, ftarget = loop.row_ratio()
    try:
        setting, _ = search_setting(
            lambda s: loop.oscillator_frequency(local, s, loop.BAND_VCTRL, f"setting{s}", folder,
                                           loop.SEARCH_TIME, loop.SEARCH_SKIP, loop.SEARCH_CYCLES),
            lambda s: long_run(s, loop.BAND_VCTRL, f"setting{s}_full"),
            ftarget, count)
        points = [long_run(setting, v, f"tuning{k}") for k, v in enumerate(loop.FIT_VCTRL)]
        fit = loop.fit_tuning(loop.FIT_VCTRL, points, ftarget)
    except (MeasureError, spice.SimulationError, KeyError) as error:
        raise FitError(f"oscillator: {error}") from error
    preset = fit["preset"]
    return {"f0": fit["f0"], "k1": fit["k1"], "k2": fit["k2"], "vfit": fit["vfit"], "preset": preset,
            "kvco": kvco_at(fit, preset), "setting": setting, "points": list(zip(loop.FIT_VCTRL, points))}


# dtc

def dtc_table(codes, delays):
    """Delay table against code, rising with the code, with its least-squares LSB."""
    codes = [int(code) for code in codes]
    delays = [float(delay) for delay in delays]
    if len(codes) != len(delays) or len(codes) < 2:
        raise FitError("dtc: need two or more codes with one delay each")
    order = np.argsort(codes)
    codes = list(np.asarray(codes)[order])
    delays = list(np.asarray(delays)[order])
    if len(set(codes)) != len(codes):
        raise FitError("dtc: a code appears twice")
    if not all(math.isfinite(d) for d in delays) or np.any(np.diff(delays) <= 0):
        raise FitError("dtc: delay does not rise with the code")
    lsb = float(np.polyfit(codes, delays, 1)[0])
    return {"codes": [int(k) for k in codes], "delays": delays, "lsb": lsb, "d0": delays[0]}


def measure_dtc(c, folder):
    """Delay table of the DTC at this corner from the DTC bench's sequence deck, bypass included.

    Seventeen codes, every 64th and full scale, follow the bow of the delay; the bench's
    own table of about seventy codes costs four times the CPU.
    """
    import dtc

    bypass = [0] * len(DTC_CODES) + [1] * BYPASS_EDGES
    try:
        measured, _ = dtc.run_sequence(c, folder, "table", DTC_CODES + [0] * BYPASS_EDGES, bypass)
    except (MeasureError, spice.SimulationError) as error:
        raise FitError(f"dtc: {error}") from error
    result = dtc_table(DTC_CODES, measured[:len(DTC_CODES)])
    result["bypass_delay"] = float(np.mean(measured[len(DTC_CODES):]))
    return result


# gain of PFD and pump in the loop's wiring

def window_levels(c, folder):
    """Thresholds of the window comparator at the corner: the edges of vctrl in run, where the
    trim tracking steps the ring's trim."""
    import vco

    try:
        win_lo, win_hi, *_ = vco.window_thresholds(c, Path(folder))
    except (MeasureError, spice.SimulationError, ValueError) as error:
        raise FitError(f"window: {error}") from error
    if not win_lo < win_hi:
        raise FitError(f"window: thresholds {win_lo:.4f} and {win_hi:.4f} V are out of order")
    return {"lo": win_lo, "hi": win_hi}


def kvco_at(oscillator, vctrl):
    """Slope of the fitted tuning curve at vctrl, in Hz/V."""
    kvco = oscillator["k1"] + 2 * oscillator["k2"] * (vctrl - oscillator["vfit"])
    if not kvco > 0:
        raise FitError(f"oscillator: gain {kvco:g} Hz/V at {vctrl:.4f} V is not positive")
    return float(kvco)


def measure_loop_gain(c, folder, code, levels, known=None):
    """Local gain of PFD and pump at the pump's lock point, with ref_buf, the DTC, PFD, pump and
    sampler wired as in the loop, at the code in use and at each level of vctrl (name: volts).

    The level named "preset" comes first, from probes either side of zero spacing, or from known
    (lock, gain and skew of a run of phase_frame.measure there); the other levels are aimed
    around the preset's lock point."""
    import phase_frame

    folder = Path(folder)
    try:
        if known is None:
            skew = phase_frame.run_plan(c, folder, "skew", [(phase_frame.TRIM_CENTRE, 0.0, 0.0)], 0.0, code,
                                        levels["preset"])[0]["spacing"]
            known = dict(phase_frame.measure_gain(c, folder / "preset", code, levels["preset"], skew), skew=skew)
        found = {"preset": {"lock": known["lock"], "gain": known["gain"]}}
        others = [name for name in levels if name != "preset"]
        with ThreadPoolExecutor(max_workers=max(1, len(others))) as pool:
            runs = list(pool.map(lambda name: phase_frame.measure_gain(c, folder / name, code, levels[name],
                                                                       known["skew"], known["lock"]), others))
    except (MeasureError, spice.SimulationError) as error:
        raise FitError(f"loop gain: {error}") from error
    for name, run in zip(others, runs):
        found[name] = {"lock": run["lock"], "gain": run["gain"]}
    return {"code": code, "levels": {name: dict(found[name], vctrl=levels[name]) for name in levels}}


# sampler

def measure_sampler(c, folder, pump, vctrl):
    """Decision points of the sampler and the pump's lock point, both at the PFD's pins with the
    phase path wired as in the loop, at the model's pump code and vctrl. The decision at code 16
    is placed on the model's pump curve, and the trim step comes from codes 0 and 31."""
    import phase_frame
    import pump as pump_bench

    try:
        frame = phase_frame.measure(c, Path(folder), pump["code"], vctrl)
        model_lock = pump_bench.zero_crossing(*zip(*pump["charge"]))
    except (MeasureError, spice.SimulationError) as error:
        raise FitError(f"sampler: {error}") from error
    points = frame["decision"]
    centre, low, high = points[phase_frame.TRIM_CENTRE], points[0], points[31]
    step = (low - high) / 31
    if not step > 0:
        raise FitError(f"sampler: the decision does not move earlier with the trim code ({step * 1e12:.3f} ps a code)")
    distance = centre - frame["lock"]
    return {"offset": phase_frame.placed_decision(frame, model_lock), "step": step, "distance": distance, "decisions": points,
            "lock": frame["lock"], "resolution": frame["resolution"],
            "reach_margin": min(low - frame["lock"], frame["lock"] - high),
            "gain": frame["gain"], "skew": frame["skew"]}


def measure_loop_blocks(c, folder, pump_curve=True):
    """Oscillator, pump code and filter at the corner of c, which set the loop's response, the
    window's thresholds and, with pump_curve, the pump bench's charge curve at that code."""
    folder = Path(folder)
    nint, frac, n = ratio()
    oscillator = measure_oscillator(c, folder / "oscillator")
    try:
        code = int(pump_module().pump_code(oscillator["kvco"], n))
    except ValueError as error:
        raise FitError(f"pump: {error}") from error
    pump_fit = measure_pump(c, folder / "pump", code, oscillator["preset"]) if pump_curve else {"code": code}
    try:
        lf = measure_filter(c, folder / "filter")
    except spice.SimulationError as error:
        raise FitError(f"filter: {error}") from error
    return {
        "ratio": n,
        "nint": nint,
        "frac": frac,
        "oscillator": dict(oscillator, cpin=0.0),
        "pump": pump_fit,
        "filter": {"r1": lf.r1, "c1": lf.c1, "c2": lf.c2, "r3": lf.r3, "c3": lf.c3},
        "window": window_levels(c, folder / "window"),
    }


def response_levels(blocks):
    """vctrl at the preset and at the window's two thresholds, where the loop's response is taken."""
    return {"preset": blocks["oscillator"]["preset"], **blocks["window"]}


def measure_blocks(c, folder):
    """Every block of the model measured at the corner of c, in folder."""
    folder = Path(folder)
    blocks = measure_loop_blocks(c, folder)
    blocks.update({
        "dtc": measure_dtc(c, folder / "dtc"),
        "sampler": measure_sampler(c, folder / "sampler", blocks["pump"], blocks["oscillator"]["preset"]),
        "force_levels": tuple(FORCE_LEVELS.values()),
    })
    blocks["loop_gain"] = measure_loop_gain(c, folder / "loop_gain", blocks["pump"]["code"], response_levels(blocks),
                                            known=blocks["sampler"])
    return blocks
