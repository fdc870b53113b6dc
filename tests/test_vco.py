import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import plot_vco  # noqa: E402
import vco  # noqa: E402


def sine(hz, stop, steps_per_cycle=50, phase=0.3, amplitude=0.25):
    step = 1 / (hz * steps_per_cycle)
    count = int(stop / step)
    times = [k * step for k in range(count)]
    return times, [amplitude * math.sin(2 * math.pi * hz * t + phase) for t in times]


def test_frequency_of_a_known_sine():
    times, values = sine(3.5625e9, 20e-9)
    assert vco.frequency(times, values, 5e-9) == pytest.approx(3.5625e9, rel=1e-4)


def test_rising_crossings_only():
    times, values = sine(2.0e9, 10e-9, phase=0.0)
    edges = vco.crossings(times, values)
    # rising crossings of sin sit at whole periods, falling ones half a period later
    for edge in edges[1:]:
        cycles = edge * 2.0e9
        assert cycles == pytest.approx(round(cycles), abs=1e-3)


def test_inverted_sine_gives_the_same_frequency_but_shifted_edges():
    times, values = sine(2.5e9, 12e-9, phase=0.0)
    inverted = [-v for v in values]
    assert vco.frequency(times, inverted, 2e-9) == pytest.approx(2.5e9, rel=1e-4)
    first = [t for t in vco.crossings(times, values) if t > 2e-9][0]
    second = [t for t in vco.crossings(times, inverted) if t > 2e-9][0]
    assert abs(second - first) == pytest.approx(0.2e-9, rel=1e-3)


def test_a_chirp_is_not_settled():
    step = 1e-12
    times = [k * step for k in range(20000)]
    phase = 0.0
    values = []
    for t in times:
        phase += 2 * math.pi * (3e9 + 1e17 * t) * step
        values.append(math.sin(phase))
    with pytest.raises(ValueError, match="moves"):
        vco.frequency(times, values, 2e-9)


def creeping(hz, excess_pct, tau, stop, step=2e-12):
    """A sine whose frequency starts excess_pct high and settles with time constant tau."""
    times, values, phase = [], [], 0.0
    for k in range(int(stop / step)):
        t = k * step
        times.append(t)
        values.append(math.sin(phase))
        phase += 2 * math.pi * hz * (1 + excess_pct / 100 * math.exp(-t / tau)) * step
    return times, values


def test_a_settling_ring_is_read_only_after_the_settling_window():
    times, values = creeping(1.8e9, 1.5, 2e-9, vco.SETTLE + vco.RECORD)
    assert vco.frequency(times, values, vco.SETTLE) == pytest.approx(1.8e9, rel=3e-4)
    with pytest.raises(ValueError, match="moves"):
        vco.frequency(times, values, 1e-9)


def test_the_record_window_bounds_the_crossings():
    slow_times, slow_values = sine(2.0e9, 10e-9)
    fast_times, fast_values = sine(3.0e9, 10e-9)
    times = slow_times + [t + 10e-9 for t in fast_times[1:]]
    values = slow_values + fast_values[1:]
    assert vco.frequency(times, values, 1e-9, 9e-9) == pytest.approx(2.0e9, rel=1e-4)
    assert vco.frequency(times, values, 11e-9, 19e-9) == pytest.approx(3.0e9, rel=1e-4)


@pytest.mark.parametrize("record, last", [(vco.RECORD, vco.BANDS - 1), (2.5e-9, vco.BANDS - 1), (3e-9, 2)])
def test_band_windows_follow_the_schedule(record, last):
    windows = vco.windows(None, record, last)
    assert sorted(windows) == list(range(last + 1))
    for band, (start, stop) in windows.items():
        assert stop - start == pytest.approx(record)
        if band:
            # the band bits change after the previous record and settle before this one
            change = vco.SETTLE + (band - 1) * (vco.BAND_SETTLE + record) + record + 4 * vco.EDGE
            assert windows[band - 1][1] < change < start
            assert start - change == pytest.approx(vco.BAND_SETTLE - 4 * vco.EDGE)


