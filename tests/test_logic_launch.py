import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("logic_driver", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

# r and 1 - r as they left the modulator when the divider counted p straight from the logic
HELD_RESIDUE = "residue    <= 21'({c2_prev, 20'd0} - {1'b0, s1});"
UNHELD_RESIDUE = "residue    <= 21'({c2, 20'd0} - {1'b0, sum1[19:0]});"
HELD_COMPLEMENT = "complement <= {!c2_prev, s1[19:6]};"
UNHELD_COMPLEMENT = "complement <= {!c2, sum1[19:6]};"

# a divider that counts p from the logic without the launch flip-flops
LAUNCH = "always @(negedge div_clk) p_launched <= p;"
NO_LAUNCH = "always @* p_launched = p;"


def edited(source, *replacements):
    text = source.read_text()
    for old, new in replacements:
        if text.count(old) != 1:
            raise AssertionError(f"{source.name} no longer holds {old!r} once")
        text = text.replace(old, new)
    return text


def run_registers_case(tmp_path, mash=None, bench=None):
    """Logic bench, registers case only, with the modulator or the bench text replaced."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    sources = []
    for name in logic.RTL:
        path = ROOT / "rtl" / name
        if name == "mash11.sv" and mash is not None:
            path = tmp_path / name
            path.write_text(mash)
        sources.append(str(path))
    bench_path = ROOT / logic.BENCHES["logic_bench"]
    if bench is not None:
        bench_path = tmp_path / "logic_bench.sv"
        bench_path.write_text(bench)
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(logic.INCLUDE), "-s", "logic_bench",
                    "-o", str(image), str(bench_path), *sources], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image), "+cases=registers", *logic.pump_rule()],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return logic.parse_bench(run.stdout)


def failed_names(failed):
    return {name.split(".")[1] for name, _ in failed}


def test_logic_pairs_every_modulus_with_its_code(tmp_path):
    failed, checks = run_registers_case(tmp_path)
    assert failed == [] and checks > 1


def test_residue_not_held_back_breaks_the_code_pairing(tmp_path):
    text = edited(ROOT / "rtl" / "mash11.sv", (HELD_RESIDUE, UNHELD_RESIDUE), (HELD_COMPLEMENT, UNHELD_COMPLEMENT))
    failed, _ = run_registers_case(tmp_path, mash=text)
    assert failed_names(failed) == {"code"}


def test_divider_without_launch_flip_flops_counts_the_wrong_step(tmp_path):
    bench = edited(ROOT / logic.BENCHES["logic_bench"], (LAUNCH, NO_LAUNCH))
    failed, _ = run_registers_case(tmp_path, bench=bench)
    assert "modulus_step" in failed_names(failed)
