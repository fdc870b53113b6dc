import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import phase_frame as frame  # noqa: E402
from model import fit  # noqa: E402
from waveform import MeasureError  # noqa: E402

VDD = 1.2
CORNER = {"vdd": VDD, "vdd_osc": 1.5, "header": "header.spice", "netlist": "cells.spice"}


def cycle(spacing, early, charge=0.0, trim=16):
    return {"spacing": spacing, "early": early, "charge": charge, "trim": trim, "aim": spacing}


# search plan

def test_plan_starts_with_the_lock_probes_and_returns_to_aim_zero():
    plan = frame.search_plan()
    aims = np.cumsum([move for _, move, _ in plan])
    probes = len(frame.LOCK_PROBES)
    assert list(aims[:probes]) == pytest.approx(frame.LOCK_PROBES)
    assert aims[probes] == pytest.approx(0.0, abs=1e-18)
    assert all(step == 0.0 for _, _, step in plan[:probes])
    assert len(plan) == probes + sum(count for *_, count in frame.SEARCH)


def test_plan_halves_each_step_and_keeps_the_trim_of_each_search():
    plan = frame.search_plan([(16, 0.0, 64e-12, 3), (0, 25e-12, 32e-12, 2)], probes=[])
    assert [trim for trim, _, _ in plan] == [16, 16, 16, 0, 0]
    assert [step for _, _, step in plan] == pytest.approx([64e-12, 32e-12, 16e-12, 32e-12, 16e-12])
    assert [move for _, move, _ in plan] == pytest.approx([0.0, 0.0, 0.0, 25e-12, 0.0])


# decision points and lock point

def test_bracket_takes_the_nearest_spacings_either_side():
    results = [cycle(s * 1e-12, e) for s, e in [(0, 0), (64, 1), (32, 0), (48, 1), (40, 1), (36, 0)]]
    assert frame.bracket(results) == pytest.approx((36e-12, 40e-12))


def test_bracket_rejects_overlap_no_change_and_undecided():
    with pytest.raises(MeasureError, match="overlap"):
        frame.bracket([cycle(10e-12, 1), cycle(12e-12, 0)])
    with pytest.raises(MeasureError, match="does not change"):
        frame.bracket([cycle(10e-12, 1), cycle(12e-12, 1)])
    with pytest.raises(MeasureError, match="neither"):
        frame.bracket([cycle(10e-12, 0), cycle(12e-12, None), cycle(14e-12, 1)])


def test_zero_crossing_interpolates_and_rejects_one_sign():
    results = [cycle(s * 1e-12, 0, q * 1e-15) for s, q in [(-20, -0.8), (-12, 0.2), (-4, 0.8)]]
    assert frame.zero_crossing(results) == pytest.approx(-13.6e-12)
    with pytest.raises(MeasureError, match="does not rise"):
        frame.zero_crossing([cycle(s * 1e-12, 0, 1e-15) for s in (-10, 0, 10)])


def test_lock_guess_refits_near_the_first_guess():
    # gain twice as high within 10 ps of the lock point at -14 ps, as the reset overlap gives
    def charge(s):
        e = s + 14e-12
        return 80e-6 * e if abs(e) < 10e-12 else 80e-6 * 10e-12 * np.sign(e) + 40e-6 * (e - 10e-12 * np.sign(e))

    spacings = [-30e-12, -15e-12, -5e-12, 20e-12, 40e-12, 60e-12]
    guess = frame.lock_guess([cycle(s, 0, charge(s)) for s in spacings])
    assert guess == pytest.approx(-14e-12, abs=2e-12)
    with pytest.raises(MeasureError, match="does not rise"):
        frame.lock_guess([cycle(s, 0, -charge(s)) for s in spacings])


# deck and waveforms

def test_deck_holds_vctrl_sets_the_codes_and_moves_the_trim_between_cycles():
    plan = [(16, 0.0, 0.0), (16, 0.0, 64e-12), (0, 25e-12, 32e-12)]
    deck, refs = frame.frame_deck(CORNER, plan, 1.4e-9, "wave.txt", code=60, vctrl=0.6)
    assert refs == pytest.approx([frame.FIRST_EDGE + k * frame.TREF for k in range(3)])
    assert "vhold vctrl 0 0.6" in deck
    assert "phase_path" in deck and "ref_buf.spice" in deck
    levels = {line.split()[1]: float(line.split()[3]) for line in deck.splitlines() if line.startswith("vset_icp")}
    assert sum(int(levels[f"l_icp{i}"] > 0) << i for i in range(7)) == 60
    levels = {line.split()[1]: float(line.split()[3]) for line in deck.splitlines() if line.startswith("vset_c")}
    assert sum(int(levels[f"l_c{i}"] > 0) << i for i in range(10)) == frame.DTC_CODE
    trim4 = next(line for line in deck.splitlines() if line.startswith("vset_trim4"))
    move = frame.FIRST_EDGE + 2 * frame.TREF + frame.JUMP
    assert f"{move:.6e} {VDD:g}" in trim4 and f"{move + 50e-12:.6e} 0" in trim4
    assert ".ic v(aim)=0" in deck


