import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sampler  # noqa: E402
from sampler import MeasureError  # noqa: E402

VDD = 1.2


def edge_wave(edges, stop, step=1e-12, rise=20e-12):
    """Samples of a 0 to VDD signal with linear edges; edges are (time, level after) pairs."""
    times = [i * step for i in range(int(round(stop / step)) + 1)]
    values = []
    for t in times:
        level = 0.0
        for when, after in edges:
            if t >= when + rise:
                level = after
            elif t > when:
                before = level
                level = before + (after - before) * (t - when) / rise
        values.append(level)
    return times, values


def square_wave(period, high, cycles, step=1e-12):
    edges = []
    for k in range(cycles):
        edges += [(k * period, VDD), (k * period + high, 0.0)]
    return edge_wave(edges, cycles * period, step, rise=10e-12)


# crossings and duty

def test_crossing_at_half_of_linear_edge():
    times, values = edge_wave([(100e-12, VDD)], 300e-12, rise=40e-12)
    found = sampler.crossings(times, values, VDD / 2, +1)
    assert found == pytest.approx([120e-12], abs=1e-15)
    assert sampler.crossings(times, values, VDD / 2, -1) == []


def test_crossing_direction_and_start():
    times, values = edge_wave([(100e-12, VDD), (300e-12, 0.0)], 500e-12)
    assert sampler.crossings(times, values, VDD / 2, -1) == pytest.approx([310e-12], abs=1e-15)
    assert sampler.crossings(times, values, VDD / 2, +1, start=200e-12) == []


@pytest.mark.parametrize("high", [0.3, 0.5, 0.7])
def test_duty_known_answer(high):
    period = 280e-12
    times, values = square_wave(period, high * period, 8)
    assert sampler.duty(times, values, VDD / 2, 0.0) == pytest.approx(high, abs=0.002)


def test_duty_of_inverted_wave_is_the_complement():
    period = 280e-12
    times, values = square_wave(period, 0.3 * period, 8)
    inverted = [VDD - v for v in values]
    assert sampler.duty(times, inverted, VDD / 2, 0.0) == pytest.approx(0.7, abs=0.002)


def test_duty_needs_whole_cycles():
    times, values = square_wave(280e-12, 140e-12, 1)
    with pytest.raises(MeasureError):
        sampler.duty(times, values, VDD / 2, 0.0)


def test_duty_rejects_a_flat_wave():
    times = [i * 1e-12 for i in range(1000)]
    with pytest.raises(MeasureError):
        sampler.duty(times, [0.0] * len(times), VDD / 2, 0.0)


def test_unequal_columns_raise():
    with pytest.raises(MeasureError):
        sampler.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# decisions and bracket

def test_decision_levels():
    times, values = edge_wave([(1e-9, VDD)], 2e-9)
    assert sampler.decision(times, values, VDD, 0.5e-9) == 0
    assert sampler.decision(times, values, VDD, 1.5e-9) == 1
    with pytest.raises(MeasureError):
        sampler.decision(times, values, VDD, 1e-9 + 10e-12)
    with pytest.raises(MeasureError):
        sampler.decision(times, values, VDD, 3e-9)


def test_flip_bracket_known_answer_in_any_order():
    spacings = [-5.0, -1.0, 0.5, 2.0, 4.0]
    decisions = [0, 0, 0, 1, 1]
    assert sampler.flip_bracket(spacings, decisions) == (0.5, 2.0)
    assert sampler.flip_bracket(spacings[::-1], decisions[::-1]) == (0.5, 2.0)


def test_flip_bracket_rejects_swapped_sign():
    with pytest.raises(MeasureError):
        sampler.flip_bracket([-2.0, -1.0, 1.0, 2.0], [1, 1, 0, 0])


@pytest.mark.parametrize("spacings, decisions", [
    ([-2.0, -1.0, 1.0, 2.0], [0, 1, 0, 1]),
    ([-2.0, 2.0], [0, 0]),
    ([-2.0, 2.0], [0]),
    ([1.0], [1]),
    ([-2.0, 2.0], [0, 2]),
])
def test_flip_bracket_garbled(spacings, decisions):
    with pytest.raises(MeasureError):
        sampler.flip_bracket(spacings, decisions)


# one sampler copy

