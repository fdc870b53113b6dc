import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model_bench as bench  # noqa: E402
from model import fit, loop_model, mash  # noqa: E402
from waveform import MeasureError  # noqa: E402

LADDER = dict(r1=12e3, c1=35e-12, c2=1.1e-12, r3=9e3, c3=0.45e-12)
FREQUENCIES = np.logspace(4, 8.5, 28)


# filter fit

def test_filter_fit_recovers_known_values():
    z_in, z_out = fit.ladder(FREQUENCIES, **LADDER)
    found = fit.fit_filter(FREQUENCIES, z_in, z_out)
    for name, value in LADDER.items():
        assert getattr(found, name) == pytest.approx(value, rel=1e-3)


@pytest.mark.parametrize("name", ["c1", "r3"])
def test_filter_fit_follows_a_factor_of_two(name):
    changed = dict(LADDER, **{name: 2 * LADDER[name]})
    found = fit.fit_filter(FREQUENCIES, *fit.ladder(FREQUENCIES, **changed))
    assert getattr(found, name) == pytest.approx(2 * LADDER[name], rel=1e-3)


def test_filter_fit_rejects_a_response_that_is_no_ladder():
    z_in, z_out = fit.ladder(FREQUENCIES, **LADDER)
    with pytest.raises(fit.FitError, match="filter"):
        fit.fit_filter(FREQUENCIES, z_in * (1 + 0.3 * np.sin(np.arange(FREQUENCIES.size))), z_out)


def test_filter_fit_rejects_garbled_input():
    z_in, z_out = fit.ladder(FREQUENCIES, **LADDER)
    z_in[3] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_filter(FREQUENCIES, z_in, z_out)
    with pytest.raises(fit.FitError):
        fit.fit_filter(FREQUENCIES[:4], z_in[:4], z_out[:4])


# pump and dtc

def test_charge_slope_known_answer_and_sign():
    errors = fit.CHARGE_ERRORS
    charges = [100e-6 * e + 2e-15 for e in errors]
    assert fit.charge_slope(errors, charges) == pytest.approx(100e-6, rel=1e-9)
    assert fit.charge_slope(errors, [2 * q for q in charges]) == pytest.approx(200e-6, rel=1e-9)
    with pytest.raises(fit.FitError, match="falls"):
        fit.charge_slope(errors, [-q for q in charges])
    with pytest.raises(fit.FitError):
        fit.charge_slope([0.0, 10e-12], [0.0, 1e-15])


def test_outer_currents_take_each_side():
    errors = [-40e-12, -8e-12, 0.0, 8e-12, 40e-12]
    charges = [(60e-6 if e < 0 else 40e-6) * e for e in errors]
    up, down = fit.outer_currents(errors, charges)
    assert up == pytest.approx(40e-6) and down == pytest.approx(60e-6)
    assert fit.outer_currents(errors[::-1], charges[::-1]) == pytest.approx((up, down))
    with pytest.raises(fit.FitError, match="positive"):
        fit.outer_currents(errors, [-q for q in charges])


def test_dtc_table_orders_codes_and_finds_the_lsb():
    table = fit.dtc_table([1023, 0, 512], [100e-12 + 1023e-12, 100e-12, 100e-12 + 512e-12])
    assert table["codes"] == [0, 512, 1023]
    assert table["lsb"] == pytest.approx(1e-12, rel=1e-9)
    assert table["d0"] == pytest.approx(100e-12)
    with pytest.raises(fit.FitError, match="rise"):
        fit.dtc_table([0, 512, 1023], [100e-12, 90e-12, 200e-12])
    with pytest.raises(fit.FitError):
        fit.dtc_table([0, 0], [1e-12, 2e-12])


def test_charge_curve_extends_with_the_measured_currents():
    pump = {"charge": [(-10e-12, -1e-15), (0.0, 0.0), (10e-12, 1e-15)], "iup": 100e-6, "idn": 50e-6}
    errors, charges = loop_model.charge_curve(pump)
    assert errors[0] == pytest.approx(-4e-9) and errors[-1] == pytest.approx(4e-9)
    assert charges[-1] == pytest.approx(1e-15 + 100e-6 * (4e-9 - 10e-12))
    assert charges[0] == pytest.approx(-1e-15 - 50e-6 * (4e-9 - 10e-12))


# logic build and record

