import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402


def square(period, delay, stop, step=1e-12):
    t = np.arange(0, stop, step)
    return t, np.where(((t - delay) % period) < period / 2, 1.2, 0.0)


def test_crossings_find_rising_and_falling_edges():
    t = np.array([0, 1, 2, 3, 4], dtype=float)
    v = np.array([0, 1, 0, 1, 0], dtype=float)
    assert loop.crossings(t, v, 0.5, +1) == pytest.approx([0.5, 2.5])
    assert loop.crossings(t, v, 0.5, -1) == pytest.approx([1.5, 3.5])


@pytest.mark.parametrize("t, v", [([0.0], [1.0]), ([0, 1, 2], [0, 1]), ([0, 2, 1], [0, 1, 0]),
                                  ([0, 1, 2], [0, float("nan"), 1])])
def test_crossings_reject_garbled_waveforms(t, v):
    with pytest.raises(loop.MeasureError):
        loop.crossings(t, v, 0.5)


def test_pair_edges_sign_late_divided_edge_is_positive():
    reference = np.arange(5) * loop.TREF
    assert loop.pair_edges(reference, reference + 30e-12) == pytest.approx([30e-12] * 5)
    assert loop.pair_edges(reference, reference - 30e-12) == pytest.approx([-30e-12] * 5)


def test_pair_edges_takes_the_nearest_edge_in_either_order():
    reference = np.array([0.0, 8e-9])
    divided = np.array([-1e-9, 0.2e-9, 7.5e-9, 9e-9])
    assert loop.pair_edges(reference, divided) == pytest.approx([0.2e-9, -0.5e-9])


def test_pair_edges_fails_without_a_partner():
    with pytest.raises(loop.MeasureError):
        loop.pair_edges([0.0, 8e-9], [0.0])
    with pytest.raises(loop.MeasureError):
        loop.pair_edges([], [1.0])


def test_lock_error_known_answer_and_order():
    settled = np.concatenate([np.full(40, 100e-12), np.full(32, 5e-12)])
    settled[-10] = 13e-12
    spread, mean = loop.lock_error(settled)
    assert mean == pytest.approx(5.25e-12)
    assert spread == pytest.approx(7.75e-12)
    flipped = settled.copy()
    flipped[-10] = 5e-12
    flipped[-3] = 13e-12
    assert loop.lock_error(flipped)[0] == pytest.approx(spread)


def test_lock_error_needs_two_windows():
    with pytest.raises(loop.MeasureError):
        loop.lock_error(np.zeros(40))


def test_settle_drift_sign():
    errors = np.concatenate([np.full(32, 10e-12), np.full(32, 4e-12)])
    assert loop.settle_drift(errors) == pytest.approx(-6e-12)


def test_charges_of_a_known_pulse():
    t = np.linspace(0, 10e-9, 10001)
    current = np.where((t >= 2e-9) & (t < 2.3e-9), 50e-6, 0.0)
    q = loop.charges(t, current, [1e-9, 5e-9], [4e-9, 6e-9])
    assert q[0] == pytest.approx(50e-6 * 0.3e-9, rel=0.01)
    assert q[1] == pytest.approx(0.0)
    with pytest.raises(loop.MeasureError):
        loop.charges(t, current, [9e-9], [11e-9])


def test_sign_errors_against_the_lock_point():
    errors = np.array([10e-12, -10e-12, 3e-12, 1e-12, -20e-12]) + 2e-12
    charge = np.array([1e-15, -1e-15, -1e-15, -1e-15, 1e-15])
    wrong, judged = loop.sign_errors(errors, charge, 2e-12)
    assert (wrong, judged) == (2, 4)
    with pytest.raises(loop.MeasureError):
        loop.sign_errors(errors, charge[:3], 0.0)


def test_count_errors_known_moduli():
    vco = np.arange(0, 200) * 0.28e-9
    moduli = [28, 29, 27, 30]
    div = 3e-9 + 0.28e-9 * np.concatenate([[0], np.cumsum(moduli)]) + 0.01e-9
    wrong, counts = loop.count_errors(vco, div, moduli)
    assert wrong == 0
    assert list(counts) == moduli
    wrong, _ = loop.count_errors(vco, div, [28, 28, 28, 30])
    assert wrong == 2
    with pytest.raises(loop.MeasureError):
        loop.count_errors(vco, div, moduli[:2])


def test_fit_tuning_recovers_a_quadratic():
    v = np.array([0.45, 0.55, 0.65, 0.75])
    f = 3.4e9 + 600e6 * (v - 0.6) - 200e6 * (v - 0.6) ** 2
    fit = loop.fit_tuning(v, f, 3.4e9)
    assert fit["preset"] == pytest.approx(0.6, abs=1e-6)
    assert fit["k1"] == pytest.approx(600e6, rel=1e-6)
    with pytest.raises(loop.MeasureError):
        loop.fit_tuning(v, f[::-1], 3.4e9)
    with pytest.raises(loop.MeasureError):
        loop.fit_tuning(v, f, 5e9)


def test_pick_band_in_either_order():
    assert loop.pick_band({0: 3.0e9, 1: 3.4e9, 2: 3.8e9}, 3.5e9) == 1
    assert loop.pick_band({2: 3.8e9, 1: 3.4e9, 0: 3.0e9}, 3.5e9) == 1
    with pytest.raises(loop.MeasureError):
        loop.pick_band({}, 3.5e9)


def test_pump_code_scales_against_the_oscillator_gain():
    assert loop.pump_code(loop.KVCO_DESIGN) == 3
    assert loop.pump_code(2 * loop.KVCO_DESIGN) == 1
    assert loop.pump_code(loop.KVCO_DESIGN / 4) == 15
    with pytest.raises(loop.MeasureError):
        loop.pump_code(0.0)


def test_zero_charge_point_known_answer():
    errors = np.linspace(-20e-12, 10e-12, 31)
    charge = 40e-6 * (errors + 8e-12)
    assert loop.zero_charge_point(errors, charge, -9e-12) == pytest.approx(-8e-12, abs=1e-15)
    assert loop.zero_charge_point(errors[::-1], charge[::-1], -9e-12) == pytest.approx(-8e-12, abs=1e-15)


def test_zero_charge_point_rejects_a_reversed_pump_and_too_few_cycles():
    errors = np.linspace(-20e-12, 10e-12, 31)
    with pytest.raises(loop.MeasureError):
        loop.zero_charge_point(errors, -40e-6 * errors, 0.0)
    with pytest.raises(loop.MeasureError):
        loop.zero_charge_point(errors[:5], 40e-6 * errors[:5], -18e-12)
    with pytest.raises(loop.MeasureError):
        loop.zero_charge_point(errors, errors[:3], 0.0)
