import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import outbuf  # noqa: E402

VDD = 1.2


def square(period, high, cycles, step=0.001, low_level=0.0, high_level=VDD):
    times = [k * step for k in range(int(cycles * period / step) + 1)]
    values = [high_level if (t % period) < high else low_level for t in times]
    return times, values


def test_duty_known_answer():
    times, values = square(1.0, 0.4, 10)
    assert outbuf.duty(times, values, VDD / 2, 0.5) == pytest.approx(0.4, abs=0.005)


def test_duty_of_the_inverse():
    times, values = square(1.0, 0.4, 10)
    inverted = [VDD - v for v in values]
    assert outbuf.duty(times, inverted, VDD / 2, 0.5) == pytest.approx(0.6, abs=0.005)


def test_duty_needs_two_whole_cycles():
    times, values = square(1.0, 0.5, 1.6)
    with pytest.raises(outbuf.MeasureError):
        outbuf.duty(times, values, VDD / 2, 0.0)


def test_duty_of_a_flat_output_raises():
    times = [k * 0.01 for k in range(1000)]
    with pytest.raises(outbuf.MeasureError):
        outbuf.duty(times, [0.2] * len(times), VDD / 2, 0.0)


def test_full_swing_counts_every_cycle():
    times, values = square(1.0, 0.5, 10)
    assert outbuf.full_swing_cycles(times, values, VDD, 0.0, 1.0) == (10, 10)


def test_full_swing_misses_a_short_cycle():
    times, values = square(1.0, 0.5, 10)
    values = [0.8 if 3.0 <= t < 4.0 and v > 0 else v for t, v in zip(times, values)]
    assert outbuf.full_swing_cycles(times, values, VDD, 0.0, 1.0) == (9, 10)


def test_full_swing_of_a_small_output_is_zero():
    times, values = square(1.0, 0.5, 10, low_level=0.3, high_level=0.9)
    assert outbuf.full_swing_cycles(times, values, VDD, 0.0, 1.0) == (0, 10)


def test_full_swing_garbled_input_raises():
    with pytest.raises(outbuf.MeasureError):
        outbuf.full_swing_cycles([0.0, 1.0], [0.0], VDD, 0.0, 1.0)
    with pytest.raises(outbuf.MeasureError):
        outbuf.full_swing_cycles([0.0, 1.0, 2.0], [0.0, 1.2, 0.0], VDD, 0.0, 0.0)


def test_deck_sets_the_row_temperature():
    corner = {"vdd": 1.14, "vdd_osc": 1.425, "header": "h.spice", "netlist": "n.spice"}
    text = outbuf.deck(corner, "out.txt", -40)
    lines = text.splitlines()
    assert lines.index(".temp -40") == lines.index(".include h.spice") + 1
    assert ".temp" not in outbuf.deck(corner, "out.txt", None)
