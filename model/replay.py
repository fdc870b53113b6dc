"""Reference-rate replay of the loop for long spur runs, one step a reference cycle.

The filter and oscillator advance between reference edges by the exact transition matrix of
their linear state model, so the only approximation is the pump charge arriving as one packet.
"""

import bisect
import math
from dataclasses import dataclass, field, replace

import numpy as np

from model import mash
from model.loopgain import ADOPTED, TREF
from model.pump_code import DESIGN_GAIN

M = mash.M
CODES = mash.CODE_MAX + 1
GAIN_SCALE = 2**mash.GAIN_FRACTION_BITS


@dataclass(frozen=True)
class Loop:
    nint: int = 23
    x: int = M // 2 + 1
    lf: tuple = ADOPTED
    # Icp_eff Kvco / N in A Hz/V, with Icp_eff the charge per second of phase error
    loop_gain: float = DESIGN_GAIN
    kvco: float = 1e9
    # up current above down, as a fraction of icp, and the PFD's reset pulse
    mismatch: float = 0.0
    reset: float = 200e-12
    dtc_enable: bool = True
    dither: bool = False
    code_dither: bool = False
    # sign-LMS step in steps per reference period, and the running mean of r
    mu: float = 0.25
    mean_shift: int = 6
    trim: bool = True
    # sampler zero against the lock point, after its trim
    sampler_offset: float = 0.0
    # measured charge per cycle against phase error, (errors, charges), in place of the
    # parametric pump above when given
    charge_curve: tuple = None

    @property
    def ratio(self):
        return self.nint + self.x / M

    @property
    def icp(self):
        return self.loop_gain * self.ratio / self.kvco

    @property
    def tvco(self):
        return TREF / self.ratio


@dataclass
class Dtc:
    """Delay in seconds of every code from 0 to 1023, and of the bypass path."""

    delay: np.ndarray
    bypass: float = 0.0

    def __post_init__(self):
        self.delay = np.asarray(self.delay, dtype=float)
        if self.delay.shape != (CODES,) or not np.all(np.isfinite(self.delay)):
            raise ValueError(f"DTC table must hold {CODES} finite delays")
        if not self.delay[-1] > self.delay[0]:
            raise ValueError("DTC delay must grow from code 0 to full scale")

    @property
    def lsb(self):
        return (self.delay[-1] - self.delay[0]) / mash.CODE_MAX

    @property
    def gain(self):
        return TREF / self.lsb

    @classmethod
    def linear(cls, lsb, d0=0.0):
        return cls(d0 + lsb * np.arange(CODES))

    @classmethod
    def from_table(cls, table, bypass=0.0):
        """Every code from measured (code, delay) pairs, linear between them."""
        codes = np.array(sorted(table), dtype=float)
        if len(codes) < 2 or codes[0] != 0 or codes[-1] != mash.CODE_MAX:
            raise ValueError("the measured table needs codes 0 and full scale")
        delays = np.array([table[int(code)] for code in codes])
        return cls(np.interp(np.arange(CODES), codes, delays), bypass)


def matrix_exponential(a):
    norm = np.abs(a).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = a / 2**squarings
    result = np.eye(len(a))
    term = np.eye(len(a))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def transition(loop):
    """State [v(zero), v(vcp), v(vctrl), excess phase in cycles] from one reference edge to the next."""
    lf = loop.lf
    a = np.array([
        [-1 / (lf.r1 * lf.c1), 1 / (lf.r1 * lf.c1), 0, 0],
        [1 / (lf.r1 * lf.c2), -(1 / lf.r1 + 1 / lf.r3) / lf.c2, 1 / (lf.r3 * lf.c2), 0],
        [0, 1 / (lf.r3 * lf.c3), -1 / (lf.r3 * lf.c3), 0],
        [0, 0, loop.kvco, 0],
    ])
    return matrix_exponential(a * TREF)


