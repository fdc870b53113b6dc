import shutil
import subprocess

import pytest


def simulate(tmp_path, top, sources, plusargs=()):
    """Compile sources with top as the root in Icarus and run it with plusargs."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)