@pytest.mark.parametrize("record, last", [(vco.RECORD, vco.BANDS - 1), (2.5e-9, vco.BANDS - 1), (3e-9, 2)])
def test_band_sources_step_through_every_band(record, last):
    high = 1.2

    def level(k, t):
        expression = vco.band_source(k, high, record, last)[len("v = "):].replace("time", repr(t))
        return eval(expression, {"tanh": math.tanh}) if expression != "0" else 0.0

    for band, (start, stop) in vco.windows(None, record, last).items():
        for t in (start, stop):
            bits = [level(k, t) for k in range(3)]
            assert [round(v / high) for v in bits] == [(band >> k) & 1 for k in range(3)]
            assert all(min(abs(v), abs(v - high)) < 1e-3 for v in bits)


def test_record_holds_ten_cycles_of_the_slowest_setting():
    assert vco.record_length(5e9) == pytest.approx(2e-9)
    assert vco.record_length(2e9) == pytest.approx(5e-9)
    # band 1 of bank 0 at 0.35 V at ff_wcs, which eight periods of the bank's top left 5 edges
    assert vco.record_length(1.657e9) * 1.657e9 >= vco.MIN_CYCLES + 1
    for bad in (0.0, -1e9, math.nan, math.inf):
        with pytest.raises(ValueError):
            vco.record_length(bad)


def test_a_record_of_the_slowest_setting_gives_enough_edges():
    for hz in (1.2e9, 1.657e9, 2.5e9):
        record = vco.record_length(hz)
        times, values = sine(hz, vco.SETTLE + record + 1e-9, phase=1.1)
        assert vco.frequency(times, values, vco.SETTLE, vco.SETTLE + record) == pytest.approx(hz, rel=1e-4)


@pytest.mark.parametrize("first, last", [(0, 7), (3, 7), (5, 5), (2, 4)])
def test_sweeps_from_a_first_band(first, last):
    record, high = 3e-9, 1.2
    windows = vco.windows(None, record, last, first)
    assert sorted(windows) == list(range(first, last + 1))
    assert windows[first] == (vco.SETTLE, vco.SETTLE + record)

    def level(k, t):
        expression = vco.band_source(k, high, record, last, first)[len("v = "):].replace("time", repr(t))
        return eval(expression, {"tanh": math.tanh}) if expression != "0" else 0.0

    for band, (start, stop) in windows.items():
        for t in (start, stop):
            assert [round(level(k, t) / high) for k in range(3)] == vco.band_bits(band)
    with pytest.raises(ValueError):
        vco.windows(None, record, 2, 3)


def test_searchable_settings_and_their_neighbours():
    table = table_of({0: (2.3e9, 2.4e9, 2.5e9), 1: (2.5e9, 2.6e9, 2.69e9), 2: (2.6e9, 2.7e9, 2.8e9),
                      3: (3.0e9, 3.2e9, 3.4e9), 4: (3.7e9, 3.8e9, 3.9e9), 5: (3.71e9, 3.9e9, 4.0e9),
                      6: (3.9e9, 4.0e9, 4.1e9)})
    # 2 to 4 touch 2.7 to 3.7 GHz, 1 and 5 are their neighbours
    assert vco.searchable(table) == {1, 2, 3, 4, 5}
    assert vco.searchable(table_of({0: (2.0e9, 2.1e9, 2.2e9)})) == set()


def test_bank_spans_of_settings():
    assert vco.bank_spans({31, 32, 33, 40, 47, 48}) == {3: (7, 7), 4: (0, 1), 5: (0, 7), 6: (0, 0)}
    assert vco.bank_spans(set()) == {}


def test_slowest_falls_back_to_the_low_end():
    points = {vco.VLO: 2.5e9, vco.VHI: 2.9e9}
    assert vco.slowest(points, vco.VMID) == 2.5e9
    assert vco.slowest(points, vco.VHI) == 2.9e9


def test_last_reaching_band_of_each_bank():
    table = table_of({0: (2.5e9, 2.6e9, 2.79e9), 1: (2.6e9, 2.7e9, 2.81e9), 2: (2.7e9, 2.8e9, 2.9e9),
                      9: (3.55e9, 3.7e9, 3.8e9), 10: (3.61e9, 3.75e9, 3.9e9), 11: (3.65e9, 3.8e9, 3.95e9)})
    # bank 0 reaches the range from band 1 on, bank 1 only with band 1
    assert vco.last_reaching_band(table) == {0: 2, 1: 1}
    swapped = table_of({8: (3.61e9, 3.75e9, 3.9e9), 9: (3.55e9, 3.7e9, 3.8e9)})
    assert vco.last_reaching_band(swapped) == {1: 1}
    assert vco.last_reaching_band(table_of({0: (2.0e9, 2.1e9, 2.2e9)})) == {}
    # the ends of the output range count as reached
    assert vco.last_reaching_band(table_of({3: (2.5e9, 2.7e9, 2.8e9), 24: (3.6e9, 3.8e9, 4.0e9)})) == {0: 3, 3: 0}
    with pytest.raises(ValueError):
        vco.last_reaching_band({0: {vco.VLO: 2.9e9}})


