"""Phase noise budget of the loop from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate: the ring's impulse sensitivity comes from small charge kicks in one
transient, its device noise from .noise at bias points frozen along the cycle, and the other
sources from .noise at their operating points, each shaped by the loop's transfer.
Phase spectra are one-sided, in rad^2/Hz of the output phase.
"""

import math

import numpy as np

from model import loopgain

BOLTZMANN = 1.380649e-23
BAND = (10e3, 62.5e6)


class NoiseError(ValueError):
    pass


# impulse sensitivity

def kick_shifts(crossings, kicks, before=4, skip=3, after=4, guard=0.0):
    """Phase of each kick in the cycle (0 to 1) and the delay it leaves on later crossings (s).

    The period and phase are fitted to the crossings before a kick; the shift is the mean
    difference of later crossings from that line, skipping those inside the amplitude's recovery.
    A crossing less than guard before the kick's centre is counted as after it, because the
    kick's own pulse has already moved it.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < before + skip + after or not np.all(np.isfinite(crossings)):
        raise NoiseError("too few or garbled crossings")
    if np.any(np.diff(crossings) <= 0):
        raise NoiseError("crossings must rise")
    phases, shifts = [], []
    for kick in kicks:
        first_after = int(np.searchsorted(crossings, kick - guard))
        if first_after < before or first_after + skip + after > crossings.size:
            raise NoiseError(f"kick at {kick:g} s lacks crossings on one side")
        pre = crossings[first_after - before:first_after]
        index = np.arange(-before, 0)
        period, intercept = np.polyfit(index, pre, 1)
        post_index = np.arange(skip, skip + after)
        post = crossings[first_after + skip:first_after + skip + after]
        shifts.append(float(np.mean(post - (intercept + period * post_index))))
        phases.append(((kick - pre[-1]) / period) % 1.0)
    return np.array(phases), np.array(shifts)


def phase_gap(phases):
    """Largest gap between phases of the cycle (0 to 1), across the wrap too."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)):
        raise NoiseError("too few or garbled phases")
    ordered = np.sort(phases % 1.0)
    return float(np.diff(np.concatenate((ordered, ordered[:1] + 1))).max())


def periodic(phases, values, at):
    """Linear interpolation of a function of the cycle's phase (0 to 1), wrapping at the ends."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    wrapped_phases = np.concatenate((phases[-1:] - 1, phases, phases[:1] + 1))
    wrapped_values = np.concatenate((values[-1:], values, values[:1]))
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped_phases, wrapped_values)


def ring_phase_psd(f, f0, isf_phase, isf_delay, bias_phase, current_psd, white_psd, nodes):
    """Free-running phase noise of the ring.

    isf_delay: delay per charge (s/C) against the kick's phase; current_psd[k, j]: noise current
    (A^2/Hz) into the kicked node at frequency f[k] and bias point j; white_psd[j]: its white
    level. Noise near the carrier's harmonics folds through the whole sensitivity, noise near
    zero frequency through its mean alone.
    """
    f = np.asarray(f, dtype=float)
    current_psd = np.asarray(current_psd, dtype=float)
    white_psd = np.asarray(white_psd, dtype=float)
    if current_psd.shape != (f.size, len(bias_phase)) or white_psd.shape != (len(bias_phase),):
        raise NoiseError("noise table does not match the frequencies and bias points")
    if np.any(current_psd < 0) or np.any(white_psd < 0) or not np.all(np.isfinite(current_psd)):
        raise NoiseError("negative or garbled noise densities")
    h = periodic(isf_phase, isf_delay, bias_phase)
    coherent = (np.sqrt(current_psd) * h).mean(axis=1) ** 2
    white_sigma = np.sqrt(white_psd) * h
    folded = max(float((white_sigma**2).mean() - white_sigma.mean() ** 2), 0.0)
    omega = 2 * math.pi * f0
    return nodes * omega**2 * (coherent + folded) / (2 * math.pi * f) ** 2


# loop shaping

def open_loop(f, loop_gain, lf):
    return np.array([loopgain.open_loop(float(x), 1.0, loop_gain, 1.0, *lf) for x in np.atleast_1d(f)])


def highpass(f, loop_gain, lf):
    """|1/(1+L)|^2, the share of the oscillator's own phase noise that the loop leaves."""
    return np.abs(1 / (1 + open_loop(f, loop_gain, lf))) ** 2


def lowpass(f, loop_gain, lf):
    """|L/(1+L)|^2, from a timing error at the phase detector to the output."""
    loop = open_loop(f, loop_gain, lf)
    return np.abs(loop / (1 + loop)) ** 2


def timing_to_phase(f, timing_psd, fvco, loop_gain, lf):
    """Output phase (rad^2/Hz) of a timing error at the phase detector (s^2/Hz)."""
    return (2 * math.pi * fvco) ** 2 * np.asarray(timing_psd) * lowpass(f, loop_gain, lf)


def pump_timing_psd(current_psd, duty, icp_eff, tref=loopgain.TREF):
    """Timing error at the detector (s^2/Hz) of pump noise that flows for a share duty of the cycle."""
    if not 0 < duty <= 1 or not icp_eff > 0:
        raise NoiseError("pump duty must be in (0, 1] and its gain positive")
    return duty * np.asarray(current_psd) * (tref / icp_eff) ** 2


def edge_timing_psd(sigma, tref=loopgain.TREF):
    """White timing PSD (s^2/Hz) of an edge with rms jitter sigma (s), sampled once a reference cycle."""
    return 2 * sigma**2 * tref


def settled_window(window, rate):
    """Time over which noise gathers on a node that discharges at rate (1/s) during a window (s)."""
    if abs(rate * window) < 1e-9:
        return window
    return -math.expm1(-rate * window) / rate