def write_waves(path, refs, spacings, decisions, charges, step=2e-12):
    stop = refs[-1] + 0.8 * frame.TREF
    times = np.arange(0.0, stop, step)
    ref = np.zeros_like(times)
    div = np.zeros_like(times)
    early = np.zeros_like(times)
    current = np.zeros_like(times)
    for edge, spacing, decided, charge in zip(refs, spacings, decisions, charges):
        ref += VDD * ((times >= edge) & (times < edge + frame.TREF / 2))
        div += VDD * ((times >= edge + spacing) & (times < edge + spacing + frame.DIV_HIGH))
        early = np.where(times >= edge + 1e-9, VDD * decided, early)
        current += np.where((times >= edge) & (times < edge + 100e-12), charge / 100e-12, 0.0)
    rows = np.column_stack([times, ref, div, early, current, np.zeros_like(times)])
    np.savetxt(path, rows)


def test_read_cycles_skips_the_warm_up_and_measures_each_cycle(tmp_path):
    refs = [frame.FIRST_EDGE + k * frame.TREF for k in range(3)]
    spacings = [1.4e-9, -20e-12, 30e-12]
    write_waves(tmp_path / "wave.txt", refs, spacings, [1, 0, 1], [5e-14, -1e-15, 2e-15])
    found = frame.read_cycles({"vdd": VDD}, tmp_path / "wave.txt", refs)
    assert len(found) == 3 - frame.WARM_CYCLES
    assert [r["early"] for r in found] == [0, 1]
    assert [r["spacing"] for r in found] == pytest.approx(spacings[1:], abs=2.5e-12)
    assert [r["charge"] for r in found] == pytest.approx([-1e-15, 2e-15], rel=0.05)


def test_read_cycles_needs_one_divided_edge_a_cycle(tmp_path):
    refs = [frame.FIRST_EDGE + k * frame.TREF for k in range(2)]
    write_waves(tmp_path / "wave.txt", refs, [0.0, 0.0], [0, 0], [0.0, 0.0])
    data = np.loadtxt(tmp_path / "wave.txt")
    data[data[:, 0] > refs[1] - frame.TREF / 2, 2] = 0.0
    np.savetxt(tmp_path / "wave.txt", data)
    with pytest.raises(MeasureError, match="divided edges"):
        frame.read_cycles({"vdd": VDD}, tmp_path / "wave.txt", refs)


# the whole search on a sampler and pump of known behaviour

def fake_runner(decisions, lock, slope=80e-6, pin_skew=1.43e-9):
    """run_plan stand-in: the aim moves as the deck's integrator moves it, the sampler decides
    against its point for the trim code, and the charge is linear about the lock point."""
    calls = []

    def run(c, folder, name, plan, skew, code, vctrl):
        calls.append(name)
        aim, found = 0.0, []
        for trim, move, step in plan:
            aim += move
            spacing = aim + (pin_skew - skew)
            early = int(spacing > decisions[trim])
            found.append({"spacing": spacing, "early": early, "charge": slope * (spacing - lock), "aim": aim,
                          "trim": trim})
            aim += -step if early else step
        return found

    return run, calls


@pytest.mark.parametrize("decisions,lock", [
    ({16: 32.2e-12, 0: 58.5e-12, 31: 8.0e-12}, -14.1e-12),
    ({16: -13.0e-12, 0: 13.4e-12, 31: -37.0e-12}, -13.3e-12),
])
def test_measure_finds_each_decision_point_and_the_lock_point(monkeypatch, decisions, lock):
    run, calls = fake_runner(decisions, lock)
    monkeypatch.setattr(frame, "run_plan", run)
    result = frame.measure(CORNER, "unused")
    for trim, point in decisions.items():
        assert result["decision"][trim] == pytest.approx(point, abs=result["resolution"])
    assert result["resolution"] <= 1.001e-12
    assert result["lock"] == pytest.approx(lock, abs=1e-15)
    assert calls == ["skew", "search", "lock0"]


def test_measure_runs_again_when_the_lock_point_lies_beyond_the_first_cycles(monkeypatch):
    run, calls = fake_runner({16: 40e-12, 0: 70e-12, 31: 10e-12}, -14e-12)

    def bent(*args):
        found = run(*args)
        for r in found:
            if args[2] == "search":
                r["charge"] = 20e-6 * (r["spacing"] - 25e-12)
        return found

    monkeypatch.setattr(frame, "run_plan", bent)
    result = frame.measure(CORNER, "unused")
    assert result["lock"] == pytest.approx(-14e-12, abs=1e-15)
    assert calls[-1] == "lock1"


def test_measure_fails_when_the_lock_point_is_never_bracketed(monkeypatch):
    run, _ = fake_runner({16: 0.0, 0: 30e-12, 31: -30e-12}, -14e-12)

    def flat(*args):
        found = run(*args)
        for r in found:
            r["charge"] = 2e-15 + 1e-15 * np.tanh(r["spacing"] / 100e-12)
        return found

    monkeypatch.setattr(frame, "run_plan", flat)
    with pytest.raises(MeasureError):
        frame.measure(CORNER, "unused")


