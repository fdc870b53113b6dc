import pytest

from model import pump_code as pc


def test_known_codes():
    # 2500 / (2.41 * 0.573e-6) = 1.8104e9 Hz/V over Kvco / N
    assert pc.pump_code(1.2e9, 28.8) == 43
    assert pc.pump_code(2.4e9, 22.4) == 17
    assert pc.pump_code(0.53e9, 28.8) == 98
    assert pc.pump_code(0.53e9, 22.4) == 77


def test_code_falls_as_kvco_rises():
    assert pc.pump_code(2 * 1.2e9, 28.8) == 22
    assert pc.pump_code(1.2e9, 2 * 28.8) == 87


def test_constants_agree():
    assert pc.DESIGN_GAIN == pytest.approx(pc.GAIN_A * pc.UNIT_A * pc.SCALE)
    assert pc.loop_gain(pc.exact_code(1.2e9, 28.8), 1.2e9, 28.8) == pytest.approx(pc.DESIGN_GAIN, rel=1e-9)


def test_rounding_within_three_percent_over_the_range():
    worst = 0.0
    kvco_per_n = pc.KVCO_PER_N_MIN * (1 + 1e-9)
    while kvco_per_n < pc.KVCO_PER_N_MAX * (1 - 1e-9):
        code = pc.pump_code(kvco_per_n * 25, 25)
        assert 0 <= code <= 127
        worst = max(worst, abs(pc.loop_gain(code, kvco_per_n, 1) / pc.DESIGN_GAIN - 1))
        kvco_per_n *= 1.0007
    assert 0.02 < worst <= 0.03


def test_specified_spread_is_covered():
    for kvco in (0.53e9, 2.4e9):
        for n in (22.4, 28.8):
            code = pc.pump_code(kvco, n)
            assert abs(pc.loop_gain(code, kvco, n) / pc.DESIGN_GAIN - 1) <= 0.03


@pytest.mark.parametrize("kvco_per_n", [0.95 * 14.20e6, 1.05 * 108.6e6, 1e12])
def test_outside_the_range_raises(kvco_per_n):
    with pytest.raises(ValueError):
        pc.pump_code(kvco_per_n * 25, 25)


@pytest.mark.parametrize("kvco, n", [(0.0, 25), (-1e9, 25), (1e9, 0), (float("nan"), 25), ("1e9", 25), (1e9, None)])
def test_garbled_input_raises(kvco, n):
    with pytest.raises(ValueError):
        pc.pump_code(kvco, n)


def test_logic_takes_the_same_constants():
    import re
    from pathlib import Path

    text = (Path(__file__).resolve().parent.parent / "rtl" / "gaitsynth_logic.sv").read_text()
    found = {name: float(value) for name, value in
             re.findall(r"localparam real (PUMP_\w+)\s*=\s*([0-9.e+-]+);", text)}
    assert found == {"PUMP_UNIT": pc.UNIT_A, "PUMP_GAIN": pc.GAIN_A, "PUMP_DESIGN": pc.DESIGN_GAIN}
