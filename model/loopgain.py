"""Open-loop gain of the charge-pump loop with the whole filter ladder.

L(s) = Icp_eff Kvco / N * Z(s) * H3(s) / s * exp(-s Tref / 2)

Z is the impedance seen by the pump at vcp: (R1 + 1/sC1) || 1/sC2 || (R3 + 1/sC3),
so C3 loads C2. H3 = vctrl / vcp = 1 / (1 + s R3 C3). Icp_eff is the small-signal gain of
the PFD and pump near lock in amperes (charge per cycle against phase error, times Tref), and
Kvco is in Hz/V, so the 2 pi of the phase detector and of the oscillator cancel. The
exponential is the half-period delay of a sampled phase detector.
"""

import cmath
import math
from typing import NamedTuple

TREF = 8e-9
CROSSOVER_HZ = 2.0e6
CROSSOVER_TOLERANCE = 0.3
MARGIN_MIN_DEG = 50.0
GAIN_SPREAD = 0.1
PASSIVE_SPREAD = 0.1


class Filter(NamedTuple):
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    @classmethod
    def checked(cls, r1, c1, c2, r3, c3):
        lf = cls(r1, c1, c2, r3, c3)
        for name, value in zip(cls._fields, lf):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"filter {name} must be a positive number, got {value!r}")
        return lf

    def scaled(self, r_scale, c_scale):
        return Filter.checked(self.r1 * r_scale, self.c1 * c_scale, self.c2 * c_scale,
                              self.r3 * r_scale, self.c3 * c_scale)


FIRST_CUT = Filter(r1=11e3, c1=40e-12, c2=1.3e-12, r3=10e3, c3=0.4e-12)

# C3 includes the ring's vctrl pin and its route (15 fF)
ADOPTED = Filter(r1=4.96e3, c1=70e-12, c2=2.25e-12, r3=4e3, c3=0.75e-12)


def impedance(f, r1, c1, c2, r3, c3):
    s = 2j * math.pi * f
    z_zero = r1 + 1 / (s * c1)
    z_pole = r3 + 1 / (s * c3)
    z = 1 / (1 / z_zero + s * c2 + 1 / z_pole)
    h3 = (1 / (s * c3)) / z_pole
    return z * h3


def open_loop(f, icp_eff, kvco, n, r1, c1, c2, r3, c3, tref=TREF, delay=True):
    """Complex open-loop gain at f (Hz): icp_eff in A, kvco in Hz/V, n the division ratio."""
    Filter.checked(r1, c1, c2, r3, c3)
    for name, value in (("f", f), ("icp_eff", icp_eff), ("kvco", kvco), ("n", n), ("tref", tref)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    s = 2j * math.pi * f
    gain = icp_eff * kvco / n * impedance(f, r1, c1, c2, r3, c3) / s
    if delay:
        gain *= cmath.exp(-s * tref / 2)
    return gain


def crossover(icp_eff, kvco, n, r1, c1, c2, r3, c3, tref=TREF, delay=True, low=1e4, high=1e9):
    """Frequency where |L| = 1, by bisection on a log scale."""
    def excess(f):
        return abs(open_loop(f, icp_eff, kvco, n, r1, c1, c2, r3, c3, tref, delay)) - 1
    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError("no unity-gain crossing between the search limits")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(f, icp_eff, kvco, n, r1, c1, c2, r3, c3, tref=TREF, delay=True):
    angle = math.degrees(cmath.phase(open_loop(f, icp_eff, kvco, n, r1, c1, c2, r3, c3, tref, delay)))
    return 180 + angle


def response(icp_eff, kvco, n, r1, c1, c2, r3, c3, tref=TREF, delay=True):
    """Crossover (Hz) and phase margin (degrees)."""
    fc = crossover(icp_eff, kvco, n, r1, c1, c2, r3, c3, tref, delay)
    return fc, phase_margin(fc, icp_eff, kvco, n, r1, c1, c2, r3, c3, tref, delay)


def spread(design_gain, lf, gain_spread=GAIN_SPREAD, passive_spread=PASSIVE_SPREAD, tref=TREF):
    """Lowest and highest crossover and the lowest margin over the loop gain's spread and every
    pairing of the resistor and capacitor corners.

    design_gain is Icp_eff Kvco / N in A Hz/V; it enters as kvco with n = 1 and icp_eff = 1.
    """
    cases = []
    for g in (1 - gain_spread, 1.0, 1 + gain_spread):
        for r_scale in (1 - passive_spread, 1.0, 1 + passive_spread):
            for c_scale in (1 - passive_spread, 1.0, 1 + passive_spread):
                cases.append(response(1.0, g * design_gain, 1.0, *lf.scaled(r_scale, c_scale), tref=tref))
    return min(f for f, _ in cases), max(f for f, _ in cases), min(m for _, m in cases)


def main():
    from model.pump_code import DESIGN_GAIN
    fc, pm = response(1.0, DESIGN_GAIN, 1.0, *ADOPTED)
    low, high, margin = spread(DESIGN_GAIN, ADOPTED)
    print(f"design: crossover {fc / 1e6:.2f} MHz, margin {pm:.1f} deg")
    print(f"spread: crossover {low / 1e6:.2f} to {high / 1e6:.2f} MHz, margin {margin:.1f} deg or more")


if __name__ == "__main__":
    main()
