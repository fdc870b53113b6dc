from dataclasses import replace

import numpy as np
import pytest

from model import mash, mismatch_study, replay, spurs

LSB = 1.303e-12
D0 = 480e-12
HALF = mash.M // 2 + 1


def quiet(**changes):
    return replace(replay.Loop(), trim=False, **changes)


# modulator and code path against the reference model

@pytest.mark.parametrize("x, dither", [(HALF, False), (1, False), (262145, True), (77777, True)])
def test_residues_match_reference_model(x, dither):
    steps = 3000
    expected = [step.residue for step in mash.modulator(23, x, steps, dither)]
    assert replay.residues(23, x, steps, dither).tolist() == expected


@pytest.mark.parametrize("x, code_dither", [(HALF, False), (262145, True)])
def test_codes_match_reference_model(x, code_dither):
    dtc = replay.Dtc.linear(LSB, D0)
    gain = round(dtc.gain * 4096) / 4096
    edges = 2000
    result = replay.run(quiet(x=x, code_dither=code_dither), dtc, edges, gain=gain)
    expected = [launch.code for launch in mash.launches(23, x, round(gain * 4096), edges, code_dither=code_dither)]
    assert result.code.tolist() == expected


def wide_codes(x, gain, edges, bits, span):
    """Codes of a code path whose u takes bits fresh LFSR bits a launch over 2^span steps."""
    lfsr = mash.code_lfsr()
    ratio_value = mash.ratio(gain, 23, x)
    steps = mash.modulator(23, x, edges)
    earlier = [0, 0]
    codes = []
    for edge in range(edges):
        u = 0
        for _ in range(bits):
            u = u << 1 | lfsr.bit()
        complement = (mash.M - earlier[0]) >> 6
        codes.append(mash.clamp((ratio_value * complement + (u << (24 + span - bits))) >> 24))
        earlier = [earlier[1], steps[edge].residue]
    return codes


@pytest.mark.parametrize("bits, span", [(1, 0), (4, 2), (6, 3)])
def test_wide_code_dither_matches_its_reference(bits, span):
    dtc = replay.Dtc.linear(LSB, D0)
    gain = round(dtc.gain * 4096) / 4096
    loop = quiet(x=262145, code_dither=True, code_dither_bits=bits, code_dither_span=span)
    result = replay.run(loop, dtc, 2000, gain=gain)
    assert result.code.tolist() == wide_codes(262145, round(gain * 4096), 2000, bits, span)


def test_wide_code_dither_spreads_the_code_by_its_span():
    dtc = replay.Dtc.linear(LSB, D0)
    plain = replay.run(quiet(x=262145), dtc, 2**13)
    wide = replay.run(quiet(x=262145, code_dither=True, code_dither_bits=4, code_dither_span=2), dtc, 2**13)
    added = wide.code - plain.code
    assert added.min() == 0 and added.max() == 4
    # u runs over 0 to 15/16 of four steps, 1.875 steps on average
    assert np.mean(added) == pytest.approx(1.875, abs=0.1)


def test_default_code_path_is_the_logic_own():
    dtc = replay.Dtc.linear(LSB, D0)
    one = replay.run(quiet(x=262145, code_dither=True), dtc, 3000)
    same = replay.run(quiet(x=262145, code_dither=True, code_dither_bits=1, code_dither_span=0), dtc, 3000)
    assert one.code.tolist() == same.code.tolist()


@pytest.mark.parametrize("bits, span", [(0, 0), (17, 0), (4, -1), (4, 7)])
def test_wide_code_dither_refuses_its_bad_layouts(bits, span):
    with pytest.raises(ValueError):
        replay.run(quiet(code_dither=True, code_dither_bits=bits, code_dither_span=span),
                   replay.Dtc.linear(LSB, D0), 100)


# residue of the cancellation

def test_integer_ratio_has_no_spur():
    dtc = replay.Dtc.linear(LSB, D0)
    result = replay.run(replace(replay.Loop(), x=0, mismatch=0.03), dtc, 2**15, record_from=2**13)
    assert np.ptp(result.error) < 1e-15
    spur = spurs.worst_spur(result.phase - result.phase[0], lowest_hz=spurs.FREF / 2**12)
    assert spur.dbc < -150


def test_ideal_dtc_leaves_quantization_alone():
    dtc = replay.Dtc.linear(LSB, D0)
    on = replay.run(quiet(), dtc, 2**14, record_from=2**12)
    off = replay.run(quiet(dtc_enable=False), dtc, 2**14, record_from=2**12)
    assert np.ptp(on.error) < 2 * LSB
    assert np.ptp(off.error) > 0.9 * replay.Loop().tvco
    assert np.std(off.phase) > 20 * np.std(on.phase)


def test_loop_settles_on_the_pump_lock_point():
    mismatch, reset = 0.04, 200e-12
    dtc = replay.Dtc.linear(LSB, D0)
    result = replay.run(quiet(mismatch=mismatch, reset=reset), dtc, 2**14, record_from=2**13)
    assert np.mean(result.error) == pytest.approx(-mismatch * reset, abs=0.5 * LSB)


