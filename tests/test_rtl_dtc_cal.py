from pathlib import Path

import pytest

from icarus import simulate

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("dtc_cal.sv", "dtc_code.sv", "mash11.sv", "serial_divider.sv")]
LIMIT = 16384
QUIET = 4096

# The sampler says early on a positive regressor while G/N is below the wanted value, and on a
# negative one while it is above, so each update moves G/N towards it; +flip sets the share
# of decisions inverted at random and +swing moves the wanted value up and down by that share
# every +period cycles. The preset mode loads the reset gain, then the foreground trim starts.
BENCH = ROOT / "tests/cases/dtc_cal_foreground_bench.sv"


def run_bench(tmp_path, *plusargs):
    run = simulate(tmp_path, "dtc_cal_foreground_bench", [BENCH, *RTL], plusargs)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert "done" in lines, run.stdout
    values = {}
    for line in lines:
        words = line.split()
        if words and words[0] in ("started", "ratio"):
            values.update({words[k]: float(words[k + 1]) for k in range(0, len(words), 2)})
    return values


def test_foreground_ends_on_convergence(tmp_path):
    found = run_bench(tmp_path)
    assert found["started"] > 0 and found["failed"] < 0
    length = found["ended"] - found["started"]
    assert QUIET < length < LIMIT
    assert found["gear"] == 0
    assert found["ratio"] == pytest.approx(found["wanted"], rel=5e-3)


def test_foreground_that_never_settles_fails_at_the_limit(tmp_path):
    found = run_bench(tmp_path, "+swing=0.1", "+period=2000")
    assert found["ended"] >= 0
    assert found["failed"] - found["started"] == pytest.approx(LIMIT, abs=3)


def test_new_ratio_waits_for_the_foreground(tmp_path):
    found = run_bench(tmp_path, "+request=1000")
    assert found["failed"] < 0
    assert found["acknowledged"] > found["ended"] > found["started"] + 1000
    assert found["frac"] == 0x40001
