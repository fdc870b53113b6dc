import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dtc  # noqa: E402
from dtc import MeasureError  # noqa: E402

LSB = 1.2e-12
D0 = 500e-12


def bowed_table(bow, at):
    """Ideal line through 0 and full scale, with one code pushed off it by bow."""
    table = {code: D0 + code * LSB for code in (0, 255, 511, 767, dtc.FULL_SCALE)}
    table[at] += bow
    return table


def test_linearity_known_answer():
    result = dtc.linearity(bowed_table(3e-12, 511))
    assert result["span"] == pytest.approx(dtc.FULL_SCALE * LSB, rel=1e-12)
    assert result["lsb"] == pytest.approx(LSB, rel=1e-12)
    assert result["inl"] == pytest.approx(3e-12, rel=1e-9)
    assert result["inl_code"] == 511


def test_linearity_picks_the_worst_in_either_order():
    first = bowed_table(2e-12, 255)
    first[767] -= 5e-12
    second = bowed_table(5e-12, 255)
    second[767] -= 2e-12
    assert dtc.linearity(first)["inl"] == pytest.approx(5e-12, rel=1e-9)
    assert dtc.linearity(first)["inl_code"] == 767
    assert dtc.linearity(second)["inl"] == pytest.approx(5e-12, rel=1e-9)
    assert dtc.linearity(second)["inl_code"] == 255


def test_linearity_uses_end_points_not_a_fit():
    # a pure bow of 4 ps at mid-scale on a parabola
    table = {code: D0 + code * LSB + 4e-12 * 4 * code * (dtc.FULL_SCALE - code) / dtc.FULL_SCALE ** 2
             for code in range(0, dtc.FULL_SCALE + 1, 31)}
    table[dtc.FULL_SCALE] = D0 + dtc.FULL_SCALE * LSB
    assert dtc.linearity(table)["inl"] == pytest.approx(4e-12, rel=2e-3)


def test_linearity_needs_end_points():
    table = bowed_table(0, 511)
    del table[dtc.FULL_SCALE]
    with pytest.raises(MeasureError):
        dtc.linearity(table)
    table = bowed_table(0, 511)
    table[dtc.FULL_SCALE] = table[0] - 1e-12
    with pytest.raises(MeasureError):
        dtc.linearity(table)


def test_code_table_averages_and_rejects_garbage():
    table = dtc.code_table([0, 5, 0], [1e-9, 2e-9, 3e-9])
    assert table == {0: pytest.approx(2e-9), 5: pytest.approx(2e-9)}
    with pytest.raises(MeasureError):
        dtc.code_table([0, 5], [1e-9])
    with pytest.raises(MeasureError):
        dtc.code_table([0, 1024], [1e-9, 1e-9])
    with pytest.raises(MeasureError):
        dtc.code_table([0, 1], [1e-9, math.nan])
    with pytest.raises(MeasureError):
        dtc.code_table([], [])