def test_measured_charge_curve_sets_gain_and_lock_point():
    icp = replay.Loop().icp
    offset = 3e-12
    errors = [-50e-12, -10e-12, 0.0, 10e-12, 50e-12]
    curve = (errors, [icp * (e - offset) for e in errors])
    dtc = replay.Dtc.linear(LSB, D0)
    measured = replay.run(quiet(charge_curve=curve), dtc, 2**14, record_from=2**13)
    assert np.mean(measured.error) == pytest.approx(offset, abs=0.5 * LSB)
    # the same gain as the parametric pump, so the same response to the residue
    parametric = replay.run(quiet(), dtc, 2**14, record_from=2**13)
    assert np.std(measured.phase) == pytest.approx(np.std(parametric.phase), rel=0.05)


@pytest.mark.parametrize("curve", [
    ([0.0], [1.0]),
    ([-1e-12, 1e-12], [1e-15, -1e-15]),
    ([-1e-12, 1e-12], [1e-15, 2e-15]),
])
def test_bad_charge_curve(curve):
    with pytest.raises(ValueError):
        replay.run(quiet(charge_curve=curve), replay.Dtc.linear(LSB, D0), 10)


# spur of a known INL pattern

def test_inl_pattern_spur_where_expected():
    x = 2**8
    period = 8192
    inl = 4e-12 * np.sin(2 * np.pi * np.arange(replay.CODES) / replay.CODES)
    bowed = replay.Dtc(replay.Dtc.linear(LSB, D0).delay + inl)
    loop = quiet(x=x)
    result = replay.run(loop, bowed, 2**16 + period, gain=replay.Dtc.linear(LSB).gain, record_from=period)
    spur = spurs.worst_spur(result.phase, lowest_hz=spurs.FREF / period)

    # in band the output phase follows the INL error at the PFD, 2 pi fvco per second
    predicted = 2 * np.pi * inl[result.code] / loop.tvco
    hz, levels = spurs.long_fft(predicted, spurs.FREF, spurs.FREF / period)
    band = hz < 100e3
    k = int(np.argmax(levels[band]))
    assert spur.hz == pytest.approx(hz[band][k], rel=0.01)
    harmonic = spur.hz / (spurs.FREF / period)
    assert harmonic == pytest.approx(round(harmonic), abs=0.01)
    assert spur.dbc == pytest.approx(levels[band][k], abs=1.0)


def test_inl_spur_grows_with_inl():
    x = 2**8
    period = 8192
    bow = np.sin(np.pi * np.arange(replay.CODES) / replay.CODES)
    levels = []
    for size in (5e-12, 20e-12):
        dtc = replay.Dtc(replay.Dtc.linear(LSB, D0).delay + size * bow)
        result = replay.run(quiet(x=x), dtc, 2**16 + period, gain=replay.Dtc.linear(LSB).gain, record_from=period)
        levels.append(spurs.worst_spur(result.phase, lowest_hz=spurs.FREF / period).dbc)
    assert levels[1] - levels[0] == pytest.approx(12.0, abs=1.5)


# gain trim

@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_trim_converges_from_either_side(offset):
    dtc = replay.Dtc.linear(LSB, D0)
    result = replay.run(replay.Loop(), dtc, 12500, gain=dtc.gain * (1 + offset))
    assert result.gain[-1] == pytest.approx(dtc.gain, rel=0.01)
    assert abs(result.gain[0] - dtc.gain) > 0.09 * dtc.gain


def test_spur_run_records_after_trim():
    dtc = replay.Dtc.linear(LSB, D0)
    result = replay.spur_run(replay.Loop(x=262145), dtc, 2**12, trim_cycles=12500, settle_cycles=2**12)
    assert len(result.phase) == 2**12
    assert result.state["trim_gain"] == pytest.approx(dtc.gain, rel=0.01)


# refused inputs

@pytest.mark.parametrize("delay", [np.zeros(1023), np.full(1024, np.nan), np.linspace(1e-9, 0, 1024)])
def test_bad_dtc_table(delay):
    with pytest.raises(ValueError):
        replay.Dtc(delay)


def test_table_needs_end_codes():
    with pytest.raises(ValueError):
        replay.Dtc.from_table({0: 0.0, 512: 600e-12})


def test_table_interpolates_between_codes():
    dtc = replay.Dtc.from_table({0: 100e-12, 512: 700e-12, 1023: 1100e-12})
    assert dtc.delay[256] == pytest.approx(400e-12)
    assert dtc.delay[1023] == pytest.approx(1100e-12)


def test_x_out_of_range():
    with pytest.raises(ValueError):
        replay.residues(23, mash.M, 10)


# trim of the logic

@pytest.mark.parametrize("offset, low, high", [(8e-12, 20, 23), (-8e-12, 9, 12)])
def test_sampler_trim_moves_the_sampler_onto_the_lock_point(offset, low, high):
    # the trim lowers the sampler's zero by one step a code, so +8 ps needs about 5 codes up
    dtc = replay.Dtc.linear(LSB, D0)
    loop = replace(replay.Loop(), sampler_offset=offset, sampler_step=1.5e-12)
    result = replay.run(loop, dtc, 2**15, record_from=2**14)
    assert low <= np.median(result.samp_trim) <= high