def test_bank_bits_and_their_range():
    assert vco.bank_bits(5) == [1, 0, 1]
    assert vco.bank_bits(2) == [0, 1, 0]
    for bank in (-1, 8):
        with pytest.raises(ValueError):
            vco.bank_bits(bank)


def test_band_bits_and_their_range():
    assert vco.band_bits(6) == [0, 1, 1]
    assert vco.band_bits(1) == [1, 0, 0]
    for band in (-1, 8):
        with pytest.raises(ValueError):
            vco.band_bits(band)


def test_single_band_window_follows_the_kick():
    assert vco.windows(5) == {5: (vco.SETTLE, vco.SETTLE + vco.RECORD)}
    assert vco.windows(5, 3e-9) == {5: (vco.SETTLE, vco.SETTLE + 3e-9)}
    with pytest.raises(ValueError):
        vco.windows(8)
    with pytest.raises(ValueError):
        vco.windows(None, vco.RECORD, 8)


def test_time_step_gives_thirty_three_points_a_cycle():
    assert vco.time_step(5e9) == pytest.approx(1 / 165e9)
    assert vco.time_step(2.5e9) == pytest.approx(1 / 82.5e9)
    for bad in (0.0, -1e9, math.nan, math.inf):
        with pytest.raises(ValueError):
            vco.time_step(bad)


def test_run_cost_counts_steps_of_sweeps_and_single_settings():
    sweep = vco.SETTLE + (vco.BANDS - 1) * (vco.BAND_SETTLE + vco.RECORD) + vco.RECORD
    assert vco.run_cost(0, vco.VHI, 4e-12) == pytest.approx(sweep / 4e-12)
    assert vco.run_cost(0, vco.VHI, 8e-12, band=3) == pytest.approx((vco.SETTLE + vco.RECORD) / 8e-12)
    short = vco.SETTLE + 2 * (vco.BAND_SETTLE + 2e-9) + 2e-9
    assert vco.run_cost(0, vco.VMID, 5e-12, record=2e-9, last=2) == pytest.approx(short / 5e-12)


def corner_values(tmp_path):
    return {"vdd": 1.2, "vdd_osc": 1.5, "temp": 27.0, "header": tmp_path / "h.spice",
            "netlist": tmp_path / "n.spice", "dir": tmp_path}


def test_single_band_deck_holds_its_bits_and_stops_early(tmp_path):
    text = vco.deck(corner_values(tmp_path), 5, vco.VMID, tmp_path, "x", 5e-12, -40.0, band=6)
    assert "bb0_in b0_in 0 v = 0\n" in text
    assert "bb1_in b1_in 0 v = 1.2\n" in text
    assert "bb2_in b2_in 0 v = 1.2\n" in text
    assert "vbank0_in bank0_in 0 1.2\n" in text and "vbank1_in bank1_in 0 0\n" in text
    assert ".temp -40" in text
    assert ".option noopiter" in text
    assert f"tran 5e-12 {vco.SETTLE + vco.RECORD:.4g} 0 5e-12" in text
    sweep = vco.deck(corner_values(tmp_path), 5, vco.VMID, tmp_path, "x", 1e-11)
    stop = vco.SETTLE + 7 * (vco.BAND_SETTLE + vco.RECORD) + vco.RECORD
    assert "tanh" in sweep and f"tran 1e-11 {stop:.4g} " in sweep
    short = vco.deck(corner_values(tmp_path), 5, vco.VMID, tmp_path, "x", 1e-11, record=2e-9, last=3)
    assert f"tran 1e-11 {vco.SETTLE + 3 * (vco.BAND_SETTLE + 2e-9) + 2e-9:.4g} " in short
    upper = vco.deck(corner_values(tmp_path), 5, vco.VMID, tmp_path, "x", 1e-11, record=2e-9, last=6, first=4)
    assert f"tran 1e-11 {vco.SETTLE + 2 * (vco.BAND_SETTLE + 2e-9) + 2e-9:.4g} " in upper
    assert "bands 4 to 6" in upper.splitlines()[0]
    with pytest.raises(ValueError):
        vco.deck(corner_values(tmp_path), 5, vco.VMID, tmp_path, "x", 0.0)


