import numpy as np
import pytest

from model import loop_model, replay, replay_check, spurs
from model.loopgain import ADOPTED, TREF

TREF_HALF = TREF / 2

CYCLES = 2**14
LSB = 1.25e-12
D0 = 1.1e-9


def tone(amplitude, hz, cycles=CYCLES):
    return amplitude * np.sin(2 * np.pi * hz * np.arange(cycles) / spurs.FREF)


# comparison of two phase records

@pytest.mark.parametrize("model_db, replay_db", [(-40.0, -41.0), (-41.0, -40.0)])
def test_spur_difference_in_both_orders(model_db, replay_db):
    hz = 1907.3e3
    model = tone(spurs.tone_amplitude(model_db), hz)
    copy = tone(spurs.tone_amplitude(replay_db), hz)
    result = replay_check.compare(model, copy)
    assert result["model_dbc"] == pytest.approx(model_db, abs=0.05)
    assert result["replay_dbc"] == pytest.approx(replay_db, abs=0.05)
    assert result["spur_difference_db"] == pytest.approx(replay_db - model_db, abs=0.05)
    assert result["model_khz"] == pytest.approx(hz / 1e3, rel=1e-3)
    assert result["replay_khz"] == pytest.approx(hz / 1e3, rel=1e-3)
    gap = abs(spurs.tone_amplitude(model_db) - spurs.tone_amplitude(replay_db))
    assert result["phase_rms_difference_mrad"] == pytest.approx(1e3 * gap / np.sqrt(2), rel=0.01)


def test_offset_records_agree_and_errors_compare():
    hz = 3.9e6
    model = tone(0.02, hz) + 1.7
    copy = tone(0.02, hz) - 0.3
    error = 1e-12 * np.cos(2 * np.pi * hz * np.arange(CYCLES) / spurs.FREF)
    result = replay_check.compare(model, copy, error + 9e-12, 2 * error + 8e-12)
    assert result["phase_rms_difference_mrad"] < 1e-9
    assert result["spur_difference_db"] == pytest.approx(0, abs=1e-6)
    assert result["replay_at_model_dbc"] == pytest.approx(result["model_dbc"], abs=0.05)
    assert result["error_mean_model_ps"] == pytest.approx(9, abs=0.01)
    assert result["error_mean_replay_ps"] == pytest.approx(8, abs=0.01)
    assert result["error_rms_replay_ps"] == pytest.approx(2 / np.sqrt(2), rel=1e-3)
    assert result["error_rms_difference_ps"] == pytest.approx(1 / np.sqrt(2), rel=1e-3)


def test_spur_at_another_frequency_shows():
    model = tone(0.02, 1.9e6)
    copy = tone(0.02, 3.8e6)
    result = replay_check.compare(model, copy)
    assert result["replay_khz"] == pytest.approx(3800, rel=1e-3)
    assert result["replay_at_model_dbc"] < result["model_dbc"] - 40