def sampler_copy(spacing_ps, preset, delay=400e-12, flip=True):
    """Waveforms of one copy with d rising at the test edge and clk spacing_ps later."""
    test = sampler.TEST_EDGE
    clk_edge = test + spacing_ps * 1e-12
    stop = sampler.STOP
    d = edge_wave([(test - 10e-12, VDD)], stop, rise=20e-12)
    clk = edge_wave([(clk_edge - 10e-12, VDD)], stop, rise=20e-12)
    result = (1 - preset) if flip else preset
    early_edges = [(0.0, float(preset) * VDD)]
    if result != preset:
        early_edges.append((clk_edge + delay - 10e-12, result * VDD))
    early = edge_wave(early_edges, stop, rise=20e-12)
    return d[0], d[1], clk[1], early[1]


@pytest.mark.parametrize("spacing_ps, preset", [(3.0, 0), (-3.0, 1)])
def test_sampler_result_both_orders(spacing_ps, preset):
    times, d, clk, early = sampler_copy(spacing_ps, preset, delay=400e-12)
    result = sampler.sampler_result(times, d, clk, early, VDD, preset)
    assert result["spacing_ps"] == pytest.approx(spacing_ps, abs=0.01)
    assert result["early"] == 1 - preset
    assert result["delay"] == pytest.approx(400e-12, abs=0.1e-12)


def test_sampler_result_without_a_change():
    times, d, clk, early = sampler_copy(3.0, 1, flip=False)
    result = sampler.sampler_result(times, d, clk, early, VDD, 1)
    assert result["early"] == 1
    assert result["delay"] is None


def test_sampler_result_wrong_preset_raises():
    times, d, clk, early = sampler_copy(3.0, 0)
    with pytest.raises(MeasureError):
        sampler.sampler_result(times, d, clk, early, VDD, 1)


def test_sampler_result_missing_clock_edge_raises():
    times, d, clk, early = sampler_copy(3.0, 0)
    with pytest.raises(MeasureError):
        sampler.sampler_result(times, d, [0.0] * len(times), early, VDD, 0)


# power

