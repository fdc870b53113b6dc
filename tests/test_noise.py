import math

import numpy as np
import pytest

from model import noise
from model.loopgain import ADOPTED
from model.pump_code import DESIGN_GAIN

PERIOD = 340e-12


def ring_crossings(count, kicks):
    """Crossings of a ring whose later crossings move by shift after each (time, shift) kick."""
    times = np.arange(count) * PERIOD + 1e-9
    for at, shift in kicks:
        times[times > at] += shift
    return times


# impulse sensitivity from kicks

@pytest.mark.parametrize("shifts", [(0.4e-12, -0.1e-12), (-0.1e-12, 0.4e-12)])
def test_kick_shift_and_phase(shifts):
    kicks = [(1e-9 + 10.25 * PERIOD, shifts[0]), (1e-9 + 20.75 * PERIOD, shifts[1])]
    times = ring_crossings(40, kicks)
    phases, found = noise.kick_shifts(times, [at for at, _ in kicks])
    # the second kick's phase counts from the crossing that the first one moved
    assert phases == pytest.approx([0.25, 0.75 - shifts[0] / PERIOD], abs=1e-6)
    assert found == pytest.approx(shifts, abs=1e-16)


def test_kick_on_a_crossing_fits_before_its_pulse():
    # the crossing 1 ps before the kick's centre has already been moved by the pulse
    at = 1e-9 + 10 * PERIOD + 1e-12
    times = ring_crossings(40, [(at - 3e-12, 0.3e-12)])
    phases, found = noise.kick_shifts(times, [at], guard=4e-12)
    assert found == pytest.approx([0.3e-12], abs=1e-16)
    assert phases[0] == pytest.approx(1e-12 / PERIOD, abs=1e-3)


def test_kick_without_room_fails():
    times = ring_crossings(12, [])
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(times, [times[1] + 1e-12])
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(times[::-1], [times[6]])
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(np.array([1.0, np.nan] * 8), [0.5])


def test_phase_gap_across_the_wrap():
    assert noise.phase_gap(np.arange(24) / 24) == pytest.approx(1 / 24)
    assert noise.phase_gap([0.9, 0.1, 0.5]) == pytest.approx(0.4)
    # phases bunched into the first 0.58 of the cycle leave 0.4 open
    assert noise.phase_gap(np.linspace(0.02, 0.58, 23).tolist() + [0.98]) == pytest.approx(0.4)
    with pytest.raises(noise.NoiseError):
        noise.phase_gap([0.5])
    with pytest.raises(noise.NoiseError):
        noise.phase_gap([0.1, math.nan])


def test_periodic_interpolation_wraps():
    assert noise.periodic([0.1, 0.6], [1.0, 3.0], 0.85) == pytest.approx(2.0)
    assert noise.periodic([0.1, 0.6], [1.0, 3.0], 0.35) == pytest.approx(2.0)
    assert noise.periodic([0.1, 0.6], [1.0, 3.0], 1.1) == pytest.approx(1.0)


# ring phase noise

def test_ring_constant_sensitivity_white_noise():
    f = np.array([1e5, 1e6, 1e7])
    phase = np.linspace(0, 1, 8, endpoint=False)
    h, white = 2e9, 1e-22
    psd = noise.ring_phase_psd(f, 3e9, phase, np.full(8, h), phase, np.full((3, 8), white), np.full(8, white), 6)
    expected = 6 * (2 * math.pi * 3e9 * h) ** 2 * white / (2 * math.pi * f) ** 2
    assert psd == pytest.approx(expected, rel=1e-9)
    assert psd[0] / psd[1] == pytest.approx(100.0)


def test_ring_mean_free_sensitivity_folds_white_noise_only():
    f = np.array([1e6])
    phase = np.linspace(0, 1, 64, endpoint=False)
    h = 2e9 * np.sin(2 * np.pi * phase)
    white = 1e-22
    psd = noise.ring_phase_psd(f, 3e9, phase, h, phase, np.full((1, 64), 1e-18), np.full(64, white), 1)
    expected = (2 * math.pi * 3e9) ** 2 * (2e9) ** 2 / 2 * white / (2 * math.pi * 1e6) ** 2
    assert psd[0] == pytest.approx(expected, rel=0.01)


def test_ring_table_shape_checked():
    phase = np.linspace(0, 1, 4, endpoint=False)
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_psd([1e6, 2e6], 3e9, phase, np.ones(4), phase, np.ones((3, 4)), np.ones(4), 6)
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_psd([1e6], 3e9, phase, np.ones(4), phase, -np.ones((1, 4)), np.ones(4), 6)