def edge_jitter(white_psd, drive, swing, slope, conductance=0.0):
    """Rms timing error (s) of one stage's crossing from the white noise current (A^2/Hz) into its output.

    The noise gathers on the output's capacitance, drive / slope, over the time that the edge takes
    to swing from rest to the crossing, swing / slope, or over the stage's own band where its
    output conductance (S) settles the node sooner. The noise voltage left on the node is divided
    by the slope.
    """
    values = np.array([white_psd, drive, swing, slope, conductance], dtype=float)
    if not np.all(np.isfinite(values)) or white_psd < 0 or slope == 0:
        raise NoiseError("garbled edge: noise, drive, swing, slope and conductance must be finite")
    if drive * slope <= 0:
        raise NoiseError("the drive current does not push the output the way its edge moves")
    if swing * slope <= 0:
        raise NoiseError("the edge swings against its own slope")
    capacitance = drive / slope
    window = settled_window(swing / slope, 2 * conductance / capacitance)
    voltage = math.sqrt(white_psd * window / 2) / capacitance
    return voltage / abs(slope)


def stage_timing_psd(current_psd, white_psd, drive, swing, slope, conductance=0.0, tref=loopgain.TREF):
    """Timing error at the reference rate (s^2/Hz) of one stage: its white part sampled once a
    cycle, and the slow part of its noise current, which moves the charge of the whole window."""
    sigma = edge_jitter(white_psd, drive, swing, slope, conductance)
    current_psd = np.asarray(current_psd, dtype=float)
    if np.any(current_psd < 0) or not np.all(np.isfinite(current_psd)):
        raise NoiseError("negative or garbled noise densities")
    excess = np.maximum(current_psd - white_psd, 0.0)
    window = settled_window(swing / slope, conductance * slope / drive)
    return edge_timing_psd(sigma, tref) + (window / drive) ** 2 * excess


def resistor_vctrl(f, lf):
    """Transfer from the series noise voltage of R1 and of R3 to vctrl, with the pump open."""
    s = 2j * math.pi * np.atleast_1d(np.asarray(f, dtype=float))
    y1 = 1 / (lf.r1 + 1 / (s * lf.c1))
    y3 = 1 / (lf.r3 + 1 / (s * lf.c3))
    y2 = s * lf.c2
    divider3 = (1 / (s * lf.c3)) * y3
    # R1: a source in series with the C1 branch pushes y1 e into vcp
    vcp = y1 / (y1 + y2 + y3)
    r1 = vcp * divider3
    # R3: a source in series with R3, from vcp towards vctrl
    vcp3 = -y3 / (y1 + y2 + y3)
    r3 = vcp3 * divider3 + divider3
    return {"r1": r1, "r3": r3}


def resistor_phase_psd(f, lf, kvco, loop_gain, temp_c):
    """Output phase (rad^2/Hz) of the filter resistors' thermal noise."""
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    transfer = resistor_vctrl(f, lf)
    leave = highpass(f, loop_gain, lf)
    result = {}
    for name, gain in transfer.items():
        vctrl_psd = four_kt * getattr(lf, name) * np.abs(gain) ** 2
        result[name] = vctrl_psd * (kvco / np.asarray(f)) ** 2 * leave
    return result


def vctrl_phase_psd(f, vctrl_psd, kvco, loop_gain, lf):
    """Output phase (rad^2/Hz) of a noise at a tuning input of the oscillator, such as vctrl (V^2/Hz
    through Kvco in Hz/V) or its reference current (A^2/Hz through Hz/A)."""
    return np.asarray(vctrl_psd) * (kvco / np.asarray(f)) ** 2 * highpass(f, loop_gain, lf)


# integration

def worst(values):
    """Key and value of the largest entry of a mapping of variances."""
    if not values:
        raise NoiseError("no cases to pick the worst from")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise NoiseError(f"case {key!r} holds {value!r}, not a variance")
    key = max(values, key=values.get)
    return key, values[key]


def integrate(f, psd, band=BAND):
    """Integral of a spectrum over the band, linear between points on log-log axes."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.shape != psd.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies must rise and match the spectrum")
    if f[0] > band[0] * 1.0001 or f[-1] < band[1] * 0.9999:
        raise NoiseError("the spectrum does not cover the band")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise NoiseError("negative or garbled spectrum")
    grid = np.geomspace(band[0], band[1], 4000)
    floor = np.maximum(psd, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(floor)))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def jitter_s(phase_variance, fvco):
    return math.sqrt(phase_variance) / (2 * math.pi * fvco)


def record_variance(phase, fref=1 / loopgain.TREF, band=BAND):
    """Variance (rad^2) of a phase record, one sample a reference cycle, inside the band."""
    record = np.asarray(phase, dtype=float)
    if record.ndim != 1 or record.size < 16 or not np.all(np.isfinite(record)):
        raise NoiseError("phase record is too short or garbled")
    if record.size / fref < 2 / band[0]:
        raise NoiseError(f"a record of {record.size} samples cannot resolve {band[0]:g} Hz")
    spectrum = np.fft.rfft((record - record.mean()) * np.hanning(record.size))
    hz = np.fft.rfftfreq(record.size, 1 / fref)
    power = np.abs(spectrum) ** 2 / np.sum(np.hanning(record.size) ** 2)
    # one-sided: every bin but zero and Nyquist counts twice
    power[1:] *= 2
    if record.size % 2 == 0:
        power[-1] /= 2
    inside = (hz >= band[0]) & (hz <= band[1])
    return float(power[inside].sum() / record.size)