def test_average_power_known_answer():
    times = [i * 1e-12 for i in range(1001)]
    current = [2e-3 if (i // 100) % 2 else 0.0 for i in range(1001)]
    power = sampler.average_power(times, current, VDD, 0.0, 1e-9)
    assert power == pytest.approx(VDD * 1e-3, rel=0.01)


def test_average_power_window_outside_raises():
    times = [i * 1e-12 for i in range(11)]
    with pytest.raises(MeasureError):
        sampler.average_power(times, [1e-3] * 11, VDD, 0.0, 20e-12)
    with pytest.raises(MeasureError):
        sampler.average_power(times, [1e-3] * 11, VDD, 5e-12, 5e-12)


def test_average_power_is_not_nan():
    times = [i * 1e-12 for i in range(11)]
    assert not math.isnan(sampler.average_power(times, [1e-3] * 11, VDD, 0.0, 10e-12))


# worst delay

def result(spacing_ps, early, delay):
    return {"spacing_ps": spacing_ps, "early": early, "delay": delay}


def test_worst_delay_in_both_orders():
    above = (result(0.1, 1, 300e-12), result(0.1, 1, None))
    below = (result(-0.1, 0, None), result(-0.1, 0, 700e-12))
    assert sampler.worst_delay([above, below]) == pytest.approx(700e-12)
    assert sampler.worst_delay([below, above]) == pytest.approx(700e-12)


def test_worst_delay_takes_the_copy_that_changed():
    pair = (result(0.1, 1, 300e-12), result(0.1, 1, 900e-12))
    assert sampler.worst_delay([pair]) == pytest.approx(300e-12)


def test_worst_delay_rejects_a_decision_that_follows_the_preset():
    with pytest.raises(MeasureError):
        sampler.worst_delay([(result(0.0, 0, None), result(0.0, 1, None))])


def test_worst_delay_needs_a_change():
    with pytest.raises(MeasureError):
        sampler.worst_delay([(result(0.1, 1, None), result(0.1, 1, None))])
    with pytest.raises(MeasureError):
        sampler.worst_delay([])


# deck

def gate_drivers(deck):
    """Output node -> (kit cell, input nodes) of every kit gate in a deck."""
    drivers = {}
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and fields[-1].startswith("sg13g2_"):
            cell, nodes = fields[-1], fields[1:-1]
            if cell.startswith(("sg13g2_inv_", "sg13g2_nand2_")):
                assert nodes[0] not in drivers, f"{nodes[0]} has two drivers"
                drivers[nodes[0]] = (cell, nodes[1:-2])
    return drivers


def held_high(node, drivers):
    if node == "vdd":
        return True
    cell, inputs = drivers.get(node, ("", []))
    return cell.startswith("sg13g2_nand2_") and "0" in inputs


def source_path(node, source, drivers):
    """Cells from a source node to node, checking that every side input of a nand is held high."""
    cells = []
    while node != source:
        cell, inputs = drivers[node]
        if cell.startswith("sg13g2_nand2_"):
            path = [n for n in inputs if not held_high(n, drivers)]
            assert len(path) == 1, f"{node}: nand inputs {inputs} not one signal and one high"
            node = path[0]
        else:
            node = inputs[0]
        cells.append(cell)
    return cells[::-1]


def test_clk_driven_as_the_dtc_output_gate():
    c = {"header": "header.spice", "netlist": "cells.spice", "vdd": VDD}
    deck = sampler.sampler_deck(c, [(0.0, 1), (15.0, 0)], "wave.txt")
    assert "mux2" not in deck
    drivers = gate_drivers(deck)
    for k in range(2):
        clk = source_path(f"clk{k}", f"cs{k}", drivers)
        assert clk == ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_nand2_2", "sg13g2_nand2_2"]
        assert len(clk) % 2 == 0
        _, (sel1, sel2) = drivers[f"clk{k}"]
        assert drivers[sel1][0] == "sg13g2_nand2_2"
        assert drivers[sel2][0] == "sg13g2_nand2_1" and held_high(sel2, drivers)
        assert source_path(f"d{k}", f"ds{k}", drivers) == ["sg13g2_inv_2", "sg13g2_inv_4"]
        assert f"ccw{k} clk{k} 0 10f" in deck
        assert any(line.startswith(f"xpfd{k} ") and f" clk{k} " in line for line in deck.splitlines())
        assert any(line.startswith(f"xs{k} ") and f" clk{k} d{k} early{k} " in line for line in deck.splitlines())


# trim

def test_trim_lines_offset_binary():
    lines, pins = sampler.trim_lines(2, 16)
    assert pins.split() == [f"trim2_{bit}" for bit in range(5)]
    assert [line.split()[0] for line in lines if " code_hi " in line] == ["xt2_4"]
    lines, _ = sampler.trim_lines(0, 5)
    assert [line.split()[0] for line in lines if " code_hi " in line] == ["xt0_0", "xt0_2"]
    with pytest.raises(ValueError):
        sampler.trim_lines(0, 32)


def test_trim_steps_known_answer():
    delays = [100e-12 + 1.5e-12 * code for code in range(32)]
    steps = sampler.trim_steps(delays)
    assert len(steps) == 31
    assert sum(steps) == pytest.approx(46.5e-12)
    assert min(steps) == pytest.approx(1.5e-12)


def test_trim_steps_show_a_reversal():
    delays = [100e-12 + 1.5e-12 * code for code in range(32)]
    delays[16] = delays[15] - 0.2e-12
    assert min(sampler.trim_steps(delays)) == pytest.approx(-0.2e-12)
    assert min(sampler.trim_steps(list(delays))) < 0


def test_trim_steps_need_every_code():
    with pytest.raises(sampler.MeasureError):
        sampler.trim_steps([0.0] * 31)


# threshold search

def fake_sampler(threshold_ps, skew_ps, runs):
    """Copies that turn early for spacings above the threshold, their clock skewed."""
    def run(c, cases, name):
        runs.append((name, len(cases)))
        results = []
        for nominal, preset in cases:
            spacing = nominal + skew_ps
            results.append({"spacing_ps": spacing, "early": int(spacing > threshold_ps), "delay": 1e-10})
        return results, 1e-5
    return run


@pytest.mark.parametrize("threshold_ps, skew_ps", [(1.23, 18.0), (-2.9, -7.0)])
def test_search_threshold_refines_with_the_given_copies(monkeypatch, threshold_ps, skew_ps):
    runs = []
    monkeypatch.setattr(sampler, "run_sampler", fake_sampler(threshold_ps, skew_ps, runs))
    found, skew, _ = sampler.search_threshold({}, 0.4, 6)
    assert found == pytest.approx(threshold_ps, abs=0.2)
    assert skew == pytest.approx(skew_ps)
    assert runs[0] == ("sweep", len(sampler.SWEEP_PS))
    assert all(count == 6 for _, count in runs[1:])
    assert 2 <= len(runs) <= 3

    runs.clear()
    found, _, _ = sampler.search_threshold({})
    assert found == pytest.approx(threshold_ps, abs=sampler.RESOLUTION_PS / 2)
    assert all(count == sampler.COPIES for _, count in runs[1:])


def test_search_threshold_fails_short_of_its_resolution(monkeypatch):
    monkeypatch.setattr(sampler, "run_sampler", fake_sampler(1.23, 0.0, []))
    with pytest.raises(MeasureError, match="still between"):
        sampler.search_threshold({}, 1e-9, 1)
