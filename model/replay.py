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
FINE_BITS = 5
COARSE_SETTINGS = CODES >> FINE_BITS

# dtc_cal, as its parameters stand in the logic; a change there must fail the trim's test
RATIO_FRACTION_BITS = 18
RATIO_LOWEST = 190 << RATIO_FRACTION_BITS
RATIO_HIGHEST = 520 << RATIO_FRACTION_BITS
RATIO_NEAR = 1 << RATIO_FRACTION_BITS
STEP_SHIFT = 5
MEAN_SHIFT = 8
TRIM_SETTLE = 512
TRIM_THRESHOLD = 32
LIMIT_UPDATES = 1024
SAMPLER_CODES = 32
SAMPLER_CENTRE = 16
GAIN_RESET = 8000 * GAIN_SCALE
FREQUENCY_RESET = 28 * M + M // 2 + 1
CODE_SEED = 0x1B3C5
CODE_MAX = mash.CODE_MAX
FOREGROUND_CYCLES = 6144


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
    # a wider code dither than the logic's: u takes this many fresh bits of the code LFSR each
    # launch and spans 2^code_dither_span steps (1 bit over 1 step is the logic's own)
    code_dither_bits: int = 1
    code_dither_span: int = 0
    trim: bool = True
    # sampler zero at trim code 16 against zero phase error, and its trim step
    sampler_offset: float = 0.0
    sampler_step: float = 1.5e-12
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

    @classmethod
    def from_bits(cls, coarse, fine, bypass=0.0):
        """Every code from the delay of each coarse setting (codes 0, 32, ..., 992) and the
        weight of each fine bit, c0 first; the fine array adds its charge to any coarse setting."""
        coarse = np.asarray(coarse, dtype=float)
        fine = np.asarray(fine, dtype=float)
        if coarse.shape != (COARSE_SETTINGS,) or fine.shape != (FINE_BITS,):
            raise ValueError(f"need {COARSE_SETTINGS} coarse delays and {FINE_BITS} fine weights")
        if not (np.all(np.isfinite(coarse)) and np.all(np.isfinite(fine))):
            raise ValueError("coarse delays and fine weights must be finite")
        if np.any(fine <= 0):
            raise ValueError("every fine bit must add delay")
        codes = np.arange(CODES)
        bits = (codes[:, None] >> np.arange(FINE_BITS)) & 1
        return cls(coarse[codes >> FINE_BITS] + bits @ fine, bypass)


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


def dither_layout(bits, span):
    """Width of u and its shift onto the 24 fraction bits of the code product."""
    if not 1 <= bits <= 16 or not 0 <= span <= 6:
        raise ValueError(f"code dither of {bits} bits over 2^{span} steps is outside 1 to 16 bits and 2^0 to 2^6")
    return bits, 24 + span - bits