def charge_function(loop):
    """Charge per cycle against phase error, linear between measured points and beyond the ends."""
    if loop.charge_curve is None:
        up = loop.icp * (1 + loop.mismatch / 2)
        down = loop.icp * (1 - loop.mismatch / 2)
        reset = loop.reset

        def parametric(late):
            if late >= 0:
                return up * (reset + late) - down * reset
            return up * reset - down * (reset - late)
        return parametric, -loop.mismatch * reset

    errors, charges = (np.asarray(values, dtype=float) for values in loop.charge_curve)
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if errors.size < 2 or np.any(np.diff(errors) <= 0) or not np.all(np.isfinite(charges)):
        raise ValueError("charge curve needs two or more distinct phase errors with finite charges")
    if np.any(np.diff(charges) <= 0):
        raise ValueError("charge must rise with the phase error")
    low_slope = (charges[1] - charges[0]) / (errors[1] - errors[0])
    high_slope = (charges[-1] - charges[-2]) / (errors[-1] - errors[-2])
    error_list, charge_list = errors.tolist(), charges.tolist()
    lock_point = float(np.interp(0.0, charges, errors)) if charges[0] < 0 < charges[-1] else None
    if lock_point is None:
        raise ValueError("the charge curve does not cross zero inside its points")

    def measured(late):
        if late <= error_list[0]:
            return charge_list[0] + low_slope * (late - error_list[0])
        if late >= error_list[-1]:
            return charge_list[-1] + high_slope * (late - error_list[-1])
        k = bisect.bisect_right(error_list, late)
        share = (late - error_list[k - 1]) / (error_list[k] - error_list[k - 1])
        return charge_list[k - 1] + share * (charge_list[k] - charge_list[k - 1])
    return measured, lock_point


def dither_bits(lfsr, count, enable):
    if not enable:
        return np.zeros(count, dtype=np.int64)
    return np.fromiter((lfsr.bit() for _ in range(count)), dtype=np.int64, count=count)


def residues(nint, x, steps, dither=False):
    """Residue of every modulator step in units of 1/M, vectorised from mash.modulator."""
    if not 0 <= x < M:
        raise ValueError(f"x = {x} outside 0 to M - 1")
    inputs = x + dither_bits(mash.modulator_lfsr(), steps, dither)
    first = np.cumsum(inputs) % M
    second = np.cumsum(first)
    s2_next = second % M
    s2 = np.concatenate(([0], s2_next[:-1]))
    return s2 - s2_next


def edge_residues(nint, x, edges, dither=False):
    """Residue that each divider edge carries: edge k closes the cycle of step k - 2, since
    p passes the launch flip-flops beside the divider."""
    steps = residues(nint, x, edges, dither)
    return np.concatenate(([0, 0], steps[:-2]))


@dataclass
class Run:
    phase: np.ndarray
    error: np.ndarray
    code: np.ndarray
    gain: np.ndarray
    state: dict = field(default_factory=dict)


def given(values, cycles, name, low, high):
    values = np.asarray(values)
    if values.shape != (cycles,) or not np.issubdtype(values.dtype, np.integer):
        raise ValueError(f"{name} must hold one whole number a cycle ({cycles})")
    if values.min() < low or values.max() > high:
        raise ValueError(f"{name} outside {low} to {high}")
    return values.tolist()


