import numpy as np
import pytest

from model.spurs import FREF, LOWEST_HZ, MASH_PERIOD, WINDOW, RecordError, tone_amplitude, worst_spur

SHORT = 2**16
SHORT_LOWEST = 4 * FREF / SHORT


def tone(length, hz, dbc, start=0.3):
    n = np.arange(length)
    return tone_amplitude(dbc) * np.cos(2 * np.pi * hz * n / FREF + start)


def chirp(length, start_hz, stop_hz, dbc):
    n = np.arange(length)
    rate = (stop_hz - start_hz) / length
    cycles = (start_hz * n + rate * n**2 / 2) / FREF
    return tone_amplitude(dbc) * np.sin(2 * np.pi * cycles)


# level and frequency of one tone

@pytest.mark.parametrize("offset", [0.0, 0.25, 0.5, 0.77])
def test_tone_level_between_bins(offset):
    bin_hz = FREF / SHORT
    hz = (1000 + offset) * bin_hz
    spur = worst_spur(tone(SHORT, hz, -40.0), lowest_hz=SHORT_LOWEST)
    assert spur.dbc == pytest.approx(-40.0, abs=1.0)
    assert spur.hz == pytest.approx(hz, abs=bin_hz)
    assert spur.kind == "fractional"


def test_tone_level_is_sideband_not_amplitude():
    # 10 mrad peak gives sidebands of 5 mrad, -46.0 dBc
    n = np.arange(SHORT)
    spur = worst_spur(0.01 * np.sin(2 * np.pi * 3.1e6 * n / FREF), lowest_hz=SHORT_LOWEST)
    assert spur.dbc == pytest.approx(-46.02, abs=0.2)


def test_lowest_fractional_spur_over_long_record():
    length = 2**21
    spur = worst_spur(tone(length, 119.2, -33.0) + 1e-3)
    assert spur.dbc == pytest.approx(-33.0, abs=1.0)
    assert spur.hz == pytest.approx(119.2, abs=FREF / length)
    assert spur.kind == "fractional"


def test_lowest_tone_over_one_mash_period():
    length = 2**21
    spur = worst_spur(tone(length, 119.2, -33.0), period=MASH_PERIOD)
    assert spur.dbc == pytest.approx(-33.0, abs=1.0)
    assert spur.hz == pytest.approx(119.2, abs=0.1)


@pytest.mark.parametrize("levels", [(-30.0, -36.0), (-36.0, -30.0)])
def test_harmonics_one_bin_apart_with_known_period(levels):
    # a flat-top window would sum these neighbours into a level neither has
    period = 2**16
    bin_hz = FREF / period
    record = np.tile(tone(period, 3 * bin_hz, levels[0]) + tone(period, 4 * bin_hz, levels[1], 1.1), 2)
    spur = worst_spur(record, lowest_hz=SHORT_LOWEST, period=period)
    assert spur.dbc == pytest.approx(-30.0, abs=0.1)
    assert spur.hz == pytest.approx((3 if levels[0] > levels[1] else 4) * bin_hz)


def test_period_longer_than_record():
    with pytest.raises(RecordError):
        worst_spur(np.zeros(SHORT), lowest_hz=SHORT_LOWEST, period=2 * SHORT)
    with pytest.raises(RecordError):
        worst_spur(np.zeros(SHORT), lowest_hz=SHORT_LOWEST, period=1000.5)


def test_lowest_tone_beside_a_higher_one():
    length = 2**21
    record = tone(length, 119.2, -50.0) + tone(length, 1.37e6, -40.0)
    spur = worst_spur(record)
    assert spur.dbc == pytest.approx(-40.0, abs=1.0)
    assert spur.hz == pytest.approx(1.37e6, abs=100)


# wandering tone

def test_chirp_found_by_spectrogram():
    length = 2**18
    record = chirp(length, 1e6, 3e6, -42.0)
    spur = worst_spur(record, lowest_hz=4 * FREF / length)
    assert spur.kind == "wandering"
    assert spur.dbc == pytest.approx(-42.0, abs=1.0)
    assert 1e6 - 1e5 < spur.hz < 3e6 + 1e5


def test_chirp_spread_in_long_fft():
    # the same chirp is 30 dB lower in the long FFT, so the spectrogram must be the one that reads it
    from model.spurs import long_fft
    length = 2**18
    _, levels = long_fft(chirp(length, 1e6, 3e6, -42.0), FREF, 4 * FREF / length)
    assert levels.max() < -60


# worst of unequal spurs

@pytest.mark.parametrize("levels", [(-40.0, -50.0), (-50.0, -40.0)])
def test_worst_of_two_tones(levels):
    record = tone(SHORT, 2.2e6, levels[0]) + tone(SHORT, 17.9e6, levels[1])
    spur = worst_spur(record, lowest_hz=SHORT_LOWEST)
    expected_hz = 2.2e6 if levels[0] > levels[1] else 17.9e6
    assert spur.dbc == pytest.approx(-40.0, abs=1.0)
    assert spur.hz == pytest.approx(expected_hz, abs=FREF / SHORT)


@pytest.mark.parametrize("chirp_db, tone_db, kind", [(-38.0, -45.0, "wandering"), (-45.0, -38.0, "fractional")])
def test_worst_of_tone_and_chirp(chirp_db, tone_db, kind):
    length = 2**18
    record = chirp(length, 1e6, 3e6, chirp_db) + tone(length, 20.3e6, tone_db)
    spur = worst_spur(record, lowest_hz=4 * FREF / length)
    assert spur.kind == kind
    assert spur.dbc == pytest.approx(-38.0, abs=1.0)


# refused records

def test_too_short_for_lowest_tone():
    with pytest.raises(RecordError, match="two periods"):
        worst_spur(tone(2**21 - 1, 119.2, -40.0))


def test_shorter_than_one_window():
    with pytest.raises(RecordError, match="window"):
        worst_spur(np.zeros(WINDOW - 1), lowest_hz=FREF)


@pytest.mark.parametrize("record", [
    np.array([]),
    np.zeros((2, SHORT)),
    np.full(SHORT, "a"),
    np.where(np.arange(SHORT) == 77, np.nan, 0.0),
    np.where(np.arange(SHORT) == 5, np.inf, 0.0),
    np.zeros(SHORT, dtype=complex),
])
def test_garbled_record(record):
    with pytest.raises(RecordError):
        worst_spur(record, lowest_hz=SHORT_LOWEST)


def test_default_lowest_tone_is_the_frequency_step():
    assert LOWEST_HZ == pytest.approx(119.209, abs=1e-3)
