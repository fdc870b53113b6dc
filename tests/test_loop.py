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


def fake_oscillator(frequencies):
    asked = []

    def measure(setting):
        asked.append(setting)
        return frequencies[setting]
    return measure, asked


def test_coarse_search_finds_the_bank_then_the_band():
    frequencies = {s: 2.0e9 * 1.03**s for s in range(64)}
    target = 3.3e9
    measure, asked = fake_oscillator(frequencies)
    setting, measured = loop.coarse_search(measure, target, 8)
    best = min(range(64), key=lambda s: abs(frequencies[s] - target))
    assert setting == best == 17
    # bank tops 7, 15, 23 first, then bank 2 from its band 0 until a setting runs above the target
    assert asked[:3] == [7, 15, 23]
    assert asked[3:] == [16, 17]
    assert set(measured) == set(asked)


def test_coarse_search_with_one_bank_starts_at_band_0():
    frequencies = {s: 3.0e9 + 0.2e9 * s for s in range(8)}
    measure, asked = fake_oscillator(frequencies)
    assert loop.coarse_search(measure, 3.55e9, 1)[0] == 3
    assert asked == [0, 1, 2, 3]


def test_coarse_search_keeps_the_closer_setting_in_either_direction():
    below = {0: 3.40e9, 1: 3.55e9, 2: 3.80e9}
    assert loop.coarse_search(fake_oscillator(below)[0], 3.52e9, 1)[0] == 1
    assert loop.coarse_search(fake_oscillator(below)[0], 3.45e9, 1)[0] == 0


def test_coarse_search_rejects_a_frequency_that_falls_with_the_setting():
    frequencies = {0: 3.0e9, 1: 3.2e9, 2: 3.1e9, 3: 3.9e9}
    with pytest.raises(loop.MeasureError):
        loop.coarse_search(fake_oscillator(frequencies)[0], 3.5e9, 1)


NEW_HEADERS = """
.subckt ring_vco vdd_osc vss vctrl ibias b0 b1 b2
+ bank0 bank1 bank2 t0 t1 t2 t3 outp outn
.ends ring_vco
.subckt cpump vdd vss up upb dn dnb out ib icp0 icp1 icp2 icp3 icp4 icp5 icp6
.ends cpump
.subckt bb_sampler vdd vss clk d early trim0 trim1 trim2 trim3 trim4
.ends bb_sampler
"""
def test_block_ports_reads_the_headers():
    assert loop.block_ports(NEW_HEADERS) == loop.FULL_PORTS


@pytest.mark.parametrize("text", [
    NEW_HEADERS.replace("icp5 icp6", "icp6 icp5"),
    NEW_HEADERS.replace("trim4", "trim4 spare"),
    NEW_HEADERS.replace(".subckt bb_sampler", "* bb_sampler"),
    NEW_HEADERS + ".subckt cpump a b\n.ends\n",
    NEW_HEADERS.replace(" bank0 bank1 bank2", ""),
    NEW_HEADERS.replace(" t0 t1 t2 t3", ""),
])
def test_block_ports_rejects_unknown_or_repeated_headers(text):
    with pytest.raises(loop.MeasureError):
        loop.block_ports(text)


def test_wiring_instances_match_the_headers():
    for name in ("phase_path", "pll_top"):
        for line in (loop.ROOT / "circuits" / f"{name}.spice").read_text().splitlines():
            words = line.split()
            if words and words[0].startswith("x") and words[-1] in loop.FULL_PORTS:
                assert len(words) - 2 == len(loop.FULL_PORTS[words[-1]]), line


def test_transistor_cycles_hold_the_reset_trim():
    lines = loop.fixed_controls({"vdd": 1.2}, 8 * 5 + 3).splitlines()
    assert [f"vset_t{i} l_t{i} 0 {1.2 * bit}" in lines for i, bit in enumerate([0, 0, 0, 1])] == [True] * 4
    assert not any("l_t0" in line for line in loop.fixed_controls({"vdd": 1.2}, None).splitlines())


def test_top_deck_wires_the_window_and_the_trim():
    text = (loop.ROOT / "circuits" / "pll_top.spice").read_text()
    assert "ref_clk div_clk win_lo win_hi" in text.splitlines()[1]
    assert "l_bank2 l_t0 l_t1 l_t2 l_t3 l_p0" in text
    for i in range(4):
        assert f"xb_t{i} t{i} l_t{i} vdd vss sg13g2_buf_2" in text


def test_setting_bits_split_band_and_bank():
    bits = loop.setting_bits(8 * 5 + 3)
    assert [bits[f"b{i}"] for i in range(3)] == [1, 1, 0]
    assert [bits[f"bank{i}"] for i in range(3)] == [1, 0, 1]
    for setting in (64, -1):
        with pytest.raises(loop.MeasureError):
            loop.setting_bits(setting)