def test_output_order_follows_the_port_table(tmp_path):
    header = tmp_path / "outputs.h"
    header.write_text("/* Generated code: do not edit. */\nVL_DATA(,phase,30,0)\n"
                      "VL_DATA(16,status,15,0)\nVL_DATA(,control,17,0)\nVL_DATA(,used,19,0)\n")
    nodes = loop_model.output_order(header)
    assert nodes[:31] == loop_model.PORTS["phase"]
    assert nodes[31] == "lock" and nodes[-21] == "code0" and nodes[-1] == "used0"
    header.write_text("VL_DATA(,phase,30,0)\nVL_DATA(16,status,15,0)\nVL_DATA(,control,17,0)\n")
    with pytest.raises(loop_model.ModelError, match="ports"):
        loop_model.output_order(header)
    header.write_text("VL_DATA(,phase,29,0)\nVL_DATA(16,status,15,0)\nVL_DATA(,control,17,0)\n"
                      "VL_DATA(,used,19,0)\n")
    with pytest.raises(loop_model.ModelError, match="unexpected"):
        loop_model.output_order(header)


def test_register_writes_end_with_the_enable():
    writes = loop_model.register_writes(23, 524289, 21, 40, 8000.0)
    assert writes[0] == (loop_model.FREQUENCY, 23 << 20 | 524289)
    assert writes[1] == (loop_model.OVERRIDE, 21 | 1 << 6 | 40 << 8 | 1 << 15)
    assert writes[2] == (loop_model.PRESET, 8000 * 4096)
    assert writes[-1][0] == loop_model.CONTROL and writes[-1][1] & loop_model.ENABLE
    assert writes[-1][1] & loop_model.GAIN_PRESET_VALID
    trim = loop_model.register_writes(23, 524289, 21, 40, 8000.0, lms=True)
    assert trim[-1][1] & loop_model.LMS_ENABLE and not trim[-1][1] & loop_model.GAIN_PRESET_VALID
    with pytest.raises(loop_model.ModelError):
        loop_model.register_writes(23, 524289, 64, 40, 8000.0)


def test_register_writes_from_the_reset_gain():
    writes = loop_model.register_writes(23, 524289, 21, 40, None, lms=True)
    assert loop_model.PRESET not in [address for address, _ in writes]
    assert writes[-1][1] & loop_model.LMS_ENABLE and not writes[-1][1] & loop_model.GAIN_PRESET_VALID
    with pytest.raises(loop_model.ModelError, match="preset"):
        loop_model.register_writes(23, 524289, 21, 40, None)


def record(rows):
    data = {name: np.array([row.get(name, 0.0) for row in rows], dtype=float) for name in loop_model.RECORD}
    data["t"] = (np.arange(len(rows)) + 0.5) * loop_model.TREF
    return data


def test_closure_and_lock_time():
    rows = [dict(written=0, vforce1=1)] * 5 + [dict(written=1, vforce1=1)] * 3 + [dict(written=1)] * 10 \
        + [dict(written=1, lock=1)] * 4
    data = record(rows)
    start, row = loop_model.closure(data)
    assert row == 8
    assert bench.lock_time(data) == pytest.approx(10 * loop_model.TREF)
    with pytest.raises(MeasureError, match="lock"):
        bench.lock_time(record([dict(written=1)] * 10))
    with pytest.raises(loop_model.ModelError, match="closes"):
        loop_model.closure(record([dict(written=1, vforce0=1)] * 10))


