"""Reference model of the MASH 1-1 modulator and the DTC code path in rtl/."""

from dataclasses import dataclass
from fractions import Fraction

M = 2**20
GAIN_FRACTION_BITS = 12
RATIO_FRACTION_BITS = 10
COMPLEMENT_FRACTION_BITS = 14
RATIO_MAX = 2**22 - 1
CODE_MAX = 1023


class Lfsr:
    """Fibonacci LFSR that hands out its top bit, then shifts."""

    def __init__(self, width, tap, seed):
        self.width = width
        self.tap = tap
        self.state = seed

    def bit(self):
        top = self.state >> (self.width - 1) & 1
        feedback = top ^ (self.state >> self.tap & 1)
        self.state = (self.state << 1 | feedback) & (2**self.width - 1)
        return top


def modulator_lfsr():
    return Lfsr(23, 17, 0x2A5F31)


def code_lfsr():
    return Lfsr(17, 13, 0x1B3C5)


@dataclass(frozen=True)
class Step:
    x: int
    c1: int
    c2: int
    y: int
    p: int
    residue: int

    @property
    def r(self):
        return Fraction(self.residue, M)


def modulator(nint, x, steps, dither=False):
    """MASH 1-1 steps from reset, residue r in units of 1/M."""
    lfsr = modulator_lfsr()
    s1 = s2 = c2_prev = 0
    result = []
    for _ in range(steps):
        x_dithered = x + (lfsr.bit() & dither)

        c1, s1_next = divmod(s1 + x_dithered, M)
        c2, s2_next = divmod(s2 + s1_next, M)
        y = c1 + c2 - c2_prev

        # r[n] = r[n-1] + y - x/M = -(s2[n] - s2[n-1]) / M
        residue = s2 - s2_next

        result.append(Step(x_dithered, c1, c2, y, nint + y - 16, residue))
        s1, s2, c2_prev = s1_next, s2_next, c2
    return result


def ratio(gain, nint, x):
    """G/N in units of 2^-10, gain in units of 2^-12 steps per reference period."""
    divisor = nint * M + x
    if divisor == 0:
        return RATIO_MAX
    shift = RATIO_FRACTION_BITS + 20 - GAIN_FRACTION_BITS
    return min(gain * 2**shift // divisor, RATIO_MAX)


def clamp(code):
    return max(0, min(code, CODE_MAX))


def code(ratio_value, residue, u):
    """code = floor(G (1 - r) / N + u), 1 - r truncated to 2^-14, u in {0, 1/2}."""
    complement = (M - residue) >> (20 - COMPLEMENT_FRACTION_BITS)
    scale = RATIO_FRACTION_BITS + COMPLEMENT_FRACTION_BITS
    return clamp((ratio_value * complement + u * 2 ** (scale - 1)) >> scale)


@dataclass(frozen=True)
class Launch:
    p: int
    code: int
    bypass: int
    residue: int


def launches(nint, x, gain, edges, dither=False, code_dither=False, dtc_enable=True):
    """Outputs after each falling edge of div_clk, counted from reset release.

    Edge k launches step k of the modulator. The launch flip-flops beside the
    divider take p on edge k + 1 and the divider counts it from the rising edge
    after that, so the code of edge k uses the residue of step k - 2 (zero at
    edges 0 and 1), and the residue output for the behavioural divider trails
    by the same two cycles.
    """
    steps = modulator(nint, x, edges, dither)
    lfsr = code_lfsr()
    ratio_value = ratio(gain, nint, x)

    result = []
    earlier = [0, 0]
    for edge in range(edges):
        u = lfsr.bit() & code_dither
        code_value = code(ratio_value, earlier[0], u)
        result.append(Launch(steps[edge].p, code_value, int(not dtc_enable), earlier[0]))
        earlier = [earlier[1], steps[edge].residue]
    return result
