import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402


def square(high_from, high_to, stop=10.0, step=0.01):
    times = [i * step for i in range(int(stop / step) + 1)]
    values = [1.0 if high_from <= t <= high_to else 0.0 for t in times]
    return times, values


# integration

def test_integrate_constant_and_ramp():
    times = [0.0, 1.0, 2.0, 3.0]
    assert pump.integrate(times, [2.0] * 4, 0.5, 2.5) == pytest.approx(4.0)
    assert pump.integrate(times, times, 0.0, 2.0) == pytest.approx(2.0)


def test_integrate_interpolates_window_ends():
    times = [0.0, 10.0]
    assert pump.integrate(times, [0.0, 10.0], 2.0, 4.0) == pytest.approx(6.0)


def test_integrate_rejects_bad_windows():
    times = [0.0, 1.0, 2.0]
    with pytest.raises(pump.MeasureError):
        pump.integrate(times, [0, 1, 2], 1.5, 2.5)
    with pytest.raises(pump.MeasureError):
        pump.integrate(times, [0, 1, 2], 1.0, 1.0)
    with pytest.raises(pump.MeasureError):
        pump.integrate(times, [0, 1], 0.0, 1.0)
    with pytest.raises(pump.MeasureError):
        pump.integrate([0.0, 2.0, 1.0], [0, 1, 2], 0.0, 1.0)


# pulses

def test_single_width_of_square_pulse():
    times, values = square(2.0, 4.5)
    assert pump.single_width(times, values, 0.5, 1.0, 6.0) == pytest.approx(2.5, abs=0.02)


def test_pulses_ignores_pulse_cut_by_window_start():
    times, values = square(2.0, 4.5)
    assert pump.pulses(times, values, 0.5, 3.0, 6.0) == []


def test_pulse_running_past_window_raises():
    times, values = square(2.0, 8.0)
    with pytest.raises(pump.MeasureError):
        pump.pulses(times, values, 0.5, 1.0, 6.0)


def test_single_width_needs_exactly_one_pulse():
    times, values = square(2.0, 4.5)
    with pytest.raises(pump.MeasureError):
        pump.single_width(times, values, 0.5, 5.0, 9.0)


# currents and offsets

def test_zero_crossing_known_answer():
    phases = [-20e-12, 0.0, 20e-12]
    charges = [-1.5e-15, 0.5e-15, 2.5e-15]
    assert pump.zero_crossing(phases, charges) == pytest.approx(-5e-12)


def test_zero_crossing_any_order():
    phases = [20e-12, -20e-12, 0.0]
    charges = [1.0e-15, -2.0e-15, -0.5e-15]
    assert pump.zero_crossing(phases, charges) == pytest.approx(20e-12 / 3)


def test_zero_crossing_rejects_garbage():
    with pytest.raises(pump.MeasureError):
        pump.zero_crossing([0.0], [1e-15])
    with pytest.raises(pump.MeasureError):
        pump.zero_crossing([-1e-12, 1e-12], [1e-15, 2e-15])
    with pytest.raises(pump.MeasureError):
        pump.zero_crossing([-1e-12, 1e-12], [1e-15, -1e-15])
    with pytest.raises(pump.MeasureError):
        pump.zero_crossing([1e-12, 1e-12], [-1e-15, 1e-15])


def test_mismatch_sign_and_size():
    assert pump.mismatch_pct(51e-6, 49e-6) == pytest.approx(4.0)
    assert pump.mismatch_pct(49e-6, 51e-6) == pytest.approx(-4.0)
    with pytest.raises(pump.MeasureError):
        pump.mismatch_pct(0.0, 50e-6)


def test_worst_keeps_sign_in_both_orders():
    assert pump.worst([1.0, -3.0, 2.0]) == -3.0
    assert pump.worst([2.0, -3.0, 1.0]) == -3.0
    assert pump.worst([3.0, -1.0]) == 3.0
    with pytest.raises(pump.MeasureError):
        pump.worst([])


def test_dead_zone_smallest_correct_phase():
    phases = [1e-12, -1e-12, 10e-12, -10e-12]
    good = [0.05e-15, -0.05e-15, 0.5e-15, -0.5e-15]
    assert pump.dead_zone(phases, good, 0.0) == pytest.approx(1e-12)
    bad = [-0.01e-15, -0.05e-15, 0.5e-15, -0.5e-15]
    assert pump.dead_zone(phases, bad, 0.0) == pytest.approx(10e-12)
    assert pump.dead_zone(list(reversed(phases)), list(reversed(bad)), 0.0) == pytest.approx(10e-12)


def test_dead_zone_measured_from_lock_charge():
    phases = [1e-12, -1e-12]
    charges = [1.05e-15, 0.95e-15]
    assert pump.dead_zone(phases, charges, 1e-15) == pytest.approx(1e-12)
    with pytest.raises(pump.MeasureError):
        pump.dead_zone(phases, charges, 2e-15)


def test_dead_zone_rejects_garbage():
    with pytest.raises(pump.MeasureError):
        pump.dead_zone([0.0, 1e-12], [0.0, 1e-15], 0.0)
    with pytest.raises(pump.MeasureError):
        pump.dead_zone([1e-12], [], 0.0)


def test_average_power():
    times = [0.0, 1e-9, 2e-9]
    assert pump.average_power(times, [1e-3, 1e-3, 1e-3], 1.2, 0.0, 2e-9) == pytest.approx(1.2e-3)


