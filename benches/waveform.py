"""Waveform measurements shared by the benches."""

import spice


class MeasureError(ValueError):
    pass


def check(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short or columns of unequal length")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError("time column is not increasing")


def crossings(times, values, level, direction=+1, start=0.0):
    """Interpolated times where values cross level (+1 rising, -1 falling) after start."""
    check(times, values)
    found = []
    for i in range(1, len(times)):
        if times[i] < start:
            continue
        before = (values[i - 1] - level) * direction
        after = (values[i] - level) * direction
        if before < 0 <= after:
            share = (level - values[i - 1]) / (values[i] - values[i - 1])
            found.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return found


def duty(times, values, level, start):
    """High time over period, averaged over the whole cycles after start."""
    rising = crossings(times, values, level, +1, start)
    falling = crossings(times, values, level, -1, start)
    if len(rising) < 3:
        raise MeasureError("fewer than two whole cycles to measure duty on")
    high = 0.0
    for first, last in zip(rising, rising[1:]):
        fall = [t for t in falling if first < t < last]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges in the cycle at {first:g}")
        high += fall[0] - first
    return high / (rising[-1] - rising[0])


def integrate(times, values, start, stop):
    """Trapezoidal integral of values over [start, stop], interpolating at both ends."""
    check(times, values)
    if stop <= start:
        raise MeasureError("empty integration window")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the waveform")
    total = 0.0
    for i in range(1, len(times)):
        low = max(times[i - 1], start)
        high = min(times[i], stop)
        if high <= low:
            continue
        slope = (values[i] - values[i - 1]) / (times[i] - times[i - 1])
        v_low = values[i - 1] + slope * (low - times[i - 1])
        v_high = values[i - 1] + slope * (high - times[i - 1])
        total += 0.5 * (v_low + v_high) * (high - low)
    return total


def average(times, values, start, stop):
    return integrate(times, values, start, stop) / (stop - start)


def average_power(times, currents, vdd, start, stop):
    """Supply power from the current out of the source over [start, stop]."""
    return vdd * average(times, currents, start, stop)


def columns(path, count):
    """Columns of a wrdata file with count columns."""
    rows = spice.read_table(path, count)
    return [list(column) for column in zip(*rows)]