def test_deck_loads_vco_buf_as_the_synthesizer_does(tmp_path):
    text = vco.deck(corner_values(tmp_path), 2, vco.VHI, tmp_path, "x", 1e-11)
    # the loads come from the bench's cell netlist, not from the circuits folder
    assert "/circuits/" not in text
    assert "\nxdiv1 vdd 0 op on vdd 0 p c1p c1n m1p m1n div23\n" in text
    assert "\nxout vdd 0 op on clk_out out_buf\n" in text
    assert "xl1a" not in text


def test_run_all_keeps_the_order_of_its_cases(tmp_path, monkeypatch):
    started = []

    def fake(c, folder, bank, vctrl, step, temp=None, band=None, record=vco.RECORD, last=vco.BANDS - 1, first=0):
        started.append(bank)
        return {"case": (bank, band)}

    monkeypatch.setattr(vco, "simulate", fake)
    monkeypatch.setattr(vco, "WORKERS", 1)
    cases = [dict(bank=0, vctrl=vco.VLO, step=2e-11), dict(bank=1, vctrl=vco.VHI, step=1e-11, band=7),
             dict(bank=2, vctrl=vco.VLO, step=5e-12)]
    assert vco.run_all({}, tmp_path, cases) == [{"case": (0, None)}, {"case": (1, 7)}, {"case": (2, None)}]
    assert started == [2, 0, 1]
    assert vco.run_all({}, tmp_path, cases[::-1]) == [{"case": (2, None)}, {"case": (1, 7)}, {"case": (0, None)}]


def test_a_failed_run_fails_run_all(tmp_path, monkeypatch):
    def fake(c, folder, bank, vctrl, step, temp=None, band=None, record=vco.RECORD, last=vco.BANDS - 1, first=0):
        if bank == 1:
            raise vco.spice.SimulationError("deck failed")
        return {}

    monkeypatch.setattr(vco, "simulate", fake)
    with pytest.raises(vco.spice.SimulationError):
        vco.run_all({}, tmp_path, [dict(bank=0, vctrl=vco.VLO, step=1e-11), dict(bank=1, vctrl=vco.VLO, step=1e-11)])


def test_too_few_cycles_raise():
    times, values = sine(3e9, 1.5e-9)
    with pytest.raises(ValueError, match="crossings"):
        vco.frequency(times, values, 0.0)


@pytest.mark.parametrize("times, values", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1e-12, 2e-12], [0.0, 1.0]),
    ([0.0, 1e-12, 1e-12], [-1.0, 1.0, -1.0]),
    ([0.0, 1e-12, 2e-12], [-1.0, float("nan"), 1.0]),
])
def test_garbled_waveforms_raise(times, values):
    with pytest.raises(ValueError):
        vco.crossings(times, values)


def table_of(rows):
    return {s: dict(zip((vco.VLO, vco.VMID, vco.VHI), points)) for s, points in rows.items()}


def test_overlap_picks_the_worst_pair_in_either_order():
    table = table_of({0: (2.40e9, 2.55e9, 2.70e9), 1: (2.60e9, 2.75e9, 2.90e9), 2: (2.85e9, 3.0e9, 3.20e9)})
    # pair 0-1 overlaps 100 MHz on 2.60 GHz, pair 1-2 50 MHz on 2.85 GHz
    assert vco.overlap_pct(table) == pytest.approx(0.05 / 2.85 * 100)
    swapped = table_of({0: (2.40e9, 2.5e9, 2.65e9), 1: (2.60e9, 2.8e9, 3.00e9), 2: (2.85e9, 3.0e9, 3.20e9)})
    assert vco.overlap_pct(swapped) == pytest.approx(0.05 / 2.60 * 100)


def test_a_gap_is_negative_overlap():
    table = table_of({0: (2.4e9, 2.5e9, 2.6e9), 1: (2.7e9, 2.8e9, 3.0e9)})
    assert vco.overlap_pct(table) == pytest.approx(-0.1 / 2.7 * 100)


