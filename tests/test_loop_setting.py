import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_setting  # noqa: E402


def corner_with(tmp_path, header_line):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n{header_line}\n.ends\n")
    return {"netlist": str(netlist), "header": "h.spice", "vdd": 1.14, "vdd_osc": 1.425}


def test_ring_instance_follows_the_header(tmp_path):
    c = corner_with(tmp_path, ".subckt ring_vco vdd_osc vss vctrl ibias b0 b1 b2 bank0 bank1 bank2 t0 t1 t2 t3 "
                              "outp outn")
    assert loop_setting.ring_settings(c) == 64
    lines = loop_setting.ring_lines(c, 8 * 5 + 3, 0.6)
    assert "xring vdd_ring 0 vctrl ib_vco b0 b1 b2 bank0 bank1 bank2 t0 t1 t2 t3 rp rn ring_vco" in lines
    # setting 43 is band 3 and bank 5
    assert "vb0_in b0_in 0 1.14" in lines and "vb2_in b2_in 0 0" in lines
    assert "vbank0_in bank0_in 0 1.14" in lines and "vbank1_in bank1_in 0 0" in lines
    # the trim holds code 8
    assert "vt3_in t3_in 0 1.14" in lines and "vt0_in t0_in 0 0" in lines and "vt2_in t2_in 0 0" in lines


def test_ring_without_bank_has_eight_settings(tmp_path):
    c = corner_with(tmp_path, ".subckt ring_vco vdd_osc vss vctrl ibias b0 b1 b2 outp outn")
    assert loop_setting.ring_settings(c) == 8


def test_unknown_ring_pin_fails(tmp_path):
    c = corner_with(tmp_path, ".subckt ring_vco vdd_osc vss vctrl ibias b0 b1 b2 tune outp outn")
    with pytest.raises(ValueError, match="tune"):
        loop_setting.ring_lines(c, 0, 0.6)
    with pytest.raises(ValueError):
        loop_setting.subckt_pins(c["netlist"], "cpump")
