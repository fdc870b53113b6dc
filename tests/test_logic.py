import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# loaded by path, so that benches/ never shadows the model package
_spec = importlib.util.spec_from_file_location("logic_driver", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)


CLEAN = """\
note preset_lock_typ closure to lock pin 2.95 us
checks = 120
failures = 0
done
benches/logic/logic_bench.sv:700: $finish called at 100 (1fs)
"""

TWO_FAILED = """\
FAIL retune.modulus modulus 31 with Nint 23 at 5000
FAIL stuck_sampler.flag status 00000601
checks = 120
failures = 2
done
"""


def test_clean_run_has_no_failures():
    failed, checks = logic.parse_bench(CLEAN)
    assert failed == [] and checks == 120


def test_failed_checks_are_named():
    failed, _ = logic.parse_bench(TWO_FAILED)
    assert [name for name, _ in failed] == ["retune.modulus", "stuck_sampler.flag"]


def test_count_must_match_the_fail_lines():
    with pytest.raises(logic.BenchError):
        logic.parse_bench(TWO_FAILED.replace("failures = 2", "failures = 1"))
    with pytest.raises(logic.BenchError):
        logic.parse_bench(CLEAN.replace("failures = 0", "failures = 3"))


@pytest.mark.parametrize("text", [
    "",
    "checks = 120\nfailures = 0\n",
    CLEAN.replace("done\n", ""),
    CLEAN.replace("checks = 120\n", ""),
    CLEAN + "ERROR: something broke\n",
    CLEAN.replace("failures = 0", "failures = zero"),
    CLEAN.replace("checks = 120", "checks = 0"),
    CLEAN + "failures = 0\n",
])
def test_garbled_bench_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text)


def test_reset_names_each_unknown_output():
    count, names = logic.parse_reset("unknown code four cycles after release\nunknown lock x\n"
                                     "unknown_outputs = 2\ndone\n")
    assert count == 2 and names == ["code", "lock"]
    assert logic.parse_reset("unknown_outputs = 0\ndone\n") == (0, [])


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = 0\n",
    "unknown code x\nunknown_outputs = 0\ndone\n",
    "unknown_outputs = 1\ndone\n",
    "unknown_outputs = 0\nwarning: odd\ndone\n",
])
def test_garbled_reset_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


OUTPUTS = ("prdata", "pready", "p", "code", "bypass", "band", "bank", "track", "icp", "samp_trim",
           "vforce", "bias_en", "lock", "fallback")


@pytest.mark.parametrize("undriven", ["lock", "track"])
def test_reset_test_sees_an_unknown_output(tmp_path, undriven):
    # a top with one output never driven must count it
    driven = ", ".join(name for name in OUTPUTS if name != undriven)
    top = tmp_path / "gaitsynth_logic.sv"
    top.write_text(
        "module gaitsynth_logic(input ref_clk, div_clk, rst_n, input [5:0] paddr, input psel, penable,\n"
        "  pwrite, input [31:0] pwdata, output [31:0] prdata, output pready, input early,\n"
        "  output [3:0] p, output [9:0] code, output bypass, output [2:0] band, output [2:0] bank,\n"
        "  output [3:0] track, input win_lo, win_hi,\n"
        "  output [6:0] icp, output [4:0] samp_trim, output [1:0] vforce, output bias_en,\n"
        "  output lock, output fallback);\n"
        f"  assign {{{driven}}} = '0;\n"
        "endmodule\n")
    image = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "reset_bench", "-o", str(image),
                    str(ROOT / "benches/logic/reset_bench.sv"), str(top)], check=True)
    count, names = logic.parse_reset(logic.simulate(image))
    assert count == 1 and names == [undriven]


def test_reset_test_of_the_logic_is_clean(tmp_path):
    image = logic.compile_bench("reset_bench", tmp_path)
    assert logic.parse_reset(logic.simulate(image)) == (0, [])


def test_a_full_run_must_print_the_trim_figures():
    text = CLEAN + "".join(f"{name} = 0\n" for name in logic.RECOVERY_FIGURES if not name.startswith("track_"))
    with pytest.raises(logic.BenchError):
        logic.bench_figures(text, logic.RECOVERY_FIGURES)
    text += "track_steps = 10\ntrack_code_min = 5\ntrack_code_max = 12\n"
    assert logic.bench_figures(text, logic.RECOVERY_FIGURES)["track_code_max"] == 12