@pytest.mark.parametrize("table", [{}, {0: {0.35: 2.4e9, 0.85: 2.6e9}},
                                   {0: {0.35: 2.4e9, 0.85: 2.6e9}, 1: {0.35: float("nan"), 0.85: 3e9}},
                                   {0: {0.35: 2.4e9, 0.85: 2.6e9}, 1: {0.35: 0.0, 0.85: 0.0}},
                                   {0: {0.35: 2.4e9, 0.85: 2.6e9}, 1: {0.6: 2.7e9, 0.85: 2.8e9}}])
def test_bad_tables_raise(table):
    with pytest.raises(ValueError):
        vco.overlap_pct(table)


def test_order_errors_count_a_falling_setting_at_either_end():
    table = table_of({0: (2.40e9, 2.5e9, 2.60e9), 1: (2.50e9, 2.6e9, 2.70e9), 2: (2.45e9, 2.7e9, 2.80e9)})
    assert vco.order_errors(table) == 1
    table[2][vco.VHI] = 2.65e9
    assert vco.order_errors(table) == 2
    assert vco.order_errors(table_of({0: (2.4e9, 2.5e9, 2.6e9), 1: (2.5e9, 2.6e9, 2.7e9)})) == 0


def test_usable_settings_sit_in_the_output_range():
    table = table_of({0: (2.6e9, 2.79e9, 2.9e9), 1: (2.7e9, 2.85e9, 3.0e9), 2: (3.4e9, 3.6e9, 3.8e9),
                      3: (3.5e9, 3.61e9, 3.9e9)})
    assert vco.usable(table) == [1, 2]


def test_coarse_step_takes_the_largest_touching_step():
    table = table_of({0: (2.00e9, 2.1e9, 2.20e9), 1: (2.50e9, 2.6e9, 2.70e9), 2: (2.60e9, 2.7e9, 2.75e9),
                      3: (2.70e9, 2.8e9, 2.90e9)})
    # the step from 0 to 1 is 25% but touches no given setting; 2 to 3 at 0.85 V is 5.45%
    assert vco.coarse_step_pct(table, [2, 3]) == pytest.approx(0.15 / 2.75 * 100)
    assert vco.coarse_step_pct(table, [1]) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        vco.coarse_step_pct(table, [7])


def test_fine_halves_and_their_margin():
    points = {vco.VLO: 3.0e9, vco.VMID: 3.2e9, vco.VHI: 3.3e9}
    low, high = vco.fine_halves_pct(points)
    assert low == pytest.approx(0.2 / 3.2 * 100)
    assert high == pytest.approx(0.1 / 3.2 * 100)
    table = {5: points, 6: {vco.VLO: 3.1e9, vco.VMID: 3.25e9, vco.VHI: 3.6e9}}
    quarter = 31.25e6
    margin_low, margin_high = vco.fine_margins_pct(table, [5, 6], 2.0, -1.5)
    # setting 6 has the smaller lower half, setting 5 the smaller upper half
    assert margin_low == pytest.approx(0.15 / 3.25 * 100 - (1.0 + 1.5 + quarter / 3.25e9 * 100))
    assert margin_high == pytest.approx(high - (1.0 + 1.5 + quarter / 3.2e9 * 100))
    swapped = {5: table[6], 6: table[5]}
    assert vco.fine_margins_pct(swapped, [5, 6], 2.0, -1.5) == pytest.approx((margin_low, margin_high))
    # the drift counts by its size, whatever its sign
    assert vco.fine_margins_pct(table, [5, 6], 2.0, 1.5) == pytest.approx((margin_low, margin_high))
    with pytest.raises(ValueError):
        vco.fine_margins_pct(table, [], 2.0, 1.0)
    with pytest.raises(ValueError):
        vco.fine_halves_pct({vco.VLO: 3.0e9, vco.VHI: 3.3e9})


def test_drift_and_its_worst():
    assert vco.drift_pct(3.3e9, 3.0e9) == pytest.approx(-0.3 / 3.15 * 100)
    assert vco.drift_pct(3.0e9, 3.3e9) == pytest.approx(0.3 / 3.15 * 100)
    assert vco.worst_drift([1.0, -2.5, 2.0]) == -2.5
    assert vco.worst_drift([-2.0, 2.5, 1.0]) == 2.5
    with pytest.raises(ValueError):
        vco.worst_drift([])
    with pytest.raises(ValueError):
        vco.drift_pct(0.0, 3e9)


