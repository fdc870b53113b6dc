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
    times, values = creeping(1.8e9, 0.3, 5e-9, vco.SETTLE + vco.CYCLES / vco.SLOWEST_HZ)
    assert vco.frequency(times, values, vco.SETTLE) == pytest.approx(1.8e9, rel=3e-4)
    with pytest.raises(ValueError, match="moves"):
        vco.frequency(times, values, 2e-9)


def test_too_few_cycles_raise():
    times, values = sine(3e9, 3e-9)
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


def test_overlap_picks_the_worst_pair_in_either_order():
    ranges = {0: (2.40e9, 2.70e9), 1: (2.60e9, 2.90e9), 2: (2.85e9, 3.20e9)}
    # pair 0-1 overlaps 100 MHz on 2.60 GHz, pair 1-2 50 MHz on 2.85 GHz
    expected = 0.05 / 2.85 * 100
    assert vco.overlap_pct(ranges) == pytest.approx(expected)
    swapped = {0: (2.40e9, 2.65e9), 1: (2.60e9, 3.00e9), 2: (2.85e9, 3.20e9)}
    assert vco.overlap_pct(swapped) == pytest.approx(0.05 / 2.60 * 100)
    reordered = {2: (3.20e9, 2.85e9), 0: (2.70e9, 2.40e9), 1: (2.90e9, 2.60e9)}
    assert vco.overlap_pct(reordered) == pytest.approx(expected)


def test_a_gap_is_negative_overlap():
    ranges = {0: (2.4e9, 2.6e9), 1: (2.7e9, 3.0e9)}
    assert vco.overlap_pct(ranges) == pytest.approx(-0.1 / 2.7 * 100)


@pytest.mark.parametrize("ranges", [{}, {0: (2.4e9, 2.6e9)}, {0: (2.4e9, 2.6e9), 1: (float("nan"), 3e9)},
                                    {0: (2.4e9, 2.6e9), 1: (0.0, 0.0)}])
def test_bad_ranges_raise(ranges):
    with pytest.raises(ValueError):
        vco.overlap_pct(ranges)


def test_slope_and_its_errors():
    assert vco.slope([0.35, 0.6, 0.85], [3.3e9, 3.5e9, 3.7e9]) == pytest.approx(0.8e9)
    assert vco.slope([0.35, 0.85], [3.7e9, 3.3e9]) == pytest.approx(-0.8e9)
    with pytest.raises(ValueError):
        vco.slope([0.6], [3e9])
    with pytest.raises(ValueError):
        vco.slope([0.6, 0.6], [3e9, 3.1e9])


def test_loop_band_prefers_the_centred_band():
    ranges = {3: (3.20e9, 3.60e9), 4: (3.40e9, 3.80e9), 5: (3.65e9, 4.0e9)}
    assert vco.candidate_bands(ranges) == [3, 4]
    assert vco.loop_band(ranges, {3: 3.45e9, 4: 3.58e9}) == 4
    assert vco.loop_band(ranges, {3: 3.55e9, 4: 3.61e9}) == 3


def test_loop_band_falls_back_when_no_band_holds_the_loop():
    ranges = {0: (2.4e9, 2.6e9), 1: (2.5e9, 2.9e9)}
    assert vco.candidate_bands(ranges) == [vco.FALLBACK_BAND]
    assert vco.loop_band(ranges, {}) == vco.FALLBACK_BAND


def test_loop_band_without_a_middle_raises():
    ranges = {3: (3.20e9, 3.60e9), 4: (3.40e9, 3.80e9)}
    with pytest.raises(ValueError):
        vco.loop_band(ranges, {4: 3.58e9})


def test_band_step_takes_the_larger_neighbour_and_end():
    ranges = {1: (2.66e9, 3.38e9), 2: (3.05e9, 3.77e9), 3: (3.45e9, 4.14e9)}
    # the upper neighbour's low end is 0.40 GHz away, every other step is smaller
    assert vco.band_step_pct(ranges, 2, 3.46e9) == pytest.approx(0.40 / 3.46 * 100)
    flipped = {1: (2.60e9, 3.30e9), 2: (3.05e9, 3.77e9), 3: (3.45e9, 4.14e9)}
    assert vco.band_step_pct(flipped, 2, 3.46e9) == pytest.approx(0.47 / 3.46 * 100)
    assert vco.band_step_pct(ranges, 3, 3.85e9) == pytest.approx(0.40 / 3.85 * 100)


@pytest.mark.parametrize("ranges, band, reference", [
    ({2: (3.0e9, 3.7e9)}, 2, 3.4e9),
    ({1: (2.6e9, 3.3e9), 2: (3.0e9, 3.7e9)}, 5, 3.4e9),
    ({1: (2.6e9, 3.3e9), 2: (3.0e9, 3.7e9)}, 2, 0.0),
])
def test_band_step_errors(ranges, band, reference):
    with pytest.raises(ValueError):
        vco.band_step_pct(ranges, band, reference)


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
    path.write_text("band;vctrl;f\n0;0.35;2.4\n")
    with pytest.raises(ValueError):
        plot_vco.read_tuning(path)
    path.write_text("band,vctrl,f_ghz\n")
    with pytest.raises(ValueError):
        plot_vco.read_tuning(path)