def run(loop, dtc, cycles, gain=None, start=None, record_from=0, residue=None, codes=None):
    """Replay cycles reference cycles; gain in steps per reference period (default the DTC's own).

    residue (units of 1/M) and codes, one a cycle, replace the modulator's and the code path's
    own, so that a run can follow the record of another model.
    """
    if cycles <= 0:
        raise ValueError("cycles must be positive")
    step = transition(loop)
    (p00, p01, p02, _), (p10, p11, p12, _), (p20, p21, p22, _), (p30, p31, p32, p33) = step.tolist()

    if residue is None:
        r_edge = edge_residues(loop.nint, loop.x, cycles, loop.dither).tolist()
    else:
        r_edge = given(residue, cycles, "residue", -2 * M, 2 * M)
    fixed = None if codes is None else given(codes, cycles, "codes", 0, mash.CODE_MAX)
    u_bits = dither_bits(mash.code_lfsr(), cycles, loop.code_dither).tolist()
    delay = dtc.delay.tolist()
    divisor = loop.nint * M + loop.x
    shift = mash.RATIO_FRACTION_BITS + 20 - mash.GAIN_FRACTION_BITS
    scale = mash.RATIO_FRACTION_BITS + mash.COMPLEMENT_FRACTION_BITS
    half = 2 ** (scale - 1)
    tvco = loop.tvco
    c2 = loop.lf.c2
    charge_of, lock_point = charge_function(loop)
    mu = loop.mu
    mean_weight = 2.0 ** -loop.mean_shift

    # the DTC's nominal delay at r = 0 is the zero of the phase error
    reference = dtc.delay[0] + tvco if loop.dtc_enable else dtc.bypass
    state = dict(start or {})
    v0 = state.get("v0", 0.0)
    v1 = state.get("v1", 0.0)
    v2 = state.get("v2", 0.0)
    phi = state.get("phi", 0.0)
    g = float(gain if gain is not None else state.get("g", dtc.gain))
    r_mean = state.get("r_mean", 0.0)

    kept = cycles - record_from
    phase = np.empty(kept)
    error = np.empty(kept)
    codes = np.empty(kept, dtype=np.int64)
    gains = np.empty(kept)

    for k in range(cycles):
        residue = r_edge[k]
        r = residue / M

        # code path
        if loop.dtc_enable:
            ratio = min(int(g * GAIN_SCALE) * 2**shift // divisor, mash.RATIO_MAX)
            complement = (M - residue) >> (20 - mash.COMPLEMENT_FRACTION_BITS)
            code = (ratio * complement + u_bits[k] * half) >> scale
            code = 0 if code < 0 else mash.CODE_MAX if code > mash.CODE_MAX else code
            if fixed is not None:
                code = fixed[k]
            late = (r - phi) * tvco + delay[code] - reference
        else:
            code = 0
            late = (r - phi) * tvco + dtc.bypass - reference

        charge = charge_of(late)

        # sign-LMS on r - rbar, late positive
        if loop.trim and loop.dtc_enable:
            sign = 1.0 if late - lock_point > loop.sampler_offset else -1.0
            g += mu * sign * (r - r_mean)
            r_mean += (r - r_mean) * mean_weight

        if k >= record_from:
            i = k - record_from
            phase[i] = 2 * math.pi * phi
            error[i] = late
            codes[i] = code
            gains[i] = g

        # filter and oscillator to the next edge
        v1 += charge / c2
        v0, v1, v2, phi = (p00 * v0 + p01 * v1 + p02 * v2,
                           p10 * v0 + p11 * v1 + p12 * v2,
                           p20 * v0 + p21 * v1 + p22 * v2,
                           p30 * v0 + p31 * v1 + p32 * v2 + p33 * phi)

    final = {"v0": v0, "v1": v1, "v2": v2, "phi": phi, "g": g, "r_mean": r_mean}
    return Run(phase, error, codes, gains, final)


def spur_run(loop, dtc, cycles, trim_cycles=2**14, settle_cycles=2**13, gain_offset=0.1):
    """Foreground trim at x = M/2+1 from an offset gain, then the programmed x in background."""
    calibration = replace(loop, x=M // 2 + 1)
    trimmed = run(calibration, dtc, trim_cycles, gain=dtc.gain * (1 + gain_offset))
    # the filter and phase states are deviations from the lock point of each x, so only the
    # trim's own state carries over; the settling cycles absorb the step to the new lock point
    start = {"g": trimmed.state["g"], "r_mean": trimmed.state["r_mean"]}
    result = run(loop, dtc, settle_cycles + cycles, start=start, record_from=settle_cycles)
    result.state["trim_gain"] = trimmed.state["g"]
    return result