# loop shaping

def test_loop_passes_detector_noise_in_band_and_rejects_it_outside():
    low, high = noise.lowpass([1e4, 100e6], DESIGN_GAIN, ADOPTED)
    assert low == pytest.approx(1.0, abs=0.01)
    assert high < 1e-3
    inside, outside = noise.highpass([1e4, 100e6], DESIGN_GAIN, ADOPTED)
    assert inside < 1e-4
    assert outside == pytest.approx(1.0, abs=0.05)


def test_resistor_transfer_at_low_frequency():
    transfer = noise.resistor_vctrl([1.0], ADOPTED)
    total = ADOPTED.c1 + ADOPTED.c2 + ADOPTED.c3
    assert abs(transfer["r1"][0]) == pytest.approx(ADOPTED.c1 / total, rel=1e-3)
    assert abs(transfer["r3"][0]) == pytest.approx(1 - ADOPTED.c3 / total, rel=1e-3)


def test_pump_timing_scales_with_duty_and_gain():
    base = noise.pump_timing_psd(1e-22, 0.03, 100e-6)
    assert base == pytest.approx(0.03 * 1e-22 * (8e-9 / 100e-6) ** 2)
    assert noise.pump_timing_psd(1e-22, 0.03, 200e-6) == pytest.approx(base / 4)
    with pytest.raises(noise.NoiseError):
        noise.pump_timing_psd(1e-22, 0.0, 100e-6)


def test_edge_jitter_round_trip():
    sigma = 0.5e-12
    psd = noise.edge_timing_psd(sigma)
    assert math.sqrt(psd * 62.5e6) == pytest.approx(sigma)


# edge timing from a stage's noise

def test_edge_jitter_divides_by_the_slope():
    # 0.6 V at 30 V/ns is a 20 ps window on 3.33 fF
    sigma = noise.edge_jitter(1e-22, 1e-4, 0.6, 3e10)
    assert sigma == pytest.approx(math.sqrt(1e-22 * 20e-12 / 2) / 1e-4, rel=1e-9)
    assert sigma == pytest.approx(3.1623e-13, rel=1e-4)
    # twice the drive at the same slope is twice the capacitance: half the noise voltage
    assert noise.edge_jitter(1e-22, 2e-4, 0.6, 3e10) == pytest.approx(sigma / 2, rel=1e-9)
    # twice the slope halves the window and the capacitance, and divides once more
    assert noise.edge_jitter(1e-22, 1e-4, 0.6, 6e10) == pytest.approx(sigma / math.sqrt(2), rel=1e-9)


def test_falling_edge_matches_rising_edge():
    assert noise.edge_jitter(1e-22, -1e-4, -0.6, -3e10) == pytest.approx(noise.edge_jitter(1e-22, 1e-4, 0.6, 3e10))


def test_output_conductance_settles_the_noise():
    # 2 g / C times the window is 12, so the node holds S / (4 g C) of noise voltage
    sigma = noise.edge_jitter(1e-22, 1e-4, 0.6, 1e10, conductance=1e-3)
    assert sigma == pytest.approx(math.sqrt(1e-22 / (4 * 1e-3 * 1e-14)) / 1e10, rel=1e-4)
    assert noise.edge_jitter(1e-22, 1e-4, 0.6, 3e10, conductance=1e-15) == \
        pytest.approx(noise.edge_jitter(1e-22, 1e-4, 0.6, 3e10), rel=1e-9)


def test_edge_against_its_drive_fails():
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(1e-22, -1e-4, 0.6, 3e10)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(1e-22, 1e-4, -0.6, 3e10)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(math.nan, 1e-4, 0.6, 3e10)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(1e-22, 1e-4, 0.6, 0.0)


def test_stage_timing_holds_white_and_slow_noise():
    white = noise.stage_timing_psd(np.full(3, 1e-22), 1e-22, 1e-4, 0.6, 3e10)
    assert white == pytest.approx(np.full(3, noise.edge_timing_psd(noise.edge_jitter(1e-22, 1e-4, 0.6, 3e10))))
    # a slow current of 1e-21 A^2/Hz above white moves the 20 ps window's charge over 100 uA
    slow = noise.stage_timing_psd(np.array([1.1e-21, 1e-22]), 1e-22, 1e-4, 0.6, 3e10)
    assert slow[0] - slow[1] == pytest.approx(1e-21 * (20e-12 / 1e-4) ** 2, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.stage_timing_psd(np.array([-1e-22]), 1e-22, 1e-4, 0.6, 3e10)


# integration

def test_integral_of_flat_and_falling_spectra():
    f = np.geomspace(1e3, 1e8, 11)
    assert noise.integrate(f, np.full(11, 1e-12)) == pytest.approx(1e-12 * (62.5e6 - 10e3), rel=1e-3)
    falling = 1e-6 / f**2
    assert noise.integrate(f, falling) == pytest.approx(1e-6 * (1 / 10e3 - 1 / 62.5e6), rel=1e-3)


def test_integral_needs_the_whole_band():
    f = np.geomspace(1e5, 1e8, 11)
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, np.ones(11))
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.geomspace(1e3, 1e8, 11), np.full(11, np.nan))


