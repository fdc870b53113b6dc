import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from waveform import MeasureError  # noqa: E402
from model import replay  # noqa: E402

spec = importlib.util.spec_from_file_location("spur_bench", ROOT / "benches/spurs.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LSB = 1.25e-12
D0 = 1.1e-9
# fine bits 3% short against the coarse step, c4 1% long, and a bow over the span
FINE = LSB * np.array([1, 2, 4, 8, 16]) * np.array([0.97, 0.97, 0.97, 0.97, 0.99])
BOW = 2e-12


def true_delay(code):
    code = np.asarray(code)
    coarse = code >> 5
    bits = (code[..., None] >> np.arange(5)) & 1
    return D0 + 32 * LSB * coarse + BOW * np.sin(np.pi * coarse / 32) + bits @ FINE


# dtc built from coarse settings and fine bits

def test_build_reproduces_every_code():
    codes = bench.dtc_codes()
    built, check, table = bench.build_dtc(codes, [float(true_delay(code)) for code in codes])
    assert sorted(table) == sorted(set(codes))
    assert np.max(np.abs(built.delay - true_delay(np.arange(1024)))) < 1e-18
    assert max(abs(v) for v in check.values()) < 1e-18
    # the fine error repeats every 32 codes: 31 fine steps fall 0.9 ps short of a coarse step
    gap = built.delay[32] - built.delay[31]
    assert gap == pytest.approx(LSB + 31 * LSB - FINE.sum(), rel=1e-6)
    assert gap > 1.5 * LSB


def test_build_reports_a_code_that_does_not_add_up():
    codes = bench.dtc_codes()
    delays = [float(true_delay(code)) + (0.8e-12 if code == 543 else 0.0) for code in codes]
    _, check, _ = bench.build_dtc(codes, delays)
    assert check[543] == pytest.approx(0.8e-12, abs=1e-18)
    assert check[31] == pytest.approx(0.0, abs=1e-18)


def test_build_needs_every_coarse_setting():
    codes = [code for code in bench.dtc_codes() if code != 480]
    with pytest.raises(MeasureError):
        bench.build_dtc(codes, [float(true_delay(code)) for code in codes])


def test_build_refuses_a_fine_bit_that_removes_delay():
    codes = bench.dtc_codes()
    delays = [float(true_delay(code)) for code in codes]
    delays[codes.index(516)] = float(true_delay(512)) - 0.1e-12
    with pytest.raises(MeasureError):
        bench.build_dtc(codes, delays)


def test_build_refuses_a_garbled_delay():
    codes = bench.dtc_codes()
    delays = [float(true_delay(code)) for code in codes]
    delays[3] = float("nan")
    with pytest.raises(MeasureError):
        bench.build_dtc(codes, delays)


@pytest.mark.parametrize("coarse, fine", [(np.zeros(31), FINE), (np.zeros(32), FINE[:4]), (np.zeros(32), -FINE)])
def test_from_bits_refuses_wrong_parts(coarse, fine):
    with pytest.raises(ValueError):
        replay.Dtc.from_bits(coarse, fine)


# pump curve

def results(up, down, reset=150e-12, errors_ps=bench.CHARGE_ERRORS_PS):
    rows = []
    for e in np.array(errors_ps) * 1e-12:
        charge = up * (reset + max(e, 0)) - down * (reset + max(-e, 0))
        rows.append({"phase": float(e), "charge": charge})
    return rows[::-1]


@pytest.mark.parametrize("up, down", [(52e-6, 48e-6), (48e-6, 52e-6)])
def test_charge_curve_currents(up, down):
    errors, charges, found_up, found_down = bench.charge_curve(results(up, down))
    assert errors == sorted(errors)
    assert found_up == pytest.approx(up, rel=1e-9)
    assert found_down == pytest.approx(down, rel=1e-9)
    lock = float(np.interp(0.0, charges, errors))
    assert lock == pytest.approx(-(up - down) * 150e-12 / down, rel=1e-6)


def test_whole_curve_extends_with_the_outer_currents():
    errors, charges, up, down = bench.charge_curve(results(52e-6, 48e-6))
    wide_errors, wide_charges = bench.whole_curve(errors, charges, up, down)
    assert wide_errors[0] == -4e-9 and wide_errors[-1] == 4e-9
    assert (wide_charges[-1] - wide_charges[-2]) / (4e-9 - errors[-1]) == pytest.approx(52e-6)
    assert (wide_charges[1] - wide_charges[0]) / (errors[0] + 4e-9) == pytest.approx(48e-6)


def test_charge_curve_refuses_falling_charge():
    rows = results(50e-6, 50e-6)
    rows[2]["charge"] = -rows[2]["charge"]
    with pytest.raises(MeasureError):
        bench.charge_curve(rows)


def test_charge_curve_refuses_too_few_points():
    with pytest.raises(MeasureError):
        bench.charge_curve(results(50e-6, 50e-6, errors_ps=[-1, 0, 1]))


# mismatch runs

def test_mismatch_figure_refuses_a_nominal_run(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib /nokit/models/cornerMOSlv.lib mos_ss\n.temp 125\n.param vdd = 1.08\n"
                      ".param vdd_osc = 1.62\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NINT", "23")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(MeasureError):
        bench.main(["--mismatch"])


def test_saved_dtc_reads_back_every_code(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "9")
    codes = bench.dtc_codes()
    built, check, table = bench.build_dtc(codes, [float(true_delay(code)) for code in codes])
    bench.save_dtc(built, table, check, tmp_path / "dtc.json")
    loaded, record = bench.load_dtc(tmp_path / "dtc.json")
    assert np.array_equal(loaded.delay, built.delay)
    assert loaded.delay[32] - loaded.delay[31] == pytest.approx(LSB + 31 * LSB - FINE.sum(), rel=1e-9)
    assert record["seed"] == "9"
    assert record["table"]["543"] == table[543]


@pytest.mark.parametrize("delay", [[1e-9] * 1023, [1e-9] * 1023 + [float("nan")], "garbled"])
def test_saved_dtc_refuses_a_short_or_garbled_table(tmp_path, delay):
    path = tmp_path / "dtc.json"
    path.write_text('{"delay": ' + ('"garbled"' if delay == "garbled" else
                                    str(delay).replace("nan", "NaN")) + "}")
    with pytest.raises((MeasureError, ValueError)):
        bench.load_dtc(path)


# sampler threshold against the pump's lock point

UP, DOWN, RESET = 52e-6, 48e-6, 150e-12
BENCH_LOCK = -(UP - DOWN) * RESET / DOWN
PINS = {"decision": {16: -9.0e-12}, "lock": -21.5e-12, "resolution": 0.25e-12, "cycles": []}
SETTINGS = {"setting": 40, "kvco": 0.7e9, "code": 67, "vctrl": 0.55}
STEP = 2.2e-12


def fake_pump(monkeypatch, up=UP, down=DOWN):
    import pump
    decks = []

    def run_charges(c, name, cases, code=pump.CODE, cycles=pump.CYCLES):
        decks.append(cases)
        return [{"phase": e, "charge": up * (RESET + max(e, 0)) - down * (RESET + max(-e, 0)), "code": code}
                for _, e, code in cases], 0.0

    monkeypatch.setattr(pump, "run_charges", run_charges)
    return decks


def fake_frame(monkeypatch, found=PINS):
    import phase_frame
    calls = []

    def measure(c, folder, code=phase_frame.PUMP_CODE, vctrl=phase_frame.VCTRL, search=phase_frame.SEARCH):
        calls.append({"folder": Path(folder), "code": code, "vctrl": vctrl, "search": search})
        if isinstance(found, Exception):
            raise found
        return found

    monkeypatch.setattr(phase_frame, "measure", measure)
    return calls


def fake_blocks(monkeypatch):
    codes = bench.dtc_codes()
    built = bench.build_dtc(codes, [float(true_delay(code)) for code in codes])
    monkeypatch.setattr(bench, "measure_dtc_bits", lambda c, folder: built)
    monkeypatch.setattr(bench, "measure_loop", lambda c, folder, nint, x: dict(SETTINGS))
    monkeypatch.setattr(bench, "trim_step", lambda c, folder: STEP)


def test_threshold_is_the_bench_lock_point_moved_by_the_distance_at_the_pins(tmp_path, monkeypatch):
    import phase_frame
    fake_blocks(monkeypatch)
    decks = fake_pump(monkeypatch)
    calls = fake_frame(monkeypatch)
    blocks = bench.measure_blocks({"dir": tmp_path}, 23, 1)

    assert {case[1:] for deck in decks for case in deck} == {(e * 1e-12, 67) for e in bench.CHARGE_ERRORS_PS}
    assert {case[0] for deck in decks for case in deck} == {0.55}
    assert calls == [{"folder": tmp_path / "sampler", "code": 67, "vctrl": 0.55, "search": phase_frame.SEARCH[:1]}]

    distance = PINS["decision"][16] - PINS["lock"]
    found = blocks["sampler"]
    assert found["distance"] == pytest.approx(distance, abs=1e-18)
    assert found["offset"] == pytest.approx(BENCH_LOCK + distance, abs=1e-18)
    assert found["step"] == STEP

    loop = bench.replay_loop(blocks, 23, 1)
    _, lock = replay.charge_function(loop)
    assert lock == pytest.approx(BENCH_LOCK, abs=1e-18)
    assert loop.sampler_offset - lock == pytest.approx(distance, abs=1e-18)
    assert loop.sampler_step == STEP


def test_block_figures_give_the_distance_and_both_lock_points(tmp_path, monkeypatch, capsys):
    fake_blocks(monkeypatch)
    fake_pump(monkeypatch)
    fake_frame(monkeypatch)
    blocks = bench.measure_blocks({"dir": tmp_path}, 23, 1)
    capsys.readouterr()
    bench.block_figures(blocks)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in printed.items()}
    assert figures["sampler_offset_ps"] == pytest.approx(12.5, abs=1e-4)
    assert figures["sampler_decision_ps"] == pytest.approx(-9.0, abs=1e-4)
    assert figures["pump_lock_pins_ps"] == pytest.approx(-21.5, abs=1e-4)
    assert figures["pump_lock_ps"] == pytest.approx(BENCH_LOCK * 1e12, abs=1e-4)
    assert figures["sampler_step_ps"] == pytest.approx(2.2, abs=1e-4)


