from pathlib import Path

import pytest

from icarus import simulate
from model import mash

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("loop_cosim.sv", "mash11.sv", "dtc_code.sv")]

def launches_rtl(tmp_path, nint, frac, gain, edges, extra=()):
    run = simulate(tmp_path, "cosim_bench", [ROOT / "tests/cases/cosim_bench.sv", *RTL],
                   [f"+nint={nint}", f"+frac={frac}", f"+gain={gain}", f"+edges={edges}", *extra])
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert "done" in lines
    rows = [tuple(int(v) for v in line.split()[1:]) for line in lines if line.startswith("launch")]
    assert len(rows) == edges
    return rows


def expected(nint, frac, gain, edges, **options):
    gain_fixed = round(gain * 4096)
    return [(l.p, l.code, l.bypass, l.residue >> 7)
            for l in mash.launches(nint, frac, gain_fixed, edges, **options)]


@pytest.mark.parametrize("nint, frac, gain", [(28, 524289, 7936.5), (23, 1, 5200.0), (22, 262145, 9000.25)])
def test_launches_match_model(tmp_path, nint, frac, gain):
    assert launches_rtl(tmp_path, nint, frac, gain, 200) == expected(nint, frac, gain, 200)


def test_dithered_launches_match_model(tmp_path):
    rows = launches_rtl(tmp_path, 25, 699051, 6000.0, 200, ["+dither=1", "+code_dither=1"])
    assert rows == expected(25, 699051, 6000.0, 200, dither=True, code_dither=True)


def test_bypass_follows_dtc_enable(tmp_path):
    rows = launches_rtl(tmp_path, 28, 524289, 8000.0, 5, ["+dtc_enable=0"])
    assert all(row[2] == 1 for row in rows)


def test_code_clamps_at_full_scale():
    ratio = mash.ratio(12000 * 4096, 22, 419431)
    assert mash.code(ratio, -mash.M + 1, 0) == 1023
    assert mash.code(ratio, mash.M - 1, 0) == 0


def test_code_follows_residue_sign():
    # larger residue means a later divider edge, so a shorter DTC delay
    ratio = mash.ratio(8000 * 4096, 28, 524289)
    assert mash.code(ratio, mash.M // 2, 0) < mash.code(ratio, 0, 0) < mash.code(ratio, -mash.M // 2, 0)
    # G/N = 8000 / 28.5 = 280.7 steps a VCO period at r = 0
    assert mash.code(ratio, 0, 0) == 280


def test_missing_gain_fails(tmp_path):
    run = simulate(tmp_path, "cosim_bench", [ROOT / "tests/cases/cosim_bench.sv", *RTL],
                   ["+nint=28", "+frac=524289", "+edges=3"])
    assert run.returncode != 0 or "missing +gain" in run.stdout + run.stderr
    assert "done" not in run.stdout


def test_nint_out_of_range_fails(tmp_path):
    run = simulate(tmp_path, "cosim_bench", [ROOT / "tests/cases/cosim_bench.sv", *RTL],
                   ["+nint=31", "+frac=0", "+gain=8000", "+edges=3"])
    assert "done" not in run.stdout


def test_modulator_mean_ratio():
    steps = mash.modulator(23, 1 << 18, 1 << 12)
    assert sum(s.y for s in steps) / len(steps) == pytest.approx(0.25, abs=2 / len(steps))
    assert all(-1 <= s.y <= 2 for s in steps)
    assert all(abs(s.residue) < mash.M for s in steps)