def test_read_record_rejects_a_short_row(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("0 1 2\n")
    with pytest.raises(loop_model.ModelError, match="columns"):
        loop_model.read_record(path)
    with pytest.raises(loop_model.ModelError, match="missing"):
        loop_model.read_record(tmp_path / "none.txt")


# gain trim

def codes_for(gain, ratio, residue):
    return np.clip(np.floor(gain / ratio * (1 - residue)), 0, 1023)


def test_gain_ratio_known_answer_and_factor_of_two():
    rng = np.random.default_rng(3)
    residue = rng.uniform(-0.4, 0.6, 256)
    ratio, lsb = 23.5, 1e-12
    exact = loop_model.TREF / lsb
    assert bench.gain_ratio(codes_for(exact, ratio, residue), residue, ratio, lsb) == pytest.approx(1.0, abs=2e-3)
    assert bench.gain_ratio(codes_for(0.5 * exact, ratio, residue), residue, ratio, lsb) == pytest.approx(0.5, abs=2e-3)
    assert bench.gain_ratio(codes_for(1.1 * exact, ratio, residue), residue, ratio, lsb) == pytest.approx(1.1, abs=2e-3)


def test_gain_ratio_leaves_out_clamped_codes_and_rejects_too_few():
    residue = np.linspace(-0.5, 0.5, 100)
    ratio, lsb = 23.5, 0.4e-12
    codes = codes_for(loop_model.TREF / lsb, ratio, residue)
    assert np.any(codes == 1023)
    assert bench.gain_ratio(codes, residue, ratio, lsb) == pytest.approx(1.0, abs=5e-3)
    with pytest.raises(MeasureError):
        bench.gain_ratio(np.full(100, 1023.0), residue, ratio, lsb)
    with pytest.raises(MeasureError):
        bench.gain_ratio(codes[:10], residue, ratio, lsb)


def switched_record(nint, first_x, second_x, switch, cycles, gain, lsb):
    """Record of a trim that runs first_x until row switch and second_x after it, programmed
    at second_x, with codes from the residue of the ratio in use and the gain held."""
    counts = [step.p + 16 for step in mash.modulator(nint, first_x, switch)]
    counts += [step.p + 16 for step in mash.modulator(nint, second_x, cycles - switch)]
    running = np.where(np.arange(cycles) < switch, nint + first_x / mash.M, nint + second_x / mash.M)
    programmed = nint + second_x / mash.M
    used = np.cumsum(np.array(counts) - running)
    residue = np.cumsum(np.array(counts) - programmed)
    code = np.clip(np.floor(gain / running * (1 - used) + 0.5), 0, 1023)
    return {"t": (np.arange(cycles) + 0.5) * loop_model.TREF, "code": code, "r": residue, "used": used,
            "bypass": np.zeros(cycles)}, programmed


def test_gain_track_follows_the_ratio_in_use():
    lsb = 1.2e-12
    exact = loop_model.TREF / lsb
    data, programmed = switched_record(28, mash.M // 2 + 1, 838861, 1000, 2048, 1.02 * exact, lsb)
    times, ratios = bench.gain_track(data, programmed, lsb, 0)
    # the window across the switch is left out, and every other reads the gain held
    assert times.size == 7
    assert ratios == pytest.approx(1.02, abs=3e-3)
    assert bench.ratio_in_use(data["r"][:256], data["used"][:256], programmed) == \
        pytest.approx(28 + (mash.M // 2 + 1) / mash.M, abs=1e-6)
    # the residue of the programmed ratio drifts before the switch, so it reads no gain there
    data["used"] = data["r"]
    times, ratios = bench.gain_track(data, programmed, lsb, 0)
    assert times.size == 8
    assert np.all(np.abs(ratios[:3]) < 0.1)
    assert ratios[-3:] == pytest.approx(1.02, abs=3e-3)


def test_gain_track_at_the_calibration_ratio_and_half_gain():
    lsb = 1.0e-12
    data, programmed = switched_record(23, mash.M // 2 + 1, mash.M // 2 + 1, 0, 1024, 0.5 * loop_model.TREF / lsb,
                                       lsb)
    _, ratios = bench.gain_track(data, programmed, lsb, 0)
    assert ratios == pytest.approx(0.5, abs=3e-3)


def test_settle_time_both_orders():
    times = np.arange(1, 7) * 1e-6
    assert bench.settle_time(times, [0.1, 0.05, 0.02, 0.01, 0.02, 0.01], 0.03, 0.0) == pytest.approx(3e-6)
    assert bench.settle_time(times, [0.01, 0.02, 0.05, 0.01, 0.02, 0.01], 0.03, 0.0) == pytest.approx(4e-6)
    assert bench.settle_time(times, [0.01] * 5 + [0.05], 0.03, 0.0) is None
    assert bench.settle_time(times, [-0.01] * 6, 0.03, 0.5e-6) == pytest.approx(0.5e-6)


# coarse search

def ladder_of_settings(step):
    return {s: 2.0e9 + step * s for s in range(64)}


def test_search_bisects_the_settings():
    frequencies = ladder_of_settings(30e6)
    asked = []

    def short(s):
        asked.append(s)
        return frequencies[s]

    setting, measured = fit.search_setting(short, lambda s: pytest.fail("no full run needed"), 2.0e9 + 30e6 * 26.4, 64)
    assert setting == 26
    assert asked == [31, 15, 23, 27, 25, 26]
    assert sorted(measured) == sorted(asked)

    setting, _ = fit.search_setting(lambda s: frequencies[s], None, 2.0e9 + 30e6 * 26.6, 64)
    assert setting == 27


def test_search_reaches_both_ends():
    frequencies = ladder_of_settings(30e6)
    assert fit.search_setting(lambda s: frequencies[s], None, 1.0e9, 64)[0] == 0
    assert fit.search_setting(lambda s: frequencies[s], None, 9.0e9, 64)[0] == 63
    assert fit.search_setting(lambda s: frequencies[s], None, 9.0e9, 8)[0] == 7


def test_search_takes_a_full_run_only_where_the_short_one_is_too_few_cycles():
    frequencies = ladder_of_settings(20e6)
    full = []

    def short(s):
        if s < 8:
            raise MeasureError("3 oscillator cycles after 2e-09 s, too few to measure")
        return frequencies[s]

    def long(s):
        full.append(s)
        return frequencies[s]

    setting, _ = fit.search_setting(short, long, 2.0e9 + 20e6 * 3.2, 64)
    assert setting == 3
    assert full == [7, 3, 5, 4]


def test_search_passes_other_failures_and_a_falling_frequency():
    def broken(s):
        raise MeasureError("fit.txt has an unparsed line")

    with pytest.raises(MeasureError, match="unparsed"):
        fit.search_setting(broken, lambda s: 3e9, 2.5e9, 64)

    falling = {s: 3.0e9 - 10e6 * s for s in range(64)}
    with pytest.raises(MeasureError, match="does not rise"):
        fit.search_setting(lambda s: falling[s], None, 3.2e9, 64)

    # one setting out of order on the bisection's path
    bent = ladder_of_settings(30e6)
    bent[23] = bent[31] + 1e6
    with pytest.raises(MeasureError, match="does not rise"):
        fit.search_setting(lambda s: bent[s], None, 2.0e9 + 30e6 * 26.4, 64)


# oscillator deck

def test_oscillator_integrates_its_frequency_error(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = loop_model.compile_blocks(tmp_path)
    offset = 2e6
    deck = f"""* oscillator phase
vtune vctrl 0 0.7
nosc vctrl psi vco_model
.model vco_model vco_phase fc=3e9 f0=3e9 k1={offset / 0.1:g} k2=0 vfit=0.6 cpin=0
.ic v(psi)=0.25
.control
pre_osdi {osdi['vco']}
tran 1n 1u 0 10n uic
let last = v(psi)[length(v(psi)) - 1]
echo psi_end = $&last
.endc
.end
"""
    (tmp_path / "osc.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "osc.sp"], cwd=tmp_path, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, proc.stdout[-500:]
    values = [line.split("=")[1] for line in proc.stdout.splitlines() if line.startswith("psi_end")]
    assert len(values) == 1, proc.stdout[-500:]
    # 2 MHz above fc for 1 us is two cycles of excess phase
    assert float(values[0]) == pytest.approx(2.25, abs=1e-3)




def test_response_summary_takes_extremes_in_either_order():
    codes = {22.4: 40, 28.8: 52}
    low = ("hi", 22.4, 1.3e6, 58.0)
    high = ("preset", 28.8, 2.2e6, 51.0)
    middle = ("lo", 28.8, 1.9e6, 55.0)
    for rows in ([low, middle, high], [high, middle, low]):
        figures = bench.response_summary(codes, rows)
        assert figures["bw_min_mhz"] == pytest.approx(1.3)
        assert figures["bw_max_mhz"] == pytest.approx(2.2)
        assert figures["pm_min_deg"] == pytest.approx(51.0)
        assert figures["icp_code_n288"] == 52
        assert figures["bw_hi_n224_mhz"] == pytest.approx(1.3)
        assert figures["bw_n288_mhz"] == pytest.approx(2.2)
        assert figures["pm_lo_n288_deg"] == pytest.approx(55.0)


def test_response_takes_each_level_at_the_preset_code_with_its_own_gain_and_kvco():
    osc = {"kvco": 1.0e9, "k1": 1.0e9, "k2": -0.5e9, "vfit": 0.6, "preset": 0.6}
    lf = {"r1": 4.96e3, "c1": 70e-12, "c2": 2.25e-12, "r3": 4e3, "c3": 0.75e-12}
    levels = {"preset": {"vctrl": 0.6, "gain": 80e-6, "lock": 0.0},
              "hi": {"vctrl": 0.75, "gain": 60e-6, "lock": 0.0}}
    blocks = {"oscillator": osc, "filter": lf, "loop_gain": {"code": 60, "levels": levels}}
    codes, gains, rows = bench.measure_response(blocks)
    assert gains["hi"][25.6] == pytest.approx(1e-6 * codes[25.6])
    by_place = {(level, n): fc for level, n, fc, _ in rows}
    assert len(by_place) == 6
    # at 0.75 V both the gain and the slope of the curve (0.85 GHz/V) are lower
    assert by_place["hi", 25.6] < by_place["preset", 25.6]


def test_response_summary_refuses_no_rows():
    with pytest.raises(MeasureError):
        bench.response_summary({}, [])
