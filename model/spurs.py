"""Spurs of the output phase, as phase-modulation sidebands in dBc.

The record holds the output phase in radians, one sample per reference cycle. A phase tone of
amplitude A rad gives two sidebands of 20 log10(A/2) dBc each. The long FFT finds fractional
spurs; the spectrogram of short windows finds wandering spurs, whose frequency moves too fast
for the long FFT to hold them in one bin.
"""

from dataclasses import dataclass

import numpy as np

FREF = 125e6
M = 2**20
LOWEST_HZ = FREF / M
WINDOW = 2**11

# the second accumulator of a 20-bit MASH 1-1 repeats within 2M cycles, so every fractional
# spur of a steady loop is a harmonic of FREF / 2M
MASH_PERIOD = 2 * M

# flat-top window (five cosine terms): a tone reads within 0.02 dB wherever it falls
# between bins, at the cost of a main lobe of +-5 bins
FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)

# bins closer to zero than this hold the record's own wander, not a tone
FIRST_BIN = 2
SAME_DB = 0.1


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Spur:
    dbc: float
    hz: float
    kind: str


def flat_top(length):
    n = np.arange(length)
    angle = 2 * np.pi * n / length
    window = np.zeros(length)
    for k, a in enumerate(FLAT_TOP):
        window += (-1) ** k * a * np.cos(k * angle)
    return window


def check_record(phase, sample_hz, lowest_hz, window):
    record = np.asarray(phase)
    if record.ndim != 1:
        raise RecordError(f"phase record must be one-dimensional, got shape {record.shape}")
    if record.size == 0:
        raise RecordError("phase record is empty")
    if not np.issubdtype(record.dtype, np.number) or np.iscomplexobj(record):
        raise RecordError(f"phase record must hold real numbers, got {record.dtype}")
    record = record.astype(float)
    if not np.all(np.isfinite(record)):
        raise RecordError("phase record holds NaN or infinite samples")
    if not (sample_hz > 0 and lowest_hz > 0 and window >= 16):
        raise RecordError("sample rate, lowest tone and window must be positive")
    needed = int(np.ceil(2 * sample_hz / lowest_hz * (1 - 1e-9)))
    if record.size < needed:
        raise RecordError(f"{record.size} samples hold fewer than two periods of {lowest_hz:g} Hz ({needed})")
    if record.size < window:
        raise RecordError(f"{record.size} samples are shorter than one spectrogram window ({window})")
    return record


def sideband_dbc(spectrum, window_sum):
    # |X| = A/2 sum(w) for a tone of amplitude A, and a sideband is A/2
    magnitude = np.abs(spectrum) / window_sum
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.maximum(magnitude, 1e-300))


def long_fft(record, sample_hz, lowest_hz, period=None):
    """Sideband level of every bin of the whole record, from the lowest tone upwards.

    With a known period the record is cut to whole periods and left unwindowed, so that
    harmonics one bin apart read exactly; the flat-top window would add neighbours together.
    """
    if period:
        whole = record.size // period * period
        if whole == 0:
            raise RecordError(f"{record.size} samples are shorter than one period of {period}")
        record = record[:whole]
        window = np.ones(whole)
        first = whole // period
    else:
        window = flat_top(record.size)
        first = max(FIRST_BIN, int(np.ceil(0.75 * lowest_hz * record.size / sample_hz)))
    spectrum = np.fft.rfft((record - record.mean()) * window)
    hz = np.fft.rfftfreq(record.size, 1 / sample_hz)
    return hz[first:], sideband_dbc(spectrum[first:], window.sum())


def spectrogram(record, sample_hz, window=WINDOW, hop=None):
    """Sideband level of every bin of windows that overlap by half, as rows of (time, bin)."""
    hop = hop or window // 2
    shape = flat_top(window)
    starts = np.arange(0, record.size - window + 1, hop)
    hz = np.fft.rfftfreq(window, 1 / sample_hz)[FIRST_BIN:]
    levels = np.empty((len(starts), len(hz)))
    chunk = 256
    for first in range(0, len(starts), chunk):
        index = starts[first:first + chunk, None] + np.arange(window)[None, :]
        frames = record[index]
        frames = frames - frames.mean(axis=1, keepdims=True)
        spectrum = np.fft.rfft(frames * shape, axis=1)[:, FIRST_BIN:]
        levels[first:first + len(frames)] = sideband_dbc(spectrum, shape.sum())
    return starts / sample_hz, hz, levels


def worst_spur(phase, sample_hz=FREF, lowest_hz=LOWEST_HZ, window=WINDOW, period=None):
    """Largest sideband of the long FFT and of the spectrogram; period in samples, if known."""
    record = check_record(phase, sample_hz, lowest_hz, window)
    if period is not None and (int(period) != period or period < 2):
        raise RecordError(f"period {period!r} is not a whole number of samples")

    hz, levels = long_fft(record, sample_hz, lowest_hz, period)
    k = int(np.argmax(levels))
    fractional = Spur(float(levels[k]), float(hz[k]), "fractional")

    _, bins, table = spectrogram(record, sample_hz, window)
    row, column = np.unravel_index(int(np.argmax(table)), table.shape)
    wandering = Spur(float(table[row, column]), float(bins[column]), "wandering")

    # a steady tone reads the same in both, and the long FFT places it more finely
    if wandering.dbc <= fractional.dbc + SAME_DB:
        return Spur(max(fractional.dbc, wandering.dbc), fractional.hz, fractional.kind)
    return wandering


def tone_amplitude(dbc):
    """Phase amplitude in rad of a tone whose sidebands read dbc."""
    return 2 * 10 ** (dbc / 20)
