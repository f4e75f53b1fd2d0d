"""Tests of the logic bench's log parser"""

import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("logic_bench", os.path.join(HERE, "..", "benches", "logic.py"))
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

NAMES = ("failures", "unknown_outputs")

GOOD_LOG = """\
case: key, 8'hB0, key again, 8'hD0
MISMATCH at 4310000 ns in 1-bit frame: tp_en 1 tp_sel 011, expected 0 000
failures = 1
unknown_outputs = 0
sibvref_tac_tb.sv:478: $finish called at 597914000 (1ps)
"""


def test_good_log():
    assert logic.read_figures(GOOD_LOG, NAMES) == {"failures": 1, "unknown_outputs": 0}


def test_missing_line():
    text = GOOD_LOG.replace("unknown_outputs = 0\n", "")
    with pytest.raises(logic.FigureError, match="no 'unknown_outputs"):
        logic.read_figures(text, NAMES)


@pytest.mark.parametrize("value", ["", "x", "1.5", "-1", "3 4", "0x10"])
def test_garbled_count(value):
    text = GOOD_LOG.replace("failures = 1", f"failures = {value}")
    with pytest.raises(logic.FigureError, match="not a count"):
        logic.read_figures(text, NAMES)


def test_doubled_line():
    text = GOOD_LOG + "failures = 0\n"
    with pytest.raises(logic.FigureError, match="2 times"):
        logic.read_figures(text, NAMES)
