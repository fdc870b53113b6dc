import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402


def test_header_values_known_answer(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.lib models.lib mos_ss\n.temp 125\n.param vdd=1.14\n.param vdd_osc=1.425\n")
    assert spice.header_values(header) == {"temp": 125.0, "vdd": 1.14, "vdd_osc": 1.425}


def test_header_values_missing_supply_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    with pytest.raises(spice.SimulationError):
        spice.header_values(header)


def test_stepping_warnings_pass_and_errors_do_not():
    assert spice.STEPPING_WARNING.search("OSDI(debug) n.x1: vmaxWarning: Dynamic gmin stepping failed")
    assert spice.STEPPING_WARNING.search("Warning: source stepping failed")
    assert not spice.STEPPING_WARNING.search("Error: Transient op failed, timestep too small")
