import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import div  # noqa: E402


def square(period, high, cycles, step=0.01):
    times = [k * step for k in range(int(cycles * period / step) + 1)]
    values = [1.2 if (t % period) < high else 0.0 for t in times]
    return times, values


def test_crossings_both_directions():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert div.crossings(times, values, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert div.crossings(times, values, 0.25, -1) == pytest.approx([1.75])


def test_crossings_unequal_columns_raise():
    with pytest.raises(div.MeasureError):
        div.crossings([0.0, 1.0], [0.0], 0.5)


def test_count_cycles_known_answer():
    inputs = [k * 1.0 for k in range(100)]
    outputs = [0.5, 16.5, 33.5, 64.5]
    assert div.count_cycles(inputs, outputs) == [16, 17, 31]


def test_count_cycles_edge_on_boundary_counts_once():
    inputs = [k * 1.0 for k in range(40)]
    assert div.count_cycles(inputs, [2.0, 18.0, 36.0]) == [16, 18]


def test_count_cycles_garbled_input_raises():
    inputs = [k * 1.0 for k in range(40)]
    with pytest.raises(div.MeasureError):
        div.count_cycles(inputs, [5.0])
    with pytest.raises(div.MeasureError):
        div.count_cycles(inputs, [20.0, 10.0])
    with pytest.raises(div.MeasureError):
        div.count_cycles(inputs, [10.0, 50.0])
    with pytest.raises(div.MeasureError):
        div.count_cycles([3.0, 2.0, 4.0], [2.5, 3.5])


def test_modulus_errors():
    assert div.modulus_errors([16, 17, 31], [16, 17, 31]) == 0
    assert div.modulus_errors([16, 18, 30], [16, 17, 31]) == 2
    with pytest.raises(div.MeasureError):
        div.modulus_errors([16, 17], [16])


def test_high_times_known_answer():
    times, values = square(period=5.0, high=3.0, cycles=4)
    rising = div.crossings(times, values, 0.6, +1)
    falling = div.crossings(times, values, 0.6, -1)
    assert div.high_times(rising, falling) == pytest.approx([3.0, 3.0, 3.0], abs=0.02)


def test_high_times_unequal_pulses_both_orders():
    rising = [0.0, 10.0, 20.0]
    assert div.high_times(rising, [2.5, 14.0, 23.0]) == pytest.approx([2.5, 4.0, 3.0])
    assert div.high_times(rising, [4.0, 12.5, 23.0]) == pytest.approx([4.0, 2.5, 3.0])


def test_high_times_garbled_raises():
    with pytest.raises(div.MeasureError):
        div.high_times([0.0, 10.0, 20.0], [2.0, 3.0, 12.0])
    with pytest.raises(div.MeasureError):
        div.high_times([0.0, 10.0, 20.0], [12.0, 22.0])
    with pytest.raises(div.MeasureError):
        div.high_times([], [1.0])


def test_bus_value_lsb_first():
    times = [0.0, 1.0]
    high = [1.2, 1.2]
    low = [0.0, 0.0]
    assert div.bus_value(times, [high, low, high, low], 0.5, 1.2) == 5
    assert div.bus_value(times, [low, low, low, high], 0.5, 1.2) == 8


def test_bus_value_midlevel_raises():
    with pytest.raises(div.MeasureError):
        div.bus_value([0.0, 1.0], [[0.6, 0.6]], 0.5, 1.2)
    with pytest.raises(div.MeasureError):
        div.bus_value([0.0, 1.0], [[1.2, 1.2]], 2.0, 1.2)


def test_pulses():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [-1.0, 1.0, 1.0, -1.0, -1.0, 1.0]
    (found,) = div.pulses(times, values)
    assert found == pytest.approx((0.5, 2.5))


def test_p_window_narrowest_over_cycles_both_orders():
    rising = [0.0, 10.0, 20.0, 30.0]
    launches = [5.0, 15.0]
    busy = [(1.0, 2.0), (8.0, 9.0), (12.0, 13.0), (21.0, 22.0)]
    assert div.p_window(rising, busy, launches) == pytest.approx((3.0, -2.0, 0))
    busy = [(1.0, 3.0), (11.0, 12.0), (12.0, 12.5), (18.0, 19.0)]
    assert div.p_window(rising, busy, launches) == pytest.approx((3.0, -2.0, 0))


def test_p_window_reads_after_the_next_edge():
    rising = [0.0, 10.0, 20.0]
    busy = [(1.0, 3.0), (11.0, 13.0)]
    assert div.p_window(rising, busy, [5.0]) == pytest.approx((3.0, 1.0, 0))


def test_p_window_counts_edges_inside_a_read():
    rising = [0.0, 10.0, 20.0, 30.0]
    busy = [(1.0, 3.0), (4.0, 6.0), (11.0, 13.0), (21.0, 23.0)]
    assert div.p_window(rising, busy, [5.0, 15.0]) == pytest.approx((3.0, 1.0, 1))


def test_p_window_counts_from_the_arrival_inside_the_cell():
    rising = [0.0, 10.0, 20.0, 30.0]
    busy = [(1.0, 6.0), (11.0, 16.0), (21.0, 26.0)]
    assert div.p_window(rising, busy, [5.0, 15.0]) == (None, None, 2)
    early, late, conflicts = div.p_window(rising, busy, [5.0, 15.0], [6.5, 16.5])
    assert (early, late, conflicts) == pytest.approx((4.5, -0.5, 0))


def test_arrivals_of():
    assert div.arrivals_of([5.0, 15.0], [1.0, 5.4, 15.3, 20.0]) == pytest.approx([5.4, 15.3])
    with pytest.raises(div.MeasureError):
        div.arrivals_of([5.0, 25.0], [5.4, 15.3])


def test_p_window_garbled_raises():
    assert div.p_window([0.0, 10.0], [(4.0, 6.0), (12.0, 13.0)], [5.0]) == (None, None, 1)
    with pytest.raises(div.MeasureError):
        div.p_window([0.0, 10.0], [], [5.0])
    with pytest.raises(div.MeasureError):
        div.p_window([0.0], [(1.0, 2.0)], [5.0])
    with pytest.raises(div.MeasureError):
        div.p_window([0.0, 10.0], [(1.0, 2.0)], [5.0], [5.5, 6.0])


def test_stop_time_covers_the_judged_cycles():
    short = div.stop_time(15, 9)
    long = div.stop_time(8, 7)
    assert short * div.FREQUENCY > div.RESET_RELEASE * div.FREQUENCY + 2 * 31 + sum(range(16, 25))
    assert long * div.FREQUENCY > div.RESET_RELEASE * div.FREQUENCY + 2 * 31 + sum(range(25, 32))
    assert abs(short - long) < 5e-9


def test_parts_judge_every_modulus_once():
    moduli = sorted(16 + (start + k) % 16 for start, judged in div.PARTS for k in range(1, judged + 1))
    assert moduli == list(div.MODULI)


def test_average():
    assert div.average([0.0, 1.0, 2.0], [1.0, 1.0, 3.0], 0.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(div.MeasureError):
        div.average([0.0, 1.0], [1.0, 1.0], 0.0, 2.0)




def test_swing_per_cycle_known_answer():
    period = 1.0
    times = [k * 0.01 for k in range(501)]
    values = [0.2 * math.sin(2 * math.pi * t / period) * (0.5 if t >= 3.0 else 1.0) for t in times]
    swings = div.swing_per_cycle(times, values, 1.0, period)
    assert len(swings) == 4
    assert swings[:2] == pytest.approx([0.4, 0.4], abs=2e-3)
    assert swings[2:] == pytest.approx([0.2, 0.2], abs=2e-3)


def test_swing_per_cycle_garbled_raises():
    with pytest.raises(div.MeasureError):
        div.swing_per_cycle([0.0, 1.0], [0.0], 0.0, 1.0)
    with pytest.raises(div.MeasureError):
        div.swing_per_cycle([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], -1.0, 1.0)
    with pytest.raises(div.MeasureError):
        div.swing_per_cycle([0.0, 0.5, 1.0, 1.5, 2.0], [0.0] * 5, 0.0, 1.0)
    with pytest.raises(div.MeasureError):
        div.swing_per_cycle([0.0, 0.5], [0.0, 1.0], 0.0, 1.0)


def test_input_edges_from_the_buffer_output():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [-1.0, 1.0, -1.0, 1.0, -1.0]
    assert div.input_edges(times, values) == pytest.approx([0.5, 2.5])


def test_front_end_is_the_out_buf_benchs_ring_with_out_buf_beside_the_chain():
    lines = div.front_end({"vdd_osc": 1.5, "vdd": 1.2}, 3.6e9)
    assert lines[:len(div.ring_front({"vdd_osc": 1.5}, 3.6e9, "ring_p", "ring_n"))] == \
        div.ring_front({"vdd_osc": 1.5}, 3.6e9, "ring_p", "ring_n")
    assert "xvbuf vdd_osc 0 ib_buf ring_p ring_n cml_p cml_n vco_buf" in lines
    assert any(line.startswith("xclock_out ") and line.endswith(" out_buf") for line in lines)
    assert not any(line.startswith(".include") for line in lines)


def test_edge_lags():
    inputs = [k * 1.0 for k in range(10)]
    assert div.edge_lags(inputs, [2.25, 5.75, 6.0]) == pytest.approx([0.25, 0.75, 0.0])
    with pytest.raises(div.MeasureError):
        div.edge_lags(inputs, [-0.5])


def test_lag_spread_wraps_at_the_input_period():
    assert div.lag_spread([0.1, 0.3, 0.2], 1.0) == pytest.approx(0.2)
    assert div.lag_spread([0.95, 0.05], 1.0) == pytest.approx(0.1)
    assert div.lag_spread([0.5], 1.0) == pytest.approx(0.0)
    with pytest.raises(div.MeasureError):
        div.lag_spread([], 1.0)