def test_reset_ratio_is_the_logic_own():
    assert replay.load_ratio(replay.GAIN_RESET, replay.FREQUENCY_RESET) == 73584278


def test_ratio_is_bounded_on_load():
    divisor = 23 * mash.M + 1
    assert replay.load_ratio(100 * 4096, divisor) == replay.RATIO_LOWEST
    assert replay.load_ratio(60000 * 4096, divisor) == replay.RATIO_HIGHEST


def test_rescale_keeps_the_gain():
    old, new = 23 * mash.M + HALF, 23 * mash.M + 1
    ratio = replay.load_ratio(6400 * 4096, old)
    carried = replay.rescale_ratio(ratio, old, new)
    assert carried * new / 2**26 / 4096 == pytest.approx(6400, abs=2 / 4096)
    assert carried > ratio


@pytest.mark.parametrize("early, sign", [(1, 1), (0, -1)])
def test_trim_follows_the_sign_of_its_sampler(early, sign):
    # r = 1/2 above a zero mean moves G/N by (r - rbar)/32 steps a VCO period, four edges on
    calibration = replay.Calibration(ratio=300 << 18, running=True)
    for _ in range(4):
        calibration.clock(mash.M // 2, (mash.M - mash.M // 2) >> 6, early)
    assert calibration.ratio == (300 << 18) + sign * ((mash.M // 2) >> 7)


# offline study of the mismatch samples

def bowed_sample():
    nominal = replay.Dtc.linear(LSB, D0)
    coarse, fine = mismatch_study.parts(nominal)
    index = np.arange(replay.COARSE_SETTINGS)
    bow = 2e-12 * (index / 31.0) ** 2
    steps = 0.3e-12 * np.where(index % 2, 1.0, -1.0)
    short = fine * np.array([1.0, 1.0, 1.0, 0.98, 1.02])
    return nominal, replay.Dtc.from_bits(coarse + bow + steps, short), bow, steps


def test_area_estimate_shrinks_the_deviation_by_the_root_of_the_area():
    nominal, sample, _, _ = bowed_sample()
    larger = mismatch_study.scaled(sample, nominal, 4.0)
    assert np.allclose(larger.delay - nominal.delay, (sample.delay - nominal.delay) / 2, rtol=0, atol=1e-20)
    with pytest.raises(mismatch_study.StudyError):
        mismatch_study.scaled(sample, nominal, 0.0)


def test_parts_of_a_sample_go_where_asked():
    nominal, sample, bow, steps = bowed_sample()
    coarse = mismatch_study.mixed(sample, nominal, "sample", "nominal")
    fine = mismatch_study.mixed(sample, nominal, "nominal", "sample")
    assert np.allclose(coarse.delay[::32], sample.delay[::32], rtol=0, atol=1e-20)
    assert np.allclose(np.diff(coarse.delay[:32]), LSB, rtol=0, atol=1e-20)
    assert np.allclose(fine.delay[::32], nominal.delay[::32], rtol=0, atol=1e-20)
    assert fine.delay[8] - fine.delay[0] == pytest.approx(0.98 * 8 * LSB, rel=1e-9)

    # a cubic takes up to 0.1 ps of the alternating steps near the ends
    bowed = mismatch_study.coarse_pattern(sample, nominal, "bow")
    stepped = mismatch_study.coarse_pattern(sample, nominal, "steps")
    assert np.allclose(bowed.delay[::32] - nominal.delay[::32], bow, rtol=0, atol=0.12e-12)
    assert np.allclose(stepped.delay[::32] - nominal.delay[::32], steps, rtol=0, atol=0.12e-12)


def test_study_refuses_garbled_inputs(tmp_path):
    (tmp_path / "dtc.json").write_text('{"delay": [1e-9, 2e-9]}')
    with pytest.raises(mismatch_study.StudyError):
        mismatch_study.read_dtc(tmp_path / "dtc.json")
    with pytest.raises(mismatch_study.StudyError):
        mismatch_study.read_dtc(tmp_path / "missing.json")
    with pytest.raises(mismatch_study.StudyError):
        mismatch_study.sample_files(tmp_path)
    for text in ("wide:4", "wide:20:0", "area:-1", "larger"):
        with pytest.raises(mismatch_study.StudyError):
            mismatch_study.parse_case(text)
    with pytest.raises(mismatch_study.StudyError):
        mismatch_study.case_setup({"name": "coarse"}, replay.Dtc.linear(LSB, D0), None, 23, 1)


def test_worst_rows_keep_the_highest_ratio_either_way():
    rows = [{"case": "as-built", "sample": 1, "x": 1, "dbc": -36.0},
            {"case": "as-built", "sample": 1, "x": 3, "dbc": -38.0}]
    for order in (rows, rows[::-1]):
        assert mismatch_study.worst_rows(order)[("as-built", 1)]["x"] == 1