def test_record_variance_of_a_tone_in_and_out_of_band():
    n = np.arange(2**16)
    inside = 0.01 * np.sin(2 * np.pi * 1.234e6 * n * 8e-9)
    assert noise.record_variance(inside) == pytest.approx(0.01**2 / 2, rel=0.02)
    slow = np.arange(2**17)
    beyond_band = 0.01 * np.sin(2 * np.pi * 2e3 * slow * 8e-9)
    assert noise.record_variance(beyond_band) < 0.01 * 0.01**2 / 2


def test_record_variance_refuses_short_records():
    with pytest.raises(noise.NoiseError):
        noise.record_variance(np.zeros(1000))
    with pytest.raises(noise.NoiseError):
        noise.record_variance(np.full(2**16, np.nan))


def test_jitter_of_one_radian():
    assert noise.jitter_s(1.0, 1 / (2 * math.pi)) == pytest.approx(1.0)


@pytest.mark.parametrize("cases", [{0.35: 2.0e-23, 0.6: 1.5e-23, 0.85: 1.9e-23},
                                   {0.85: 1.9e-23, 0.6: 2.1e-23, 0.35: 2.0e-23}])
def test_worst_case_in_either_order(cases):
    key = max(cases, key=cases.get)
    assert noise.worst(cases) == (key, cases[key])
    assert noise.worst(dict(reversed(list(cases.items())))) == (key, cases[key])


@pytest.mark.parametrize("cases", [{}, {0.35: math.nan, 0.6: 1e-23}, {0.35: -1e-23}, {0.6: "1e-23"}])
def test_worst_case_of_garbled_cases_fails(cases):
    with pytest.raises(noise.NoiseError):
        noise.worst(cases)


def test_reference_current_noise_through_the_ring_gain():
    # 1 pA/rtHz through 20 MHz/uA is 20 Hz/rtHz of frequency noise, 20/f rad/rtHz of phase
    f = np.array([1e4, 1e6, 1e8])
    psd = noise.vctrl_phase_psd(f, np.full(3, 1e-24), 20e12, DESIGN_GAIN, ADOPTED)
    assert psd == pytest.approx((20.0 / f) ** 2 * noise.highpass(f, DESIGN_GAIN, ADOPTED), rel=1e-9)
    assert psd[-1] == pytest.approx(4e-14, rel=0.05)


# the jitter bench

def jitter_bench():
    import importlib
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    return importlib.import_module("jitter")


# edges of the reference path

def ramp(times, start, stop, low, high):
    return np.interp(times, [start, stop], [low, high])


def test_edge_events_follow_the_path():
    bench = jitter_bench()
    times = np.arange(0, 2e-9, 1e-12)
    waves = {
        "a": ramp(times, 0.4e-9, 0.5e-9, 0.0, 1.2),
        "b": ramp(times, 0.4e-9, 0.6e-9, 1.2, 0.0),
        "c": ramp(times, 0.6e-9, 0.7e-9, 0.0, 1.2),
    }
    events = bench.edge_events(times, waves, [["a", "b", "c"]], 0.6, 0.0)
    assert [event["node"] for event in events] == ["b", "c"]
    assert events[0]["time"] == pytest.approx(0.5e-9)
    assert events[0]["slope"] == pytest.approx(-6e9, rel=1e-6)
    # b has fallen 0.3 V by the time a crosses, so it swings 0.3 V more to its crossing
    assert events[0]["swing"] == pytest.approx(-0.3, abs=1e-6)
    assert events[1]["time"] == pytest.approx(0.65e-9)
    assert events[1]["swing"] == pytest.approx(0.6, abs=1e-6)
    assert events[1]["values"]["b"] == pytest.approx(0.0, abs=1e-9)


