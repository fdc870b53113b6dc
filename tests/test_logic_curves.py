import importlib.util
import random
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("logic_curves", ROOT / "benches" / "logic" / "curves.py")
curves = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(curves)

# setting 0 a line of 1 GHz/V through three points, setting 1 a line of 2 GHz/V through two,
# setting 2 the quadratic 3 + (v - 0.6) + 0.8 (v - 0.6)^2
TABLE = """\
setting,vctrl,f_ghz
0,0.35,2.0
0,0.6,2.25
0,0.85,2.5
1,0.35,2.0
1,0.85,3.0
2,0.35,2.8
2,0.6,3.0
2,0.85,3.3
"""


def written(tmp_path, text, name="tuning.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_fit_gives_the_known_slopes(tmp_path):
    table = curves.read_tuning(written(tmp_path, TABLE))
    line, steep, bent = (curves.fit(table[s]) for s in range(3))
    assert line == pytest.approx((2.25, 1.0, 0.0), abs=1e-12)
    assert steep == pytest.approx((2.5, 2.0, 0.0), abs=1e-12)
    assert bent == pytest.approx((3.0, 1.0, 0.8), abs=1e-12)
    assert curves.kvco(steep, 0.6) == pytest.approx(2.0 * curves.kvco(line, 0.6), rel=1e-12)
    assert curves.kvco(bent, 0.35) == pytest.approx(0.6, abs=1e-12)
    assert curves.kvco(bent, 0.85) == pytest.approx(1.4, abs=1e-12)


def test_curve_passes_through_its_points_and_runs_on_as_a_line(tmp_path):
    table = curves.read_tuning(written(tmp_path, TABLE))
    for points in table.values():
        curve = curves.fit(points)
        for vctrl, ghz in points.items():
            assert curves.frequency(curve, vctrl) == pytest.approx(ghz, abs=1e-12)
    bent = curves.fit(table[2])
    assert curves.frequency(bent, 1.05) == pytest.approx(3.3 + 1.4 * 0.2, abs=1e-12)
    assert curves.frequency(bent, 0.15) == pytest.approx(2.8 - 0.6 * 0.2, abs=1e-12)
    assert curves.kvco(bent, 1.05) == pytest.approx(1.4, abs=1e-12)


def test_row_order_does_not_matter(tmp_path):
    header, *rows = TABLE.splitlines()
    random.Random(5).shuffle(rows)
    shuffled = curves.read_tuning(written(tmp_path, "\n".join([header, *rows]) + "\n"))
    assert shuffled == curves.read_tuning(written(tmp_path, TABLE, "ordered.csv"))


@pytest.mark.parametrize("text", [
    "",
    "setting,vctrl,f_ghz\n",
    TABLE.replace("setting,vctrl,f_ghz", "setting,bank,band,f_ghz"),
    TABLE.replace("1,0.85,3.0", "1,0.85,3.0,7"),
    TABLE.replace("1,0.85,3.0", "1,0.85,three"),
    TABLE.replace("1,0.85,3.0", "1,0.85,"),
    TABLE.replace("1,0.85,3.0", "1,0.5,3.0"),
    TABLE.replace("1,0.85,3.0", "1,0.85,0"),
    TABLE.replace("1,0.85,3.0", "1,0.85,-3.0"),
    TABLE.replace("1,0.85,3.0", "1,0.85,nan"),
    TABLE.replace("1,0.85,3.0", "1,0.35,2.1"),
    TABLE.replace("1,0.85,3.0\n", ""),
    TABLE.replace("2,", "64,"),
    TABLE.replace("1,", "3,"),
    TABLE.replace("2,0.85,3.3", "2,0.85,2.7"),
    TABLE.replace("2,0.6,3.0", "2,0.6,3.29"),
])
def test_garbled_table_fails(tmp_path, text):
    path = written(tmp_path, text)
    with pytest.raises(curves.CurveError):
        for points in curves.read_tuning(path).values():
            curves.fit(points)


def test_a_run_of_settings_from_above_zero_reads(tmp_path):
    header, *rows = TABLE.splitlines()
    text = "\n".join([header] + [row for row in rows if not row.startswith("0,")]) + "\n"
    assert sorted(curves.read_tuning(written(tmp_path, text))) == [1, 2]


def test_missing_table_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_tuning(tmp_path / "tuning.csv")


def scaled(text, factor):
    header, *rows = text.splitlines()
    return "\n".join([header] + [f"{s},{v},{float(f) * factor:.6f}" for s, v, f in (row.split(",") for row in rows)]) + "\n"


# the end tables run 4% fast when cold and 5% slow when hot
SCALES = {"tuning_cold.csv": 1.04, "tuning.csv": 1.0, "tuning_hot.csv": 0.95}


TRACK = "corner,code,frequency_hz\n" + "".join(
    f"{corner},{code},{3.0e9 * (1.0 + step * (code - 8)):.1f}\n"
    for corner, step in (("typ", 0.01), ("slow", 0.012)) for code in (0, 7, 8, 9, 15))


def runs(folder, corners=curves.CORNERS, tables=curves.TABLES, track=True):
    for corner in corners:
        (folder / corner).mkdir(parents=True)
        for name in tables:
            written(folder / corner, scaled(TABLE, SCALES[name]), name)
        if track:
            rows = [line.replace("typ,", f"{corner},") for line in TRACK.splitlines(True) if line.startswith("typ,")]
            written(folder / corner, "".join([TRACK.splitlines(True)[0], *rows]), curves.TRACK_TABLE)
    return folder


def test_a_missing_corner_writes_nothing(tmp_path):
    folder = runs(tmp_path / "runs", ("typ", "slow"))
    output = tmp_path / "curves.svh"
    assert curves.main([str(folder), "--commit", "0000000", "--output", str(output)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("missing", curves.TABLES)
def test_a_missing_temperature_writes_nothing(tmp_path, missing):
    folder = runs(tmp_path / "runs", tables=[name for name in curves.TABLES if name != missing])
    output = tmp_path / "curves.svh"
    assert curves.main([str(folder), "--commit", "0000000", "--output", str(output)]) == 1
    assert not output.exists()


def test_corner_temperatures_come_from_the_limits():
    temps = curves.corner_temperatures()
    assert set(temps) == set(curves.CORNERS)
    assert all(curves.COLD <= t <= curves.HOT for t in temps.values())


def expected_ghz(table, s, vctrl, own_temp, temp):
    """Frequency of the fit at vctrl, a line in temperature from the own table to the nearer end."""
    t = min(max(temp, curves.COLD), curves.HOT)
    end, end_temp = ("tuning_cold.csv", curves.COLD) if t < own_temp else ("tuning_hot.csv", curves.HOT)
    weight = 0.0 if end_temp == own_temp else (t - own_temp) / (end_temp - own_temp)
    own = curves.frequency(curves.fit(table[s]), vctrl)
    return own * (1.0 - weight) + own * SCALES[end] * weight


def test_include_evaluates_as_the_fit(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    folder = runs(tmp_path / "runs")
    output = tmp_path / "vco_curves.svh"
    assert curves.main([str(folder), "--commit", "0000000", "--output", str(output)]) == 0
    first = output.read_text().splitlines()[0]
    assert first.startswith("// generated by `python3 benches/logic/curves.py --commit 0000000 ")
    assert "vco bench" in first and "0000000" in first

    temps = (-60.0, -40.0, -6.5, 27.0, 76.0, 125.0, 150.0)
    top = tmp_path / "top.sv"
    top.write_text(
        "module top;\n"
        '  `include "vco_curves.svh"\n'
        "  real temps [7] = '{" + ", ".join(f"{t}" for t in temps) + "};\n"
        "  initial begin\n"
        "    #1;\n"
        "    for (int c = 0; c < 3; c++)\n"
        "      for (int s = 0; s < 4; s++)\n"
        "        for (int k = 0; k < 7; k++)\n"
        '          $display("%0d %0d %0d %0d %.9f %.9f %.9f %.9f", c, s, k, curve_measured_at(c, s, temps[k]),\n'
        "                   curve_ghz(c, s, 0.45, temps[k]), curve_kvco(c, s, 0.45, temps[k]),\n"
        "                   curve_ghz(c, s, 1.05, temps[k]), curve_kvco(c, s, 1.05, temps[k]));\n"
        "  end\n"
        "endmodule\n")
    image = tmp_path / "top.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "top", "-o", str(image), str(top)],
                   check=True, capture_output=True, text=True)
    lines = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout.split("\n")
    own_temps = curves.corner_temperatures()
    table = curves.read_tuning(folder / "fast" / "tuning.csv")
    rows = iter(lines)
    for index, corner in enumerate(curves.CORNERS):
        for s in range(4):
            for k, temp in enumerate(temps):
                fields = next(rows).split()
                assert [int(f) for f in fields[:3]] == [index, s, k]
                if s == 3:
                    assert fields[3] == "0"
                    continue
                assert fields[3] == "1"
                own = curves.fit(table[s])
                ratio = expected_ghz(table, s, 0.45, own_temps[corner], temp) / curves.frequency(own, 0.45)
                assert [float(f) for f in fields[4:]] == pytest.approx(
                    [curves.frequency(own, 0.45) * ratio, curves.kvco(own, 0.45) * ratio,
                     curves.frequency(own, 1.05) * ratio, curves.kvco(own, 1.05) * ratio], abs=1e-5)


def test_committed_include_names_its_generator():
    text = (ROOT / "benches" / "logic" / "vco_curves.svh").read_text()
    assert text.startswith("// generated by `python3 benches/logic/curves.py --commit ")
    for index in range(len(curves.CORNERS)):
        for table in range(len(curves.TABLES)):
            assert f"curve_middle[{index}][{table}][" in text


def test_end_tables_filled_from_the_nearest_measured_setting():
    own = {0: (2.0, 1.0, 0.1), 1: (2.2, 1.2, 0.0), 2: (2.5, 1.4, -0.1), 3: (2.8, 1.6, 0.0)}
    cold = {1: (2.2 * 1.05, 1.2 * 1.05, 0.0), 2: (2.5 * 1.02, 1.4 * 1.02, -0.1 * 1.02)}
    filled, scaled = curves.fill_ends({"typ": [cold, own, dict(own)]})
    cold_filled = filled["typ"][0]
    assert cold_filled[0] == pytest.approx((2.0 * 1.05, 1.0 * 1.05, 0.1 * 1.05))
    assert cold_filled[3] == pytest.approx((2.8 * 1.02, 1.6 * 1.02, 0.0))
    assert cold_filled[1] == cold[1] and cold_filled[2] == cold[2]
    assert scaled["typ"] == {0: {0: 1, 3: 2}}
    assert filled["typ"][2] == own


def test_end_table_with_no_shared_setting_fails():
    own = {0: (2.0, 1.0, 0.0), 1: (2.2, 1.2, 0.0)}
    with pytest.raises(curves.CurveError):
        curves.fill_ends({"typ": [{5: (3.0, 1.0, 0.0)}, own, own]})


def test_scaled_settings_are_marked_in_the_include():
    own = {0: (2.0, 1.0, 0.0), 1: (2.2, 1.2, 0.0)}
    filled, scaled = curves.fill_ends({corner: [{1: own[1]}, own, own] for corner in curves.CORNERS})
    temps = {corner: 27.0 for corner in curves.CORNERS}
    steps = {corner: 0.01 for corner in curves.CORNERS}
    text = curves.render(filled, temps, "command", "source", steps, scaled)
    marked = [line for line in text.splitlines() if "curve_scaled[" in line and "= 1'b1" in line]
    assert len(marked) == len(curves.CORNERS)
    assert all("[0][0] = 1'b1" in line.split("curve_scaled")[1] for line in marked)
    assert "function automatic bit curve_scaled_at" in text


def test_track_step_is_the_slope_through_code_8(tmp_path):
    path = written(tmp_path, TRACK, "track.csv")
    assert curves.read_track(path, "typ") == pytest.approx(0.01, rel=1e-6)
    assert curves.read_track(path, "slow") == pytest.approx(0.012, rel=1e-6)


@pytest.mark.parametrize("text", [
    "",
    TRACK.replace("corner,code,frequency_hz", "corner,code,f_ghz"),
    TRACK.replace("typ,8,", "typ,16,"),
    TRACK.replace("typ,9,", "typ,7,"),
    TRACK.replace("typ,15,", "typ,15,-"),
    TRACK.replace("typ,15,", "typ,15,nan,"),
    "corner,code,frequency_hz\ntyp,8,3.0e9\n",
    "corner,code,frequency_hz\ntyp,0,3.1e9\ntyp,8,3.0e9\n",
    "corner,code,frequency_hz\nslow,0,2.8e9\nslow,8,3.0e9\n",
])
def test_garbled_track_table_fails(tmp_path, text):
    with pytest.raises(curves.CurveError):
        curves.read_track(written(tmp_path, text, "track.csv"), "typ")


def test_a_missing_track_table_writes_nothing(tmp_path):
    folder = runs(tmp_path / "runs")
    (folder / "slow" / curves.TRACK_TABLE).unlink()
    output = tmp_path / "vco_curves.svh"
    assert curves.main([str(folder), "--commit", "0000000", "--output", str(output)]) == 1
    assert not output.exists()


def test_trim_steps_go_into_the_include(tmp_path):
    folder = runs(tmp_path / "runs")
    output = tmp_path / "vco_curves.svh"
    assert curves.main([str(folder), "--commit", "0000000", "--output", str(output)]) == 0
    text = output.read_text()
    assert "the trim steps come from track.csv" in text.splitlines()[0]
    for index, corner in enumerate(curves.CORNERS):
        assert f"curve_track_step[{index}] = 0.010000; // {corner}" in text


def test_a_garbled_track_table_writes_nothing(tmp_path):
    folder = runs(tmp_path / "runs")
    written(folder / "fast", TRACK.replace("typ,", "fast,").replace("fast,9,", "fast,7,"), "track.csv")
    output = tmp_path / "vco_curves.svh"
    assert curves.main([str(folder), "--commit", "0000000", "--output", str(output)]) == 1
    assert not output.exists()


def test_committed_include_states_its_trim_step():
    text = (ROOT / "benches" / "logic" / "vco_curves.svh").read_text()
    for index in range(len(curves.CORNERS)):
        assert f"curve_track_step[{index}] = " in text
