import random
import shutil
import subprocess
from pathlib import Path

import pytest

import icarus

from model import mash, replay

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/cases/dtc_cal_bench.sv"
SOURCES = ["dtc_cal.sv", "dtc_code.sv", "serial_divider.sv"]
SEED = 31


def mash_residues(x, count):
    return [step.residue for step in mash.modulator(23, x, count)]


def large_residues(pick, count):
    return [pick.choice((1, -1)) * pick.randrange(mash.M * 7 // 8, mash.M) for _ in range(count)]


def early_sequence(pick, residues, plan):
    """early of each falling edge from segments of (edges, correlation with the residue that
    the trim pairs it with, chance of early when uncorrelated)."""
    result = []
    for edges, correlation, chance in plan:
        for _ in range(edges):
            k = len(result)
            paired = residues[k - 2] if k >= 2 else 0
            if correlation:
                noise = pick.gauss(0, mash.M / 4)
                result.append(int(correlation * paired + noise > 0))
            else:
                result.append(int(pick.random() < chance))
    return result


def tracking_case():
    pick = random.Random(SEED)
    residues = mash_residues(262145, 12000)
    plan = [(3000, 1, 0), (2000, 0, 0.5), (1500, 0, 0.9), (2500, 0, 0.1), (3000, -1, 0)]
    return residues, early_sequence(pick, residues, plan)


def limit_case():
    pick = random.Random(SEED + 1)
    residues = large_residues(pick, 9000)
    plan = [(1000, 0, 0.5), (8000, -1, 0)]
    return residues, early_sequence(pick, residues, plan)


def dither_case():
    pick = random.Random(SEED + 2)
    residues = [pick.randrange(-mash.M + 1, mash.M + 1) for _ in range(4000)]
    return residues, [pick.randrange(2) for _ in residues]


def simulate(tmp_path, residues, early, rtl=ROOT / "rtl", code_dither=False):
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("".join(f"{r} {e}\n" for r, e in zip(residues, early)))
    run = icarus.simulate(tmp_path, "dtc_cal_bench", [BENCH, *(Path(rtl) / name for name in SOURCES)],
                          [f"+inputs={inputs}", f"+code_dither={int(code_dither)}"])
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert f"done {len(residues)}" in lines, run.stdout[-2000:]
    return [tuple(int(v) for v in line.split()[1:]) for line in lines if line.startswith("edge ")]


def modelled(residues, early, code_dither=False):
    calibration = replay.Calibration(code_dither=code_dither)
    rows = []
    for residue, decision in zip(residues, early):
        calibration.clock(residue, (mash.M - residue) >> 6, decision)
        rows.append((calibration.ratio, calibration.mean, calibration.balance, calibration.samp_trim,
                     calibration.code, int(calibration.bypass), int(calibration.failed)))
    return rows


def first_difference(rtl_rows, model_rows):
    for k, (a, b) in enumerate(zip(rtl_rows, model_rows)):
        if a != b:
            return k, a, b
    return None


def test_trim_matches_rtl_while_tracking(tmp_path):
    residues, early = tracking_case()
    rows = simulate(tmp_path, residues, early)
    model_rows = modelled(residues, early)
    assert len(rows) == len(model_rows)
    assert first_difference(rows, model_rows) is None

    # the sequence reached what it was built for
    ratios = [row[0] for row in rows]
    trims = [row[3] for row in rows]
    assert max(ratios) - ratios[600] > 10 << 18
    assert ratios[-1] < ratios[6000]
    assert min(trims) == 0 and max(trims) == replay.SAMPLER_CODES - 1
    assert not any(row[6] for row in rows)


def test_trim_matches_rtl_at_its_limit(tmp_path):
    residues, early = limit_case()
    rows = simulate(tmp_path, residues, early)
    assert first_difference(rows, modelled(residues, early)) is None
    assert min(row[0] for row in rows) == replay.RATIO_LOWEST
    failed_at = next(k for k, row in enumerate(rows) if row[6])
    assert failed_at < len(rows) - 500
    assert rows[-1][5] == 1


def test_trim_matches_rtl_with_code_dither(tmp_path):
    residues, early = dither_case()
    rows = simulate(tmp_path, residues, early, code_dither=True)
    assert first_difference(rows, modelled(residues, early, code_dither=True)) is None


@pytest.mark.parametrize("patch", ["logic_lms_sign.patch", "dtc_cal_step_shift.patch"])
def test_changed_update_is_caught(tmp_path, patch):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    copy = tmp_path / "rtl"
    copy.mkdir()
    for name in SOURCES:
        shutil.copy(ROOT / "rtl" / name, copy / name)
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests/faults" / patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    residues, early = tracking_case()
    rows = simulate(tmp_path, residues[:2000], early[:2000], rtl=copy)
    assert first_difference(rows, modelled(residues[:2000], early[:2000])) is not None


def test_model_refuses_a_ratio_wider_than_the_register():
    with pytest.raises(ValueError):
        replay.Calibration(ratio=2**30)