def wrap(value, bits):
    """Two's complement value of the low bits of value."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def load_ratio(gain, divisor):
    """G/N in Q12.18 as the logic loads it from a gain in Q16.12, bounded to its range."""
    quotient = (gain << 26) // divisor
    return min(max(quotient, RATIO_LOWEST), RATIO_HIGHEST)


def rescale_ratio(ratio, old_divisor, new_divisor):
    """G/N carried to a new ratio: G = R N truncated to Q16.12, then divided by the new N."""
    gain = (ratio * old_divisor) >> 26
    return load_ratio(min(gain, 2**28 - 1), new_divisor)


class Calibration:
    """rtl/dtc_cal.sv on the falling edges of div_clk with the trim in background: the sign-LMS on
    G/N, the sampler's trim loop, the limit check, and the code path of rtl/dtc_code.sv.

    The engine is left out, since with no frequency request and no preset load it only reads
    the gain out and never writes G/N.
    """

    __slots__ = ("ratio", "residue_delayed", "step", "early_aligned", "mean", "settle_count", "balance",
                 "samp_trim", "limit_count", "failed", "code", "bypass", "lfsr", "enable_sync", "mode_sync",
                 "dither_sync", "dtc_enable", "trim", "code_dither", "dither_bits", "dither_shift")

    def __init__(self, ratio=None, trim=True, dtc_enable=True, code_dither=False, running=False,
                 dither_bits=1, dither_span=0):
        self.ratio = load_ratio(GAIN_RESET, FREQUENCY_RESET) if ratio is None else int(ratio)
        if not 0 <= self.ratio < 2**30:
            raise ValueError(f"G/N {self.ratio} does not fit its 30 bits")
        self.residue_delayed = [0, 0]
        self.step = 0
        self.early_aligned = 0
        self.mean = 0
        self.balance = 0
        self.samp_trim = SAMPLER_CENTRE
        self.limit_count = 0
        self.failed = False
        self.code = 0
        self.lfsr = CODE_SEED
        self.dtc_enable = dtc_enable
        self.trim = trim
        self.code_dither = code_dither
        self.dither_bits, self.dither_shift = dither_layout(dither_bits, dither_span)
        # from reset the synchronizers fill and the trim settles; running starts past both
        if running:
            self.settle_count = 0
            self.bypass = not dtc_enable
            self.enable_sync = [dtc_enable, dtc_enable]
            self.mode_sync = [trim, trim]
            self.dither_sync = [code_dither, code_dither]
        else:
            self.settle_count = 0
            self.bypass = True
            self.enable_sync = [False, False]
            self.mode_sync = [False, False]
            self.dither_sync = [False, False]

    def copy(self):
        other = Calibration.__new__(Calibration)
        for name in self.__slots__:
            value = getattr(self, name)
            setattr(other, name, list(value) if isinstance(value, list) else value)
        return other

    def clock(self, residue, complement, early):
        """One falling edge: residue and complement as mash11 holds them, early as the rising
        edge before took it. Leaves the code launched on this edge in code."""
        ratio = self.ratio
        trimming = self.mode_sync[1] and not self.bypass and not self.failed
        adapting = trimming and self.settle_count == 0
        regressor = self.residue_delayed[1] - self.mean
        updated = ratio + self.step if self.early_aligned else ratio - self.step

        # code path
        width = self.dither_bits
        u = self.lfsr >> (17 - width) if self.dither_sync[1] else 0
        code = ((ratio >> 8) * complement + (u << self.dither_shift)) >> 24
        self.code = CODE_MAX if code > CODE_MAX else code
        for _ in range(width):
            self.lfsr = (self.lfsr << 1 & 0x1FFFF) | ((self.lfsr >> 16 ^ self.lfsr >> 13) & 1)
        self.bypass = not self.enable_sync[1] or self.failed

        # trim
        if not trimming:
            self.balance = 0
            self.settle_count = TRIM_SETTLE
        else:
            if self.settle_count:
                self.settle_count -= 1
            if self.balance == TRIM_THRESHOLD - 1 and self.early_aligned:
                self.balance = 0
                if self.samp_trim:
                    self.samp_trim -= 1
            elif self.balance == 1 - TRIM_THRESHOLD and not self.early_aligned:
                self.balance = 0
                if self.samp_trim != SAMPLER_CODES - 1:
                    self.samp_trim += 1
            else:
                self.balance += 1 if self.early_aligned else -1
            if adapting:
                if updated <= RATIO_LOWEST:
                    self.ratio = RATIO_LOWEST
                elif updated >= RATIO_HIGHEST:
                    self.ratio = RATIO_HIGHEST
                else:
                    self.ratio = updated
                if self.limit_count == LIMIT_UPDATES - 1:
                    self.failed = True
                if updated <= RATIO_LOWEST + RATIO_NEAR or updated >= RATIO_HIGHEST - RATIO_NEAR:
                    self.limit_count += 1
                else:
                    self.limit_count = 0

        self.residue_delayed = [residue, self.residue_delayed[0]]
        self.step = regressor >> (2 + STEP_SHIFT)
        self.early_aligned = early
        self.mean = wrap(self.mean + wrap(regressor >> MEAN_SHIFT, 21), 21)
        self.enable_sync = [self.dtc_enable, self.enable_sync[0]]
        self.mode_sync = [self.trim, self.mode_sync[0]]
        self.dither_sync = [self.code_dither, self.dither_sync[0]]

    def gain(self, divisor):
        """G in steps per reference period as the logic reads it back, G/N times N truncated."""
        return ((self.ratio * divisor) >> 26) / GAIN_SCALE


@dataclass
class Run:
    phase: np.ndarray
    error: np.ndarray
    code: np.ndarray
    gain: np.ndarray
    state: dict = field(default_factory=dict)
    ratio: np.ndarray = None
    samp_trim: np.ndarray = None


def given(values, cycles, name, low, high):
    values = np.asarray(values)
    if values.shape != (cycles,) or not np.issubdtype(values.dtype, np.integer):
        raise ValueError(f"{name} must hold one whole number a cycle ({cycles})")
    if values.min() < low or values.max() > high:
        raise ValueError(f"{name} outside {low} to {high}")
    return values.tolist()


def run(loop, dtc, cycles, gain=None, start=None, record_from=0, residue=None, codes=None, early=None):
    """Replay cycles reference cycles; gain in steps per reference period (default the DTC's own),
    loaded as the logic loads a preset.

    residue (units of 1/M) and codes, one a cycle, replace the modulator's and the code path's
    own, so that a run can follow the record of another model; early, one a cycle, replaces the
    sampler's decision on each edge.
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
    decided = None if early is None else given(early, cycles, "early", 0, 1)
    delay = dtc.delay.tolist()
    divisor = loop.nint * M + loop.x
    tvco = loop.tvco
    c2 = loop.lf.c2
    charge_of, _ = charge_function(loop)
    thresholds = [loop.sampler_offset - (code - SAMPLER_CENTRE) * loop.sampler_step for code in range(SAMPLER_CODES)]

    # the DTC's nominal delay at r = 0 is the zero of the phase error
    reference = dtc.delay[0] + tvco if loop.dtc_enable else dtc.bypass
    state = dict(start or {})
    v0 = state.get("v0", 0.0)
    v1 = state.get("v1", 0.0)
    v2 = state.get("v2", 0.0)
    phi = state.get("phi", 0.0)
    if "calibration" in state and gain is None:
        calibration = state["calibration"].copy()
        calibration.trim = loop.trim
        calibration.code_dither = loop.code_dither
        calibration.dither_bits, calibration.dither_shift = dither_layout(loop.code_dither_bits,
                                                                           loop.code_dither_span)
    else:
        g = float(gain if gain is not None else state.get("g", dtc.gain))
        calibration = Calibration(load_ratio(int(g * GAIN_SCALE), divisor), trim=loop.trim,
                                  code_dither=loop.code_dither, running=True,
                                  dither_bits=loop.code_dither_bits, dither_span=loop.code_dither_span)
    # decisions of the last two edges, which the trim takes two falling edges later
    pending = list(state.get("pending", (0, 0)))

    kept = cycles - record_from
    phase = np.empty(kept)
    error = np.empty(kept)
    launched = np.empty(kept, dtype=np.int64)
    ratios = np.empty(kept, dtype=np.int64)
    trims = np.empty(kept, dtype=np.int64)

    for k in range(cycles):
        residue = r_edge[k]
        r = residue / M

        # code path and trim on the falling edge that launches this edge's code
        if loop.dtc_enable:
            calibration.clock(residue, (M - residue) >> (20 - mash.COMPLEMENT_FRACTION_BITS), pending[0])
            code = calibration.code if fixed is None else fixed[k]
            late = (r - phi) * tvco + delay[code] - reference
        else:
            code = 0
            late = (r - phi) * tvco + dtc.bypass - reference

        charge = charge_of(late)
        decision = (1 if late > thresholds[calibration.samp_trim] else 0) if decided is None else decided[k]
        pending = [pending[1], decision]

        if k >= record_from:
            i = k - record_from
            phase[i] = 2 * math.pi * phi
            error[i] = late
            launched[i] = code
            ratios[i] = calibration.ratio
            trims[i] = calibration.samp_trim

        # filter and oscillator to the next edge
        v1 += charge / c2
        v0, v1, v2, phi = (p00 * v0 + p01 * v1 + p02 * v2,
                           p10 * v0 + p11 * v1 + p12 * v2,
                           p20 * v0 + p21 * v1 + p22 * v2,
                           p30 * v0 + p31 * v1 + p32 * v2 + p33 * phi)

    final = {"v0": v0, "v1": v1, "v2": v2, "phi": phi, "g": calibration.gain(divisor),
             "calibration": calibration, "pending": tuple(pending)}
    gains = ratios * (divisor / 2.0**26 / GAIN_SCALE)
    return Run(phase, error, launched, gains, final, ratios, trims)


def spur_run(loop, dtc, cycles, trim_cycles=FOREGROUND_CYCLES, settle_cycles=2**13, preset=None):
    """Foreground trim at x = M/2+1 from the preset (the DTC's own gain unless given), which the
    logic raises by 3/32 as it loads it, then the programmed x with the trim in background."""
    calibration_loop = replace(loop, x=M // 2 + 1)
    old_divisor = loop.nint * M + calibration_loop.x
    new_divisor = loop.nint * M + loop.x
    preset = int((dtc.gain if preset is None else preset) * GAIN_SCALE)
    raised = preset + (preset >> 4) + (preset >> 5)
    first = Calibration(load_ratio(raised, old_divisor), running=True)
    first.settle_count = TRIM_SETTLE if loop.trim else 0
    trimmed = run(calibration_loop, dtc, trim_cycles, start={"calibration": first})
    carried = trimmed.state["calibration"].copy()
    carried.ratio = rescale_ratio(carried.ratio, old_divisor, new_divisor)
    # the filter and phase states are deviations from the lock point of each x, so only the
    # trim's own state carries over; the settling cycles absorb the step to the new lock point
    start = {"calibration": carried, "pending": trimmed.state["pending"]}
    result = run(loop, dtc, settle_cycles + cycles, start=start, record_from=settle_cycles)
    result.state["trim_gain"] = trimmed.state["g"]
    return result