@pytest.mark.parametrize("up, down, found", [
    (UP, DOWN, MeasureError("early does not change inside the searched spacings")),
    (UP, UP / 10, PINS),
])
def test_threshold_fails_without_a_decision_or_a_lock_point(tmp_path, monkeypatch, up, down, found):
    fake_blocks(monkeypatch)
    fake_pump(monkeypatch, up, down)
    fake_frame(monkeypatch, found)
    with pytest.raises(MeasureError):
        bench.measure_blocks({"dir": tmp_path}, 23, 1)


# pump points

def test_pump_points_run_one_copy_a_deck(monkeypatch):
    import pump
    decks = []

    def run_charges(c, name, cases, code=pump.CODE, cycles=pump.CYCLES):
        decks.append((name, cases))
        return [{"phase": case[1], "charge": 50e-6 * case[1], "code": code} for case in cases], 0.0

    monkeypatch.setattr(pump, "run_charges", run_charges)
    found = pump.charge_points({}, "charge", 0.6, [-8e-12, 0.0, 8e-12], code=67)
    assert [cases for _, cases in decks] == [[(0.6, -8e-12, 67)], [(0.6, 0.0, 67)], [(0.6, 8e-12, 67)]]
    assert len({name for name, _ in decks}) == 3
    assert [r["phase"] for r in found] == [-8e-12, 0.0, 8e-12]


def test_fine_base_is_averaged_over_its_repeats():
    codes = bench.dtc_codes()
    assert codes.count(bench.FINE_BASE) == bench.BASE_REPEATS + 1
    delays = [float(true_delay(code)) for code in codes]
    first = codes.index(bench.FINE_BASE)
    delays[first] += 0.3e-12
    built, _, _ = bench.build_dtc(codes, delays)
    assert built.delay[bench.FINE_BASE + 1] - built.delay[bench.FINE_BASE] == pytest.approx(FINE[0] - 0.1e-12, abs=1e-18)
