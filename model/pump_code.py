"""Pump current code that holds the loop gain Icp_eff Kvco / N at its design value."""

import math

UNIT_A = 0.573e-6
GAIN_A = 2.41
DESIGN_GAIN = 2500.0
CODE_MAX = 127
ROUNDING_MAX = 0.03

# Round to nearest gives at most half a step, so the smallest code kept is 0.5 / ROUNDING_MAX.
CODE_MIN_EXACT = 0.5 / ROUNDING_MAX
SCALE = DESIGN_GAIN / (GAIN_A * UNIT_A)
KVCO_PER_N_MIN = SCALE / (CODE_MAX + 0.5)
KVCO_PER_N_MAX = SCALE / CODE_MIN_EXACT


def exact_code(kvco_hz_per_v, n_ratio):
    for name, value in (("kvco_hz_per_v", kvco_hz_per_v), ("n_ratio", n_ratio)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    kvco_per_n = kvco_hz_per_v / n_ratio
    if not KVCO_PER_N_MIN <= kvco_per_n <= KVCO_PER_N_MAX:
        raise ValueError(f"Kvco/N of {kvco_per_n / 1e6:.2f} MHz/V is outside the code's "
                         f"{KVCO_PER_N_MIN / 1e6:.2f} to {KVCO_PER_N_MAX / 1e6:.2f} MHz/V")
    return SCALE / kvco_per_n


def pump_code(kvco_hz_per_v, n_ratio):
    code = math.floor(exact_code(kvco_hz_per_v, n_ratio) + 0.5)
    return min(code, CODE_MAX)


def loop_gain(code, kvco_hz_per_v, n_ratio):
    """Icp_eff Kvco / N that a code gives, in A Hz/V."""
    return GAIN_A * UNIT_A * code * kvco_hz_per_v / n_ratio


def main():
    for kvco in (0.53e9, 1.2e9, 2.4e9):
        for n in (22.4, 28.8):
            code = pump_code(kvco, n)
            error = loop_gain(code, kvco, n) / DESIGN_GAIN - 1
            print(f"Kvco {kvco / 1e9:.2f} GHz/V, N {n}: code {code}, gain error {100 * error:+.2f}%")


if __name__ == "__main__":
    main()
