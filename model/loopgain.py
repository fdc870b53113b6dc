"""Open-loop gain of the charge-pump loop with the whole filter ladder.

L(s) = Icp Kvco / N * Z(s) * H3(s) / s * exp(-s Tref / 2)

Z is the impedance seen by the pump at vcp: (R1 + 1/sC1) || 1/sC2 || (R3 + 1/sC3),
so C3 loads C2. H3 = vctrl / vcp = 1 / (1 + s R3 C3). Kvco is in Hz/V, so the
2 pi of the phase detector and of the oscillator cancel. The exponential is the
half-period delay of a sampled phase detector.
"""

import cmath
import math
from dataclasses import dataclass

TREF = 8e-9


@dataclass(frozen=True)
class Filter:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def __post_init__(self):
        for name in ("r1", "c1", "c2", "r3", "c3"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"filter {name} must be a positive number, got {value!r}")


FIRST_CUT = Filter(r1=11e3, c1=40e-12, c2=1.3e-12, r3=10e3, c3=0.4e-12)


def impedance(f, lf):
    s = 2j * math.pi * f
    z_zero = lf.r1 + 1 / (s * lf.c1)
    z_pole = lf.r3 + 1 / (s * lf.c3)
    z = 1 / (1 / z_zero + s * lf.c2 + 1 / z_pole)
    h3 = (1 / (s * lf.c3)) / z_pole
    return z * h3


def open_loop(f, icp, kvco_per_n, lf, tref=TREF, delay=True):
    if f <= 0:
        raise ValueError("frequency must be positive")
    s = 2j * math.pi * f
    gain = icp * kvco_per_n * impedance(f, lf) / s
    if delay:
        gain *= cmath.exp(-s * tref / 2)
    return gain


def crossover(icp, kvco_per_n, lf, tref=TREF, delay=True, low=1e4, high=1e9):
    """Frequency where |L| = 1, by bisection on a log scale."""
    def excess(f):
        return abs(open_loop(f, icp, kvco_per_n, lf, tref, delay)) - 1
    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError("no unity-gain crossing between the search limits")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(f, icp, kvco_per_n, lf, tref=TREF, delay=True):
    angle = math.degrees(cmath.phase(open_loop(f, icp, kvco_per_n, lf, tref, delay)))
    return 180 + angle


def response(icp, kvco_per_n, lf, tref=TREF, delay=True):
    fc = crossover(icp, kvco_per_n, lf, tref, delay)
    return fc, phase_margin(fc, icp, kvco_per_n, lf, tref, delay)


def main():
    icp, kvco_per_n = 50e-6, 24e6
    for scale in (0.7, 1.0, 1.3):
        fc, pm = response(icp * scale, kvco_per_n, FIRST_CUT)
        print(f"gain x{scale:.1f}: crossover {fc / 1e6:.2f} MHz, margin {pm:.1f} deg")


if __name__ == "__main__":
    main()
