import importlib.util
import sys
from pathlib import Path

import pytest

FLL_BENCH = Path(__file__).resolve().parent.parent / "benches" / "fll.py"


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("fll_bench", FLL_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bias_cell_is_included_when_the_netlist_lacks_it(bench, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fll_pump up dn en vctrl ibias vdd vss ratio=5\n.ends fll_pump\n")
    lines = bench.bias_include(str(netlist))
    assert len(lines) == 1 and lines[0].endswith("analog/bias.spice")


def test_bias_cell_is_not_included_twice(bench, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.SUBCKT bias en ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd vss\n.ends\n")
    assert bench.bias_include(str(netlist)) == []


def test_missing_netlist_fails(bench, tmp_path):
    with pytest.raises(OSError):
        bench.bias_include(str(tmp_path / "missing.spice"))


@pytest.mark.parametrize("deck", ["fll_pfd.sp", "fll_static.sp"])
def test_decks_take_no_ideal_bias_current(deck):
    text = (FLL_BENCH.parent / deck).read_text()
    assert " 20u" not in text
    assert "bias" in text and "sky130" in text