# gain near lock and code inputs

def test_lock_slope_known_answer():
    phases = [-10e-12, 0.0, 10e-12]
    charges = [-0.3e-15, 0.2e-15, 0.7e-15]
    assert pump.lock_slope(phases, charges, 15e-12) == pytest.approx(50e-6)
    assert pump.lock_slope(list(reversed(phases)), list(reversed(charges)), 15e-12) == pytest.approx(50e-6)


def test_lock_slope_uses_points_near_lock_only():
    phases = [-50e-12, -10e-12, 0.0, 10e-12, 50e-12]
    charges = [-5.0e-15, -0.5e-15, 0.0, 0.5e-15, 5.0e-15]
    assert pump.lock_slope(phases, charges, 15e-12) == pytest.approx(50e-6)
    assert pump.lock_slope(phases, charges, 60e-12) == pytest.approx(98.08e-6, rel=1e-3)


def test_lock_slope_rejects_garbage():
    with pytest.raises(pump.MeasureError):
        pump.lock_slope([-10e-12, 10e-12], [-1e-15, 1e-15], 1e-12)
    with pytest.raises(pump.MeasureError):
        pump.lock_slope([-10e-12, 10e-12], [1e-15, -1e-15], 15e-12)


def test_code_lines_drive_each_bit():
    lines, pins = pump.code_lines(3, 42)
    assert pins.split() == [f"icp3_{bit}" for bit in range(7)]
    high = [line.split()[0] for line in lines if " code_hi " in line]
    assert high == ["xc3_1", "xc3_3", "xc3_5"]
    with pytest.raises(ValueError):
        pump.code_lines(0, 128)
    with pytest.raises(ValueError):
        pump.code_lines(0, -1)


# charge deck length

def test_charge_deck_runs_to_the_end_of_its_last_cycle():
    c = {"vdd": 1.2, "vdd_osc": 1.5, "header": "h.spice", "netlist": "n.spice"}
    cases = [(0.6, -8e-12), (0.6, 8e-12)]
    for cycles in (2, 3):
        deck = pump.charge_deck(c, cases, "wave.txt", cycles=cycles)
        stop = [line for line in deck.splitlines() if line.startswith(".tran")][0].split()[2]
        assert float(stop) == pytest.approx(pump.cycle_window(cycles - 1)[1] + 100e-12)
    assert pump.cycle_window(1)[1] == pytest.approx(pump.FIRST_EDGE + 1.75 * pump.PERIOD)


def test_run_charges_needs_a_cycle(tmp_path):
    with pytest.raises(pump.MeasureError, match="cycles"):
        pump.run_charges({"dir": tmp_path, "vdd": 1.2}, "charge", [(0.6, 0.0)], cycles=0)


# lock point search

def test_next_phases_none_when_bracketed():
    assert pump.next_phases([-10e-12, 0.0, 10e-12], [-1e-15, 0.2e-15, 1e-15]) == []


def test_next_phases_extrapolates_beyond_the_points_run():
    below = pump.next_phases([-10e-12, 0.0, 10e-12], [0.1e-15, 0.5e-15, 0.9e-15])
    assert below == [pytest.approx(-17.5e-12)]
    above = pump.next_phases([-10e-12, 0.0, 10e-12], [-0.9e-15, -0.5e-15, -0.1e-15])
    assert above == [pytest.approx(17.5e-12)]


def test_next_phases_brackets_a_distant_lock_point():
    phases = [-10e-12, 0.0, 10e-12]
    charges = [q * 1e-15 for q in (0.5, 0.9, 1.3)]
    found = pump.next_phases(phases, charges)
    assert found == [pytest.approx(-27.5e-12), pytest.approx(-17.5e-12)]
    more = [p * 0.04e-3 + 0.9e-15 for p in found]
    assert pump.zero_crossing(phases + found, charges + more) == pytest.approx(-22.5e-12)


def test_next_phases_steps_out_when_the_charge_falls():
    found = pump.next_phases([-10e-12, 0.0, 10e-12], [0.9e-15, 0.5e-15, 0.9e-15])
    assert found == [pytest.approx(-35e-12), pytest.approx(-25e-12)]


def test_next_phases_fails_past_the_limit():
    with pytest.raises(pump.MeasureError, match="no lock point"):
        pump.next_phases([-190e-12, 0.0], [1.3e-15, 1.4e-15])
    with pytest.raises(pump.MeasureError, match="never rises"):
        pump.next_phases([-10e-12, 0.0, 10e-12], [1e-15, -1e-15, -2e-15])


def test_charge_cases_group_one_phase_a_deck():
    decks = pump.charge_cases()
    for cases in decks[:3]:
        assert len({abs(case[1]) for case in cases if abs(case[1]) != 1e-12}) == 1
    first = decks[0][0]
    assert first == (pump.REFERENCES["vmid"], 0.0, pump.CODE)
    codes = {case[2] for cases in decks for case in cases}
    assert codes == {pump.CODE, *pump.EDGE_CODES}


def test_window_thresholds_run_at_the_main_decks_phase_errors():
    decks = pump.window_cases([0.4615, 0.7645])
    assert decks == [[(0.4615, 0.0, pump.CODE), (0.7645, 0.0, pump.CODE)],
                     [(0.4615, 10e-12, pump.CODE), (0.7645, 10e-12, pump.CODE)],
                     [(0.4615, -10e-12, pump.CODE), (0.7645, -10e-12, pump.CODE)]]
