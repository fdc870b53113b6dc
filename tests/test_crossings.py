import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings


def test_figures_read_in_order():
    text = "duty_pct = 49.5\nnoise line\nma = 2.25e0 mA\n"
    assert crossings.figures(text) == [("duty_pct", 49.5), ("ma", 2.25)]


def test_figures_skip_garbled_lines():
    text = "a = b\n = 3\nx y = 2\nrate = nan\n"
    values = crossings.figures(text)
    assert [name for name, _ in values] == ["rate"]
