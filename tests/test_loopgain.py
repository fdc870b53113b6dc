
import pytest

from model import loopgain
from model.loopgain import FIRST_CUT, Filter

# values of the plan's review, finding DR-03
REJECTED = Filter(r1=11e3, c1=30e-12, c2=1.9e-12, r3=5e3, c3=1.6e-12)
ICP = 50e-6
KVCO_PER_N = 24e6


def test_rejected_filter_margin_at_2mhz():
    assert loopgain.phase_margin(2.0e6, ICP, KVCO_PER_N, REJECTED) == pytest.approx(45.1, abs=0.5)
    no_delay = loopgain.phase_margin(2.0e6, ICP, KVCO_PER_N, REJECTED, delay=False)
    assert no_delay == pytest.approx(48.0, abs=0.5)


def test_first_cut_crossover_and_margin():
    fc, pm = loopgain.response(ICP, KVCO_PER_N, FIRST_CUT)
    assert fc == pytest.approx(2.0e6, rel=0.02)
    assert pm == pytest.approx(61.4, abs=0.5)


def test_margin_at_gain_extremes():
    low = loopgain.response(0.7 * ICP, KVCO_PER_N, FIRST_CUT)[1]
    high = loopgain.response(1.3 * ICP, KVCO_PER_N, FIRST_CUT)[1]
    assert low == pytest.approx(62.6, abs=0.5)
    assert high == pytest.approx(58.8, abs=0.5)


def test_double_current_moves_crossover():
    base = loopgain.crossover(ICP, KVCO_PER_N, FIRST_CUT)
    double = loopgain.crossover(2 * ICP, KVCO_PER_N, FIRST_CUT)
    assert 1.5 < double / base < 2.5


def test_c3_loads_c2():
    # a ladder solved without C3's load would not move when C3 grows
    heavy = Filter(r1=11e3, c1=40e-12, c2=1.3e-12, r3=10e3, c3=1.6e-12)
    assert loopgain.phase_margin(2e6, ICP, KVCO_PER_N, heavy) < loopgain.phase_margin(2e6, ICP, KVCO_PER_N, FIRST_CUT) - 5


def test_delay_costs_phase():
    with_delay = loopgain.phase_margin(2e6, ICP, KVCO_PER_N, FIRST_CUT)
    without = loopgain.phase_margin(2e6, ICP, KVCO_PER_N, FIRST_CUT, delay=False)
    assert without - with_delay == pytest.approx(360 * 2e6 * 4e-9, abs=0.01)


@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan"), "40p", None])
def test_garbled_filter_fails(bad):
    with pytest.raises(ValueError):
        Filter(r1=11e3, c1=bad, c2=1.3e-12, r3=10e3, c3=0.4e-12)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loopgain.crossover(1e-15, KVCO_PER_N, FIRST_CUT)


def test_nonpositive_frequency_fails():
    with pytest.raises(ValueError):
        loopgain.open_loop(0.0, ICP, KVCO_PER_N, FIRST_CUT)