def test_node_timed_by_its_receiver():
    bench = jitter_bench()
    times = np.arange(0, 3e-9, 1e-12)
    waves = {
        "run": ramp(times, 0.4e-9, 0.45e-9, 0.0, 1.2),
        "x": ramp(times, 0.45e-9, 2.45e-9, 0.9, 0.1),
        "r": ramp(times, 1.4e-9, 1.6e-9, 0.0, 1.2),
    }
    events = bench.edge_events(times, waves, [["run", "x", "r"]], 0.6, 0.0, {"x": "r"})
    # x is taken where r crosses, and both swing from where they stood as run crossed
    assert events[0]["time"] == pytest.approx(1.5e-9)
    assert events[0]["slope"] == pytest.approx(-0.4e9, rel=1e-6)
    assert events[0]["swing"] == pytest.approx(-0.42, abs=1e-6)
    assert events[1]["swing"] == pytest.approx(0.6, abs=1e-6)


def test_edge_that_never_crosses_fails():
    bench = jitter_bench()
    times = np.arange(0, 1e-9, 1e-12)
    waves = {"a": ramp(times, 0.2e-9, 0.3e-9, 0.0, 1.2), "b": np.full(times.size, 1.2)}
    with pytest.raises(ValueError, match="b does not cross"):
        bench.edge_events(times, waves, [["a", "b"]], 0.6, 0.0)


@pytest.mark.parametrize("slopes", [(8e9, -2e9), (2e9, -8e9)])
def test_differential_stage_takes_the_difference(slopes):
    bench = jitter_bench()
    times = np.arange(0, 2e-9, 1e-12)
    clock = ramp(times, 0.2e-9, 0.3e-9, 0.5, 0.9)
    # the sides cross each other at 1 ns, whatever their own slopes
    waves = {
        "clkp": clock,
        "clkn": 1.4 - clock,
        "qp": 0.7 + slopes[0] * (times - 1e-9),
        "qn": 0.7 + slopes[1] * (times - 1e-9),
    }
    events = bench.edge_events(times, waves, [["clkp", "qp"]], 0.6, 0.0, pairs={"clkp": "clkn", "qp": "qn"})
    assert [(event["node"], event["partner"]) for event in events] == [("qp", "qn")]
    assert events[0]["time"] == pytest.approx(1e-9, abs=1e-14)
    assert events[0]["slope"] == pytest.approx(slopes[0] - slopes[1], rel=1e-6)
    # the clock's own crossing at 0.25 ns starts the swing of the difference
    assert events[0]["swing"] == pytest.approx((slopes[0] - slopes[1]) * 0.75e-9, rel=1e-6)
    assert events[0]["values"]["qn"] == pytest.approx(0.7, abs=1e-9)


def test_differential_stage_is_driven_and_read_as_a_difference():
    bench = jitter_bench()
    events = [{"node": "qp", "partner": "qn", "values": {"qp": 0.8, "qn": 0.8, "c": 0.6}},
              {"node": "c", "partner": None, "values": {"qp": 0.9, "qn": 0.7, "c": 0.6}}]
    lines = bench.edge_noise_control(events, ["qp", "qn", "c"])
    assert "let drive0 = 1 * vhold0#branch + -1 * vhold1#branch" in lines
    assert "alter vhold0 dc = 0.805000" in lines and "alter vhold1 dc = 0.795000" in lines
    assert any(line.startswith("noise v(qp,qn) vnoise_in") for line in lines)
    assert "alter vhold2 dc = 0.610000" in lines
    assert any(line.startswith("noise v(c,hold2) vnoise_in") for line in lines)


def test_differential_stage_that_never_crosses_fails():
    bench = jitter_bench()
    times = np.arange(0, 1e-9, 1e-12)
    waves = {"clkp": ramp(times, 0.2e-9, 0.3e-9, 0.5, 0.9), "qp": np.full(times.size, 0.9),
             "qn": np.full(times.size, 0.6)}
    with pytest.raises(ValueError, match="qp - qn does not cross"):
        bench.edge_events(times, waves, [["clkp", "qp"]], 0.7, 0.0, pairs={"qp": "qn"})


# the loop's gain at each vctrl

def charge_results(slopes, locks, phases=(-20e-12, -10e-12, 0.0, 10e-12, 20e-12)):
    return [{"voltage": v, "phase": p, "code": 40, "charge": slopes[v] * (p - locks[v])}
            for v in slopes for p in phases]


@pytest.mark.parametrize("slopes", [{0.35: 110e-6, 0.6: 100e-6, 0.85: 90e-6},
                                    {0.35: 90e-6, 0.6: 100e-6, 0.85: 110e-6}])
def test_pump_gain_at_each_vctrl(slopes):
    bench = jitter_bench()
    locks = {0.35: 9e-12, 0.6: 1e-12, 0.85: -8e-12}
    results = charge_results(slopes, locks)
    found = bench.gains_by_vctrl(results[::-1])
    assert found == pytest.approx(slopes, rel=1e-9)