def test_nearest_setting_by_its_middle():
    table = table_of({3: (3.2e9, 3.45e9, 3.6e9), 4: (3.4e9, 3.58e9, 3.8e9)})
    assert vco.nearest(table, 3.5625e9) == 4
    assert vco.nearest(table, 3.5e9) == 3
    with pytest.raises(ValueError):
        vco.nearest({0: {vco.VLO: 2e9, vco.VHI: 2.2e9}}, 3e9)


def test_slope_and_its_errors():
    assert vco.slope([0.35, 0.6, 0.85], [3.3e9, 3.5e9, 3.7e9]) == pytest.approx(0.8e9)
    assert vco.slope([0.35, 0.85], [3.7e9, 3.3e9]) == pytest.approx(-0.8e9)
    with pytest.raises(ValueError):
        vco.slope([0.6], [3e9])
    with pytest.raises(ValueError):
        vco.slope([0.6, 0.6], [3e9, 3.1e9])


def test_tuning_csv_round_trip(tmp_path):
    table = {0: {0.85: 2.6e9, 0.35: 2.4e9}, 1: {0.35: 2.55e9, 0.6: 2.7e9, 0.85: 2.8e9}}
    path = tmp_path / "tuning.csv"
    vco.write_tuning(path, table)
    curves = plot_vco.read_tuning(path)
    assert curves[0] == [(0.35, 2.4), (0.85, 2.6)]
    assert curves[1] == [(0.35, 2.55), (0.6, 2.7), (0.85, 2.8)]
    out = tmp_path / "tuning.png"
    plot_vco.plot(out, [path], ["typ"])
    assert 0 < out.stat().st_size < 100_000


def test_garbled_csv_raises(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("setting;vctrl;f\n0;0.35;2.4\n")
    with pytest.raises(ValueError):
        plot_vco.read_tuning(path)
    path.write_text("setting,vctrl,f_ghz\n")
    with pytest.raises(ValueError):
        plot_vco.read_tuning(path)


def test_swept_banks_stop_one_past_the_range():
    tops = {0: 2.5e9, 1: 3.0e9, 2: 3.5e9, 3: 3.9e9, 4: 4.4e9, 5: 5.0e9, 6: 5.6e9, 7: 6.2e9}
    assert vco.swept_banks(tops) == [0, 1, 2, 3, 4]


def test_swept_banks_every_bank_when_the_range_is_reached_late():
    tops = {0: 1.5e9, 1: 1.9e9, 2: 2.3e9, 3: 2.7e9, 4: 3.0e9, 5: 3.3e9, 6: 3.5e9, 7: 3.7e9}
    assert vco.swept_banks(tops) == list(range(8))
    tops[7] = 3.5e9
    assert vco.swept_banks(tops) == list(range(8))


def test_swept_banks_first_bank_already_in_range():
    tops = {bank: 3.7e9 + bank * 0.4e9 for bank in range(8)}
    assert vco.swept_banks(tops) == [0, 1]


def test_swept_banks_reject_missing_or_bad_probes():
    with pytest.raises(ValueError):
        vco.swept_banks({0: 3e9, 2: 4e9})
    with pytest.raises(ValueError):
        vco.swept_banks({0: 3e9, 1: float("nan")})


def test_trim_bits_of_the_reset_code():
    assert vco.spice.trim_bits() == {"t0": 0, "t1": 0, "t2": 0, "t3": 1}
    assert vco.spice.trim_bits(5) == {"t0": 1, "t1": 0, "t2": 1, "t3": 0}
    for code in (-1, 16):
        with pytest.raises(ValueError):
            vco.spice.trim_bits(code)


def test_window_threshold_in_either_direction():
    inputs = [0.3 + 0.01 * k for k in range(61)]
    falling = [1.2 if x < 0.455 else 0.0 for x in inputs]
    rising = [0.0 if x < 0.755 else 1.2 for x in inputs]
    assert vco.threshold(inputs, falling, 0.6, -1) == pytest.approx(0.455, abs=1e-9)
    assert vco.threshold(inputs, rising, 0.6, +1) == pytest.approx(0.755, abs=1e-9)
    with pytest.raises(ValueError):
        vco.threshold(inputs, rising, 0.6, -1)


def test_trim_run_steps_each_bit_between_codes():
    text = vco.trim_source(3, 1.2, (7, 8, 9))
    assert text.startswith("v = ") and text.count("tanh") == 1
    with pytest.raises(ValueError):
        vco.trim_source(0, 1.2, (8, 16))
