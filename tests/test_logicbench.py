# ============================================================================
# tests/test_logicbench.py    figures read from the logic benches' output
# ============================================================================

import pytest

from korlith.logicbench import BenchError, figures

NAMES = ["unknown_outputs", "failures"]


def test_counts_among_other_lines():
    text = ("code  5: peak 0.512 V, 5 crossings, f0 9.4340 GHz\n"
            "FAIL word of 9 bits: en 0, expected 1\n"
            "unknown_outputs = 3\n"
            "failures = 12\n"
            "trim_ctrl_bench.sv:236: $finish called at 94434000000 (1fs)\n")
    assert figures(text, NAMES) == {"unknown_outputs": 3, "failures": 12}


def test_names_in_either_order():
    assert figures("failures = 2\nunknown_outputs = 0\n", NAMES) == {"unknown_outputs": 0, "failures": 2}
    assert figures("unknown_outputs = 2\nfailures = 0\n", NAMES) == {"unknown_outputs": 2, "failures": 0}


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="failures"):
        figures("unknown_outputs = 0\n", NAMES)


def test_empty_output_fails():
    with pytest.raises(BenchError):
        figures("", NAMES)


@pytest.mark.parametrize("value", ["x", "1.5", "-", "-1", "0x2", "1e3"])
def test_garbled_count_fails(value):
    with pytest.raises(BenchError, match="not a count"):
        figures(f"unknown_outputs = 0\nfailures = {value}\n", NAMES)


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        figures("failures = 0\nunknown_outputs = 0\nfailures = 4\n", NAMES)
