# ----------------------------------------------------------------------------
# test_logic.py  output parsing of the test logic's testbenches
# ----------------------------------------------------------------------------

import pytest

from luatic import logic
from luatic.logic import BenchError

NAMES = ["reads", "count_misses"]

GOOD = """\
read 1: code 25, GATE 200.000 Hz, f_CLK 100000.000 Hz, count 500000, expected 500000.00
read 2: code 0, GATE 100.000 Hz, f_CLK 133333.333 Hz, count 1048575, expected 1048575 (saturated from 1333333.33)
reads = 6
count_misses = 2
logic_tb finished
logic_tb.sv:190: $finish called at 21173448088000 (1ps)
"""


def test_figures():
    assert logic.parse(GOOD, "logic_tb", NAMES) == {"reads": 6, "count_misses": 2}


def test_other_figures_left_alone():
    text = GOOD.replace("reads = 6", "reads = 6\nreset_unknowns = 3")
    assert logic.parse(text, "logic_tb", NAMES) == {"reads": 6, "count_misses": 2}


def test_unfinished_bench_fails():
    with pytest.raises(BenchError, match="did not finish"):
        logic.parse(GOOD.replace("logic_tb finished", ""), "logic_tb", NAMES)


def test_other_bench_finish_fails():
    with pytest.raises(BenchError, match="did not finish"):
        logic.parse(GOOD, "reset_tb", NAMES)


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="count_misses"):
        logic.parse(GOOD.replace("count_misses = 2\n", ""), "logic_tb", NAMES)


def test_empty_output_fails():
    with pytest.raises(BenchError):
        logic.parse("", "logic_tb", NAMES)


@pytest.mark.parametrize("value", ["", "x", "-1", "2.5", "1e3", "6 reads"])
def test_garbled_figure_fails(value):
    with pytest.raises(BenchError, match="reads"):
        logic.parse(GOOD.replace("reads = 6", f"reads = {value}"), "logic_tb", NAMES)


def test_repeated_figure_fails():
    with pytest.raises(BenchError, match="twice"):
        logic.parse(GOOD.replace("reads = 6", "reads = 6\nreads = 0"), "logic_tb", NAMES)


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 1


def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main([]) == 1
    assert "reads =" not in capsys.readouterr().out
