import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402


def test_figures_read_in_order():
    text = "duty_pct = 49.5\nnoise line\nma = 2.25e0 mA\n"
    assert crossings.figures(text) == [("duty_pct", 49.5), ("ma", 2.25)]


def test_figures_skip_garbled_lines():
    text = "a = b\n = 3\nx y = 2\nrate = nan\n"
    values = crossings.figures(text)
    assert [name for name, _ in values] == ["rate"]


def test_bench_figures_by_run_folder(tmp_path):
    for name, text in (("slow_cold", "duty_pct = 47.1\n"), ("slow_cold_temp_-40", "duty_pct = 52.3\n"),
                       ("ff_wcs", "duty_pct = 49.0\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(text)
    values = crossings.bench_figures(tmp_path, "slow_cold")
    assert values == [("slow_cold: duty_pct", 47.1), ("slow_cold_temp_-40: duty_pct", 52.3)]


def test_bench_figures_fail_without_a_run_or_log(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.bench_figures(tmp_path, "ss_bcs")
    (tmp_path / "ss_bcs").mkdir()
    with pytest.raises(FileNotFoundError):
        crossings.bench_figures(tmp_path, "ss_bcs")
