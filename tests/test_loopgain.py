import pytest

from model import loopgain
from model.loopgain import ADOPTED, FIRST_CUT, Filter

# values of the plan's review, finding DR-03
REJECTED = Filter(r1=11e3, c1=30e-12, c2=1.9e-12, r3=5e3, c3=1.6e-12)
ICP = 50e-6
N = 25.0
KVCO = 24e6 * N


def test_rejected_filter_margin_at_2mhz():
    assert loopgain.phase_margin(2.0e6, ICP, KVCO, N, *REJECTED) == pytest.approx(45.1, abs=0.5)
    no_delay = loopgain.phase_margin(2.0e6, ICP, KVCO, N, *REJECTED, delay=False)
    assert no_delay == pytest.approx(48.0, abs=0.5)


def test_first_cut_crossover_and_margin():
    fc, pm = loopgain.response(ICP, KVCO, N, *FIRST_CUT)
    assert fc == pytest.approx(2.0e6, rel=0.02)
    assert pm == pytest.approx(61.4, abs=0.5)


def test_margin_at_gain_extremes():
    low = loopgain.response(0.7 * ICP, KVCO, N, *FIRST_CUT)[1]
    high = loopgain.response(1.3 * ICP, KVCO, N, *FIRST_CUT)[1]
    assert low == pytest.approx(62.6, abs=0.5)
    assert high == pytest.approx(58.8, abs=0.5)


def test_only_the_product_of_gains_counts():
    one = loopgain.open_loop(1e6, ICP, KVCO, N, *FIRST_CUT)
    other = loopgain.open_loop(1e6, 2 * ICP, KVCO, 2 * N, *FIRST_CUT)
    assert other == pytest.approx(one)


def test_adopted_filter_at_design_gain():
    fc, pm = loopgain.response(1.0, 2500.0, 1.0, *ADOPTED)
    assert fc == pytest.approx(1.91e6, rel=0.02)
    assert pm == pytest.approx(62.0, abs=0.5)


def test_adopted_filter_over_gain_and_passive_spread():
    low, high, margin = loopgain.spread(2500.0, ADOPTED)
    assert low == pytest.approx(1.58e6, rel=0.02)
    assert high == pytest.approx(2.28e6, rel=0.02)
    assert margin == pytest.approx(60.3, abs=0.5)
    assert 1.4e6 < low and high < 2.6e6 and margin >= 50


def test_spread_picks_worst_of_both_ends():
    low, high, margin = loopgain.spread(2500.0, ADOPTED)
    assert low == pytest.approx(loopgain.response(1.0, 0.9 * 2500.0, 1.0, *ADOPTED.scaled(0.9, 1.1))[0], rel=1e-6)
    assert high == pytest.approx(loopgain.response(1.0, 1.1 * 2500.0, 1.0, *ADOPTED.scaled(1.1, 0.9))[0], rel=1e-6)


def test_double_current_moves_crossover():
    base = loopgain.crossover(ICP, KVCO, N, *FIRST_CUT)
    double = loopgain.crossover(2 * ICP, KVCO, N, *FIRST_CUT)
    assert 1.5 < double / base < 2.5


def test_c3_loads_c2():
    # a ladder solved without C3's load would not move when C3 grows
    heavy = Filter(r1=11e3, c1=40e-12, c2=1.3e-12, r3=10e3, c3=1.6e-12)
    assert loopgain.phase_margin(2e6, ICP, KVCO, N, *heavy) < loopgain.phase_margin(2e6, ICP, KVCO, N, *FIRST_CUT) - 5


def test_delay_costs_phase():
    with_delay = loopgain.phase_margin(2e6, ICP, KVCO, N, *FIRST_CUT)
    without = loopgain.phase_margin(2e6, ICP, KVCO, N, *FIRST_CUT, delay=False)
    assert without - with_delay == pytest.approx(360 * 2e6 * 4e-9, abs=0.01)


@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan"), "40p", None])
def test_garbled_filter_fails(bad):
    with pytest.raises(ValueError):
        Filter.checked(r1=11e3, c1=bad, c2=1.3e-12, r3=10e3, c3=0.4e-12)
    with pytest.raises(ValueError):
        loopgain.open_loop(1e6, ICP, KVCO, N, 11e3, bad, 1.3e-12, 10e3, 0.4e-12)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("inf"), None])
def test_garbled_loop_parameters_fail(bad):
    with pytest.raises(ValueError):
        loopgain.open_loop(1e6, bad, KVCO, N, *FIRST_CUT)
    with pytest.raises(ValueError):
        loopgain.open_loop(1e6, ICP, KVCO, bad, *FIRST_CUT)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loopgain.crossover(1e-15, KVCO, N, *FIRST_CUT)


def test_nonpositive_frequency_fails():
    with pytest.raises(ValueError):
        loopgain.open_loop(0.0, ICP, KVCO, N, *FIRST_CUT)