def test_launch_delays_from_the_latest_falling_edge():
    falls = [10e-9, 2e-9]
    edges = [2.3e-9, 10.25e-9, 9.9e-9]
    assert loop.launch_delays(falls, edges) == pytest.approx([0.3e-9, 0.25e-9, 7.9e-9])
    with pytest.raises(loop.MeasureError):
        loop.launch_delays(falls, [1e-9])
    with pytest.raises(loop.MeasureError):
        loop.launch_delays([], [1e-9])


def test_agreement_known_answer_in_either_order():
    cycles = np.arange(80)
    transistor = 100e-12 * np.exp(-cycles / 10.0)
    model = transistor.copy()
    model[7] += 12e-12
    model[30] -= 5e-12
    assert loop.agreement(transistor, model, 100e-12) == pytest.approx(12.0)
    assert loop.agreement(model, transistor, 100e-12) == pytest.approx(12.0)
    assert loop.agreement(transistor, np.concatenate([model, [1.0]]), 100e-12) == pytest.approx(12.0)


@pytest.mark.parametrize("transistor, model, step", [
    (np.zeros(80), np.zeros(79), 100e-12),
    (np.zeros(40), np.zeros(40), 100e-12),
    (np.zeros(80), np.full(80, np.nan), 100e-12),
    (np.zeros(80), np.zeros(80), 0.0),
])
def test_agreement_rejects_short_garbled_or_zero_step(transistor, model, step):
    with pytest.raises(loop.MeasureError):
        loop.agreement(transistor, model, step)


def test_pump_setting_follows_the_code_rule_at_the_bench_ratio(monkeypatch):
    from model.pump_code import pump_code
    monkeypatch.setenv("SIGNOFF_NINT", "28")
    monkeypatch.setenv("SIGNOFF_FRAC", "524289")
    for kvco in (0.8e9, 1.42e9, 2.26e9):
        assert loop.pump_setting(kvco) == pump_code(kvco, 28 + 524289 / 2**20)
    assert loop.pump_setting(0.8e9) > loop.pump_setting(2.26e9)
    with pytest.raises(loop.MeasureError):
        loop.pump_setting(0.0)


def test_coarse_search_keeps_the_top_of_the_bank_below():
    frequencies = {s: 2.0e9 + 0.1e9 * (s % 8) + 0.75e9 * (s // 8) for s in range(64)}
    measure, asked = fake_oscillator(frequencies)
    # bank 1 ends at 3.45 GHz and bank 2 starts at 3.5 GHz
    assert loop.coarse_search(measure, 3.46e9, 8)[0] == 15
    assert asked == [7, 15, 23, 16]


def test_silent_divider_is_a_measurement_error():
    assert issubclass(loop.DividerSilent, loop.MeasureError)


def test_start_edges_meet_the_divided_edge_at_the_pfd():
    assert loop.start_edges([1.27e-9], 92e-12) == pytest.approx([1.178e-9])
    assert loop.start_edges([], 92e-12) == []


def test_start_edges_reject_two_edges_or_one_too_early():
    with pytest.raises(loop.MeasureError):
        loop.start_edges([1.2e-9, 3.0e-9], 92e-12)
    with pytest.raises(loop.MeasureError):
        loop.start_edges([0.1e-9], 92e-12)


def test_model_charge_curve_reaches_past_the_step_on_both_sides():
    errors = sorted(loop.MODEL_CHARGE_ERRORS)
    assert errors[0] < -loop.PHASE_STEP and errors[-1] > loop.PHASE_STEP
    assert {-8e-12, 0.0, 8e-12} <= set(errors)


def test_oscillator_deck_skips_plain_newton(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NINT", "28")
    monkeypatch.setenv("SIGNOFF_FRAC", "524289")
    deck = loop.oscillator_fit_deck({"header": "h.spice", "netlist": "n.spice", "vdd": 1.2, "vdd_osc": 1.5,
                                     "temp": 27, "ports": loop.FULL_PORTS}, 41, 0.6, 12e-9)
    assert ".option itl1=1000 noopiter" in deck.splitlines()


def test_bisection_keeps_the_closer_setting_in_both_directions():
    frequencies = [2.0e9 + 30e6 * s for s in range(64)]
    assert loop.bisect_setting(lambda s: frequencies[s], 2.0e9 + 30e6 * 26.4, 64)[0] == 26
    assert loop.bisect_setting(lambda s: frequencies[s], 2.0e9 + 30e6 * 26.6, 64)[0] == 27
    best, measured = loop.bisect_setting(lambda s: frequencies[s], 9.0e9, 8)
    assert best == 7 and set(measured) <= set(range(8))