def test_alternation_error_against_own_code():
    static = {0: 500e-12, 1023: 1700e-12}
    codes = [0, 1023, 0, 1023]
    good = [500.2e-12, 1699.7e-12, 500.0e-12, 1700.1e-12]
    assert dtc.alternation_error(codes, good, static) == pytest.approx(0.3e-12, rel=1e-6)
    # an edge that took the other code's delay shows the whole span
    swapped = [500e-12, 500e-12, 500e-12, 1700e-12]
    assert dtc.alternation_error(codes, swapped, static) == pytest.approx(1200e-12, rel=1e-9)
    reverse = [1700e-12, 1700e-12, 500e-12, 1700e-12]
    assert dtc.alternation_error(codes, reverse, static) == pytest.approx(1200e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        dtc.alternation_error([0, 7], [1e-9, 1e-9], static)
    with pytest.raises(MeasureError):
        dtc.alternation_error([0], [1e-9, 1e-9], static)


def ramp_wave(edges, rise, fall, vdd=1.2, edge=50e-12):
    """Piecewise-linear clock with rising edges at edges[] and falling edges at fall after each."""
    times, values = [0.0], [0.0]
    for start in edges:
        times += [start - edge / 2, start + edge / 2, start + fall - edge / 2, start + fall + edge / 2]
        values += [0.0, vdd, vdd, 0.0]
    times.append(edges[-1] + rise)
    values.append(0.0)
    return times, values


def test_edges_and_delays_known_answer():
    inputs = [2e-9, 10e-9, 18e-9]
    delays = [700e-12, 1900e-12, 650e-12]
    t_in, v_in = ramp_wave(inputs, 8e-9, 3e-9)
    t_out, v_out = ramp_wave([s + d for s, d in zip(inputs, delays)], 8e-9, 3e-9)
    rising_in = dtc.crossings(t_in, v_in, 0.6, +1)
    rising_out = dtc.crossings(t_out, v_out, 0.6, +1)
    assert rising_in == pytest.approx(inputs, abs=1e-15)
    assert dtc.edge_delays(rising_in, rising_out) == pytest.approx(delays, abs=1e-15)
    falling = dtc.crossings(t_in, v_in, 0.6, -1)
    assert falling == pytest.approx([s + 3e-9 for s in inputs], abs=1e-15)


def test_missing_or_extra_output_edge_raises():
    inputs = [2e-9, 10e-9, 18e-9]
    with pytest.raises(MeasureError):
        dtc.edge_delays(inputs, [2.7e-9, 18.7e-9])
    with pytest.raises(MeasureError):
        dtc.edge_delays(inputs, [2.7e-9, 10.7e-9, 11.0e-9, 18.7e-9])
    with pytest.raises(MeasureError):
        dtc.edge_delays(inputs, [1.0e-9, 2.7e-9, 10.7e-9, 18.7e-9])
    with pytest.raises(MeasureError):
        dtc.crossings([0.0, 1.0], [0.0], 0.6)


def test_average_power_known_answer():
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    currents = [100e-6, 100e-6, 300e-6, 300e-6, 300e-6]
    # 0.5 ns window in each level and the ramp between them
    assert dtc.average_power(times, currents, 1.2, 0.0, 1e-9) == pytest.approx(120e-6)
    assert dtc.average_power(times, currents, 1.2, 1e-9, 3e-9) == pytest.approx(1.2 * 250e-6)
    with pytest.raises(MeasureError):
        dtc.average_power(times, currents, 1.2, 3e-9, 5e-9)
    with pytest.raises(MeasureError):
        dtc.average_power(times, currents, 1.2, 2e-9, 2e-9)


def source_changes(text):
    points = text.split("pwl(")[1].split(")")[0].split()
    times = [float(t) for t in points[0::2]]
    levels = [float(v) for v in points[1::2]]
    return [times[i - 1] for i in range(1, len(times)) if levels[i] != levels[i - 1]]


def test_launched_code_changes_just_after_the_falling_edge():
    changes = source_changes(dtc.launch_source("s0", "s0", [0, 1, 1, 0], 1.2))
    assert len(changes) == 2
    for change, edge in zip(changes, (1, 3)):
        falling = dtc.rise_time(edge - 1) + dtc.HIGH
        assert change == pytest.approx(falling + dtc.LAUNCH_DELAY, abs=1e-15)
        assert falling < change < dtc.rise_time(edge) - 1e-9


def test_each_code_bit_has_its_own_source():
    c = {"vdd": 1.2, "temp": 27, "header": "h.spice", "netlist": "n.spice"}
    deck = dtc.sequence_deck(c, [0, 1023, 5, 0], [0, 0, 0, 1], "out.txt")
    lines = {line.split()[0]: line for line in deck.splitlines() if line.strip()}
    assert len(source_changes(lines["vc0"])) == 2
    assert len(source_changes(lines["vc1"])) == 2
    assert len(source_changes(lines["vc2"])) == 2
    assert len(source_changes(lines["vc9"])) == 2
    assert len(source_changes(lines["vsbp"])) == 1
    assert lines["rc9"].split()[1:3] == ["c9s", "c9"]
    # the only kit flip-flop left is the pfd load, after the dtc
    assert deck.count("sg13g2_dfrbp_1") == 1
    assert deck.index("xdut ") < deck.index("sg13g2_dfrbp_1")


def test_deck_keeps_only_the_written_vectors():
    c = {"vdd": 1.2, "temp": 27, "header": "h.spice", "netlist": "n.spice"}
    deck = dtc.sequence_deck(c, [0, 1023], [0, 0], "out.txt")
    control = deck[deck.index(".control"):].splitlines()
    saved = next(line for line in control if line.startswith("save ")).split()[1:]
    written = next(line for line in control if line.startswith("wrdata ")).split()[2:]
    assert saved == ["in", "out", "vdut#branch"]
    assert written == ["v(in)", "v(out)", "i(vdut)"]
    assert control.index("run") > control.index("save in out vdut#branch")


def test_operating_point_holds_both_ramp_nodes_at_vdd():
    c = {"vdd": 1.14, "temp": -40, "header": "h.spice", "netlist": "n.spice"}
    deck = dtc.sequence_deck(c, [0, 1023], [0, 0], "out.txt")
    held = [line.split()[1:] for line in deck.splitlines() if line.startswith(".ic ")]
    assert held == [["v(xdut.x)=1.14", "v(xdut.y)=1.14"]]
    assert ".nodeset" not in deck


def test_edge_plan_keeps_every_coarse_step_and_fine_bit():
    plan = dtc.edge_plan(sample=False)
    codes = plan["codes"]
    sweep = {codes[k] for k in plan["sweep"]}
    assert {32 * u for u in range(1, 32)} <= sweep
    assert {512 + (1 << bit) for bit in range(5)} <= sweep
    assert [codes[k] for k in plan["alternate"]] == [0, 1023] * dtc.ALTERNATIONS
    assert all(plan["bypass"][k] for k in plan["tail"])
    assert sum(plan["bypass"]) == dtc.BYPASS_EDGES
    assert len(codes) == len(plan["bypass"])


def test_sample_plan_measures_only_the_transfer():
    plan = dtc.edge_plan(sample=True)
    assert len(plan["alternate"]) == 0 and len(plan["tail"]) == 0
    assert not any(plan["bypass"])
    assert [plan["codes"][k] for k in plan["sweep"]] == [dtc.edge_plan(False)["codes"][k]
                                                          for k in dtc.edge_plan(False)["sweep"]]


NOMINAL = ".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n.option seed=1\n"
SAMPLE = ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n.option seed=3\n"


def test_mismatch_sample_from_seed_and_header():
    assert dtc.mismatch_sample({"SIGNOFF_SEED": "3"}, SAMPLE) is True
    assert dtc.mismatch_sample({"SIGNOFF_SEED": ""}, NOMINAL) is False
    assert dtc.mismatch_sample({}, NOMINAL) is False
    with pytest.raises(MeasureError):
        dtc.mismatch_sample({"SIGNOFF_SEED": "3"}, NOMINAL)
    with pytest.raises(MeasureError):
        dtc.mismatch_sample({}, SAMPLE)


def test_window_margins_against_the_following_fall():
    rising = [2e-9, 10e-9, 18e-9]
    falling = [4.9e-9, 12.9e-9, 20.9e-9]
    margins = dtc.window_margins(rising, falling, [1.0e-9, 2.5e-9, 0.4e-9])
    assert margins == pytest.approx([1.9e-9, 0.4e-9, 2.5e-9], abs=1e-15)
    # a fall before the rising edge belongs to the previous cycle
    margins = dtc.window_margins([10e-9], [4.9e-9, 12.9e-9], [2.0e-9])
    assert margins == pytest.approx([0.9e-9], abs=1e-15)
    with pytest.raises(MeasureError):
        dtc.window_margins([2e-9, 10e-9], [4.9e-9], [1e-9, 1e-9])
    with pytest.raises(MeasureError):
        dtc.window_margins([2e-9], [4.9e-9], [1e-9, 1e-9])


def test_table_codes_cover_the_range_once():
    codes = dtc.table_codes()
    assert sorted(codes) == list(range(0, dtc.FULL_SCALE, 32)) + [dtc.FULL_SCALE]
    assert codes != sorted(codes)
    assert codes == dtc.table_codes()


def test_measure_table_sorts_and_averages(monkeypatch):
    def fake_delays(c, folder, codes):
        return [500e-12 + code * 1.2e-12 for code in codes]
    monkeypatch.setattr(dtc, "delays", fake_delays)
    codes, delays = dtc.measure_table({}, "unused")
    assert codes == sorted(codes) and codes[0] == 0 and codes[-1] == dtc.FULL_SCALE
    assert delays[0] == pytest.approx(500e-12)
    assert delays[-1] == pytest.approx(500e-12 + dtc.FULL_SCALE * 1.2e-12)
    monkeypatch.setattr(dtc, "delays", lambda c, folder, codes: [1e-9] * (len(codes) - 1))
    with pytest.raises(MeasureError):
        dtc.measure_table({}, "unused")