def test_wandering_spur_is_read_back_from_the_spectrogram():
    # a tone in the first quarter only reads higher in the spectrogram than in the long FFT
    model = tone(0.02, 1.9e6)
    model[CYCLES // 4:] = 0
    copy = model * 10 ** (-2 / 20)
    result = replay_check.compare(model, copy)
    assert result["model_wandering"] == 1
    assert result["replay_at_model_dbc"] == pytest.approx(result["model_dbc"] - 2, abs=0.05)
    assert result["spur_difference_db"] == pytest.approx(-2, abs=0.05)


def test_garbled_or_short_records_fail():
    good = tone(0.01, 2e6)
    with pytest.raises(replay_check.CheckError):
        replay_check.compare(good, good[:-1])
    broken = good.copy()
    broken[100] = np.nan
    with pytest.raises(spurs.RecordError):
        replay_check.compare(good, broken)
    with pytest.raises(spurs.RecordError):
        replay_check.compare(good[:1000], good[:1000])
    with pytest.raises(spurs.RecordError):
        replay_check.compare(good.reshape(2, -1), good.reshape(2, -1))
    with pytest.raises(replay_check.CheckError):
        replay_check.compare(good, good, good[:-1], good)
    with pytest.raises(spurs.RecordError):
        replay_check.compare(np.array(["1.0"] * CYCLES), good)


def test_window_shorter_than_two_spectrogram_windows_is_refused():
    with pytest.raises(replay_check.CheckError):
        replay_check.main(["--cycles", str(spurs.WINDOW)])


def test_saved_blocks_are_refused_outside_a_corner(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NINT", "23")
    monkeypatch.setenv("SIGNOFF_FRAC", "1")
    with pytest.raises(replay_check.CheckError):
        replay_check.main(["--blocks", str(tmp_path / "blocks.json")])


# residue record of the model

def test_residue_is_rebuilt_from_whole_steps():
    x = replay_check.FRAC
    exact = replay.residues(23, x, 4000) + 1706 * replay.M
    # the model's port keeps 16 fraction bits, and resampling adds a few 1e-3 cycles
    noise = np.random.default_rng(5).uniform(-4e-3, 4e-3, exact.size)
    recorded = np.floor(exact / 16) * 16 / replay.M + noise
    rebuilt = replay_check.rebuilt_residue(recorded, x)
    assert np.max(np.abs(rebuilt - exact)) < 0.005 * replay.M
    assert np.array_equal(np.diff(rebuilt), np.diff(exact))
    assert rebuilt.dtype == np.int64


@pytest.mark.parametrize("slip", [0.25, -0.3])
def test_residue_slip_or_wrong_x_fails(slip):
    x = replay_check.FRAC
    recorded = replay.residues(23, x, 4000) / replay.M + 1706
    with pytest.raises(replay_check.CheckError):
        replay_check.rebuilt_residue(recorded, x + replay.M // 4)
    recorded[2000] += slip
    with pytest.raises(replay_check.CheckError):
        replay_check.rebuilt_residue(recorded, x)
    with pytest.raises(replay_check.CheckError):
        replay_check.rebuilt_residue(recorded[:1], x)
    with pytest.raises(replay_check.CheckError):
        replay_check.rebuilt_residue(np.full(10, np.nan), x)


def test_error_is_formed_as_the_model_forms_it():
    x = replay_check.FRAC
    loop, dtc = replay_check.replay_blocks(blocks(), x)
    # a divided edge 3 ps late from the phase, 100 codes of delay less one oscillator period
    psi = np.array([0.0, -3e-12 / loop.tvco])
    codes = np.array([0, 100])
    error = replay_check.error_of(np.array([0, 0]), psi, codes, loop, dtc)
    assert error[0] == pytest.approx(D0 - round(D0 / replay_check.TREF) * replay_check.TREF, abs=1e-15)
    assert error[1] - error[0] == pytest.approx(3e-12 + 100 * LSB, abs=1e-15)


# replay driven by a record

def blocks():
    delays = list(D0 + LSB * np.arange(0, 1024, 64)) + [D0 + LSB * 1023]
    codes = list(range(0, 1024, 64)) + [1023]
    return {
        "nint": 23, "frac": replay_check.FRAC,
        "oscillator": {"kvco": 6e8, "preset": 0.6, "setting": 41},
        "filter": ADOPTED._asdict(),
        "pump": {"code": 71, "iup": 75e-6, "idn": 84e-6,
                 "charge": [(-40e-12, -3.4e-15), (-8e-12, -0.72e-15), (0.0, -0.05e-15), (8e-12, 0.66e-15),
                            (40e-12, 3.1e-15)]},
        "dtc": {"codes": codes, "delays": delays, "lsb": LSB, "d0": D0, "bypass_delay": 0.3e-9},
    }


def record_of(run, x, psi_offset, r_offset, vctrl):
    """A model record made by the replay itself, phase and residue offset as the model's are."""
    loop, _ = replay_check.replay_blocks(blocks(), x)
    rows = run.phase.size
    return {
        "psi": run.phase / (2 * np.pi) + psi_offset,
        "error": run.error.copy(),
        "r": replay.edge_residues(23, x, rows) / replay.M + r_offset,
        "code": run.code.astype(float),
        "vctrl": np.full(rows, vctrl),
        "t": (np.arange(rows) + 0.5) * replay_check.TREF,
    }


def test_driven_replay_follows_a_record_of_the_same_equations():
    x = replay_check.FRAC
    params = blocks()
    loop, dtc = replay_check.replay_blocks(params, x)
    gain = loop_model.preset_writes(params)[2][1] / replay.GAIN_SCALE
    source = replay.run(loop, dtc, 6000, gain=gain)
    # the residue offset stays out of the codes, which the record carries
    record = record_of(source, x, 0.25, 1706.0, 0.6)
    start, first, window = 2000, 2000, 4000
    driven = replay_check.run_replay(params, record, x, start, first, window)
    assert np.array_equal(driven.code, source.code[first:first + window])
    # the filter starts from vctrl on every node, so the records meet once that has decayed
    tail = slice(1000, None)
    assert np.max(np.abs(driven.error[tail] - source.error[first:][tail])) < 0.05e-12
    difference = driven.phase - source.phase[first:]
    assert np.ptp(difference[tail]) < 1e-5


def test_driven_replay_moves_with_a_swapped_code():
    x = replay_check.FRAC
    params = blocks()
    loop, dtc = replay_check.replay_blocks(params, x)
    source = replay.run(loop, dtc, 3000, gain=loop_model.preset_writes(params)[2][1] / replay.GAIN_SCALE)
    record = record_of(source, x, 0.0, 0.0, 0.6)
    record["code"][1500] = 1023 - record["code"][1500]
    driven = replay_check.run_replay(params, record, x, 1000, 1000, 2000)
    assert driven.code[500] == 1023 - source.code[1500]
    assert abs(driven.error[500] - source.error[1500]) > 100 * LSB


def test_replay_refuses_garbled_residues_and_codes():
    loop, dtc = replay_check.replay_blocks(blocks(), replay_check.FRAC)
    with pytest.raises(ValueError):
        replay.run(loop, dtc, 10, codes=np.zeros(9, dtype=np.int64))
    with pytest.raises(ValueError):
        replay.run(loop, dtc, 10, codes=np.full(10, 1024))
    with pytest.raises(ValueError):
        replay.run(loop, dtc, 10, residue=np.zeros(10))
    with pytest.raises(ValueError):
        replay.run(loop, dtc, 10, residue=np.full(10, 3 * replay.M, dtype=np.int64))


def test_replay_fed_its_own_sequence_is_unchanged():
    x = replay_check.FRAC
    loop, dtc = replay_check.replay_blocks(blocks(), x)
    own = replay.run(loop, dtc, 3000)
    fed = replay.run(loop, dtc, 3000, residue=replay.edge_residues(23, x, 3000), codes=own.code)
    assert np.array_equal(own.phase, fed.phase)
    assert np.array_equal(own.error, fed.error)


# the window of the model's record

def flags(rows):
    return {"t": (np.arange(rows) + 0.5) * replay_check.TREF, "written": np.ones(rows), "vforce0": np.zeros(rows),
            "vforce1": np.zeros(rows), "lock": np.ones(rows), "fallback": np.zeros(rows), "bypass": np.zeros(rows)}


def test_window_follows_closure_and_needs_lock_throughout():
    record = flags(4000)
    record["vforce0"][:100] = 1
    start, first = replay_check.window_rows(record, window=1000, settle=200, lead=50)
    assert (start, first) == (300, 350)
    record["lock"][1000] = 0
    with pytest.raises(replay_check.CheckError):
        replay_check.window_rows(record, window=1000, settle=200, lead=50)
    with pytest.raises(replay_check.CheckError):
        replay_check.window_rows(flags(1200), window=1000, settle=200, lead=50)


def test_blocks_keep_their_types_through_the_saved_file(tmp_path):
    params = blocks()
    params["oscillator"]["setting"] = np.int64(41)
    params["pump"]["gain"] = np.float64(8.7e-5)
    replay_check.save_blocks(params, tmp_path / "blocks.json")
    loaded = replay_check.load_blocks(tmp_path / "blocks.json")
    assert loaded["oscillator"]["setting"] == 41 and isinstance(loaded["oscillator"]["setting"], int)
    assert loop_model.preset_writes(loaded) == loop_model.preset_writes(blocks())
    with pytest.raises(replay_check.CheckError):
        replay_check.load_blocks(tmp_path / "missing.json")


# study of the spur figure's differences

def bench_blocks():
    table = {str(code): D0 + LSB * code + (2e-12 if code == 512 else 0.0)
             for code in list(range(0, 1024, 32)) + [1023, 513, 514, 516, 520, 528, 31, 543]}
    errors = [e * 1e-12 for e in (-40, -8, -4, -2, -1, 0, 1, 2, 4, 8, 40)]
    return {"table": table, "delay": list(D0 + LSB * np.arange(1024)),
            "settings": {"kvco": 6e8, "code": 67, "setting": 40, "vctrl": 0.6},
            "pump": {"errors": errors, "charges": [5e-5 * e + 1e-17 for e in errors], "up": 5e-5, "down": 5e-5},
            "sampler": {"offset": 1e-12, "step": 2e-12}}


def test_study_tables_differ_only_where_the_codes_do():
    tables = replay_check.bench_tables(bench_blocks())
    assert tables["every32"][512] == pytest.approx(D0 + 512 * LSB + 2e-12)
    assert tables["every64"][512] == pytest.approx(D0 + 512 * LSB + 2e-12)
    assert tables["every32"][496] == pytest.approx(D0 + 496 * LSB + 1e-12)
    assert tables["every64"][496] == pytest.approx(D0 + 496 * LSB + 1.5e-12)


def test_study_cases_change_one_thing_each():
    cases = replay_check.gap_cases(bench_blocks())
    first = cases[0]
    assert first[1] == "old" and first[2] == "every32" and first[3] == {} and not first[5]
    for name, version, table, pump, _, held in cases[1:6]:
        changed = [version != "old", table != "every32", pump != {}, held]
        assert sum(changed) >= 1, name
    five = cases[3][3]["charge_curve"][0]
    assert len(five) == 7 and five[0] == -TREF_HALF and five[-1] == TREF_HALF


def test_held_gain_is_tref_over_the_step():
    assert replay_check.held_gain(D0 + LSB * np.arange(1024)) == pytest.approx(8e-9 / LSB)