def test_pump_gain_only_near_the_lock_point():
    bench = jitter_bench()
    # the charge bends beyond 12 ps, which the slope must not see
    results = [{"voltage": 0.6, "phase": p, "code": 40,
                "charge": 100e-6 * p + (5e-6 * (abs(p) - 12e-12) if abs(p) > 12e-12 else 0.0)}
               for p in (-20e-12, -10e-12, 0.0, 10e-12, 20e-12)]
    assert bench.gains_by_vctrl(results, span=12e-12)[0.6] == pytest.approx(100e-6, rel=1e-9)


def test_pump_gain_without_a_lock_point_fails():
    bench = jitter_bench()
    results = charge_results({0.6: 100e-6}, {0.6: 40e-12})
    with pytest.raises(ValueError, match="does not cross zero"):
        bench.gains_by_vctrl(results)
    with pytest.raises(ValueError):
        bench.gains_by_vctrl([{"voltage": 0.6, "phase": 0.0, "code": 40, "charge": 1e-15}])


def test_oscillator_gain_at_each_vctrl(monkeypatch):
    bench = jitter_bench()
    runs = []

    def frequency(c, folder, setting, vctrl, tail_step=0.0):
        runs.append(round(vctrl, 6))
        return 2.9e9 + 600e6 * (vctrl - 0.6) - 400e6 * (vctrl - 0.6) ** 2

    monkeypatch.setattr(bench, "frequency_run", frequency)
    known = {0.6: frequency(None, None, 0, 0.6), 0.65: frequency(None, None, 0, 0.65)}
    runs.clear()
    gains = bench.oscillator_gains({}, "unused", 41, known)
    # chords 0.35 to 0.40, 0.60 to 0.65, and 0.80 to 0.85 at the top of the range
    assert gains[0.35] == pytest.approx(600e6 - 400e6 * (-0.25 - 0.20), rel=1e-6)
    assert gains[0.6] == pytest.approx(600e6 - 400e6 * 0.05, rel=1e-6)
    assert gains[0.85] == pytest.approx(600e6 - 400e6 * (0.20 + 0.25), rel=1e-6)
    assert sorted(runs) == [0.35, 0.4, 0.8, 0.85]


def test_oscillator_gain_that_falls_fails(monkeypatch):
    bench = jitter_bench()
    monkeypatch.setattr(bench, "frequency_run", lambda c, folder, setting, vctrl, tail_step=0.0: 3e9 - 1e8 * vctrl)
    with pytest.raises(ValueError, match="not positive"):
        bench.oscillator_gains({}, "unused", 41, {})


def write_edge_run(folder, densities, log_lines):
    folder.mkdir(exist_ok=True)
    f = np.geomspace(1e4, 1e9, 4)
    for k, density in enumerate(densities):
        (folder / f"edge{k}.txt").write_text("".join(f" {x:.8e}  {density:.8e} \n" for x in f))
    return "\n".join(log_lines) + "\n"


def test_edge_noise_files_are_read(tmp_path):
    bench = jitter_bench()
    log = write_edge_run(tmp_path, [1e-11, 2e-11], ["drive0 = 1e-04", "above0 = 9e-05",
                                                    "drive1 = -2e-04", "above1 = -2.2e-04"])
    f, current, drive, conductance = bench.read_edge_noise(tmp_path, log, 2)
    assert current[0] == pytest.approx([1e-22, 4e-22])
    assert drive == pytest.approx([1e-4, -2e-4])
    assert conductance == pytest.approx([1e-3, 2e-3])


def test_missing_or_garbled_edge_noise_fails(tmp_path):
    bench = jitter_bench()
    log = write_edge_run(tmp_path, [1e-11], ["drive0 = 1e-04", "above0 = 9e-05"])
    with pytest.raises(ValueError, match="no noise spectrum"):
        bench.read_edge_noise(tmp_path, log, 2)
    with pytest.raises(bench.spice.SimulationError, match="above0"):
        bench.read_edge_noise(tmp_path, "drive0 = 1e-04\n", 1)
    (tmp_path / "edge0.txt").write_text(" 1.0e4  nan \n 1.0e5  1e-11 \n")
    with pytest.raises(ValueError, match="nan"):
        bench.read_edge_noise(tmp_path, log, 1)
    (tmp_path / "edge0.txt").write_text(" 1.0e4 \n")
    with pytest.raises(bench.spice.SimulationError):
        bench.read_edge_noise(tmp_path, log, 1)
