import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402


@pytest.mark.parametrize("nint, frac, expected", [("23", "1.0", (23, 1)), ("23.0", "524289", (23, 524289)),
                                                  ("28", "0", (28, 0))])
def test_row_ratio_read_as_whole_numbers(monkeypatch, nint, frac, expected):
    monkeypatch.setenv("SIGNOFF_NINT", nint)
    monkeypatch.setenv("SIGNOFF_FRAC", frac)
    assert spice.ratio_setting() == expected


@pytest.mark.parametrize("nint, frac", [("23", ""), ("", "1"), ("23", "0.5"), ("23.5", "1"), ("40", "1"),
                                        ("x", "1"), ("23", "1048576"), ("23", "-1")])
def test_bad_or_missing_ratio_fails(monkeypatch, nint, frac):
    monkeypatch.setenv("SIGNOFF_NINT", nint)
    monkeypatch.setenv("SIGNOFF_FRAC", frac)
    with pytest.raises(spice.RatioError):
        spice.ratio_setting()


@pytest.mark.parametrize("missing", ["SIGNOFF_NINT", "SIGNOFF_FRAC"])
def test_unset_ratio_fails(monkeypatch, missing):
    monkeypatch.setenv("SIGNOFF_NINT", "23")
    monkeypatch.setenv("SIGNOFF_FRAC", "1")
    monkeypatch.delenv(missing)
    with pytest.raises(spice.RatioError, match=missing):
        spice.ratio_setting()


def test_loop_bench_takes_the_row_ratio(monkeypatch):
    import loop
    monkeypatch.setenv("SIGNOFF_NINT", "28.0")
    monkeypatch.setenv("SIGNOFF_FRAC", "524289")
    nint, frac, ratio, frequency = loop.row_ratio()
    assert (nint, frac) == (28, 524289)
    assert ratio == pytest.approx(28.5000010, abs=1e-6)
    assert frequency == pytest.approx(3.5625e9, rel=1e-6)
    monkeypatch.delenv("SIGNOFF_NINT")
    with pytest.raises(spice.RatioError):
        loop.row_ratio()