# the model's sampler from the frame

def test_model_places_the_decision_at_its_own_lock_point_plus_the_measured_distance(monkeypatch):
    points = {16: 32e-12, 0: 58e-12, 31: 8e-12}
    monkeypatch.setattr(frame, "measure", lambda c, folder, code, vctrl: {
        "decision": points, "lock": -14e-12, "resolution": 1e-12, "cycles": [], "gain": 75e-6, "skew": 3e-12})
    pump = {"code": 60, "charge": [(-8e-12, -0.5e-15), (0.0, 0.1e-15), (8e-12, 0.7e-15)]}
    sampler = fit.measure_sampler(CORNER, "unused", pump, 0.6)
    model_lock = -8e-12 * 0.1 / 0.6
    assert sampler["distance"] == pytest.approx(46e-12)
    assert sampler["offset"] == pytest.approx(model_lock + 46e-12)
    assert sampler["step"] == pytest.approx(50e-12 / 31)
    assert sampler["reach_margin"] == pytest.approx(-22e-12)
    assert sampler["gain"] == pytest.approx(75e-6)
    assert sampler["skew"] == pytest.approx(3e-12)


def test_model_refuses_a_trim_that_does_not_move_the_decision(monkeypatch):
    monkeypatch.setattr(frame, "measure", lambda c, folder, code, vctrl: {
        "decision": {16: 0.0, 0: -5e-12, 31: 5e-12}, "lock": 0.0, "resolution": 1e-12, "cycles": [], "gain": 75e-6,
        "skew": 0.0})
    pump = {"code": 60, "charge": [(-8e-12, -0.5e-15), (8e-12, 0.5e-15)]}
    with pytest.raises(fit.FitError, match="does not move"):
        fit.measure_sampler(CORNER, "unused", pump, 0.6)


def test_placed_decision_keeps_the_distance_from_the_lock_point():
    found = {"decision": {16: 32e-12, 0: 58e-12}, "lock": -14e-12}
    assert frame.placed_decision(found, 2e-12) == pytest.approx(48e-12)
    assert frame.placed_decision(found, 2e-12, trim=0) == pytest.approx(74e-12)


# local gain at the lock point

def test_local_gain_fits_the_cycles_near_the_lock_point_only():
    # 80 uA within 12 ps of the lock point at -13 ps, 40 uA beyond
    points = [(-40, -1.76), (-25, -0.96), (-17, -0.32), (-9, 0.32), (-1, 0.96), (10, 1.52), (35, 2.52)]
    results = [cycle(s * 1e-12, 0, q * 1e-15) for s, q in points]
    assert frame.local_gain(results, -13e-12) == pytest.approx(80e-6)


def test_local_gain_needs_cycles_on_both_sides_and_a_rising_charge():
    with pytest.raises(MeasureError, match="both sides"):
        frame.local_gain([cycle(s * 1e-12, 0, s * 1e-17) for s in (-10, -6, -2)], 0.0)
    with pytest.raises(MeasureError, match="falls"):
        frame.local_gain([cycle(s * 1e-12, 0, -s * 1e-17) for s in (-8, -2, 4, 10)], 0.0)


def test_gain_probes_bracket_the_lock_points_seen_at_every_corner():
    # lock points of -27 to +20 ps were seen over vctrl at the corners and crossings
    assert min(frame.GAIN_PROBES) < -27e-12 and max(frame.GAIN_PROBES) > 20e-12


def test_loop_gain_reuses_the_preset_and_measures_the_thresholds(monkeypatch, tmp_path):
    asked = []

    def gain_run(c, folder, code, vctrl, skew, guess=None):
        asked.append((code, vctrl, skew, guess))
        return {"lock": -vctrl * 1e-11, "gain": vctrl * 1e-4, "cycles": []}

    monkeypatch.setattr(frame, "measure_gain", gain_run)
    levels = {"preset": 0.6, "lo": 0.45, "hi": 0.75}
    known = {"lock": -13e-12, "gain": 80e-6, "skew": 5e-12}
    found = fit.measure_loop_gain(CORNER, tmp_path, 60, levels, known=known)
    # the thresholds are aimed around the preset's lock point
    assert sorted(asked) == [(60, 0.45, 5e-12, -13e-12), (60, 0.75, 5e-12, -13e-12)]
    assert found["code"] == 60
    assert found["levels"]["preset"] == {"lock": -13e-12, "gain": 80e-6, "vctrl": 0.6}
    assert found["levels"]["hi"]["gain"] == pytest.approx(75e-6)
    assert found["levels"]["lo"]["vctrl"] == 0.45


def test_aimed_plan_reaches_each_aim_in_turn():
    plan = frame.aimed([-12e-12, -4e-12, 4e-12, 12e-12])
    assert np.cumsum([move for _, move, _ in plan]) == pytest.approx([-12e-12, -4e-12, 4e-12, 12e-12])
    assert all(trim == frame.TRIM_CENTRE and step == 0.0 for trim, _, step in plan)
