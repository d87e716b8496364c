import importlib.util
import re
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import model as model_bench  # noqa: E402
import noise as noise_bench  # noqa: E402


@pytest.fixture(scope="module")
def spur_bench():
    spec = importlib.util.spec_from_file_location("spur_bench_decks", BENCHES / "spur.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def options(text):
    return " ".join(re.findall(r"^\.options\s+(.*)$", text, flags=re.M)).split()


# OPERATING POINT BY GMIN STEPPING
# Every deck that holds vco_core with its tails on must skip the direct Newton solution.

@pytest.mark.parametrize("template", [model_bench.OSCILLATOR, noise_bench.CORE_NOISE, noise_bench.BIAS])
def test_core_decks_skip_direct_newton(template):
    assert "{core}" in template
    assert "noopiter" in options(template)


def test_option_reader_finds_nothing_in_a_deck_without_it():
    assert "noopiter" not in options(".options method=trap\n.control\n.endc\n")


# SPUR OSCILLATOR ENABLE

def spur_deck(spur_bench, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias en ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vdd vss\n.ends bias\n")
    env = {"HEADER": str(tmp_path / "header.spice"), "NETLIST": str(netlist), "VDD": "1.71",
           "DIR": str(tmp_path)}
    return spur_bench.oscillator_deck(env).read_text()


def test_spur_core_is_enabled_from_the_operating_point(spur_bench, tmp_path):
    text = spur_deck(spur_bench, tmp_path)
    source = re.search(r"^ven\s+en0\s+0\s+(.*)$", text, flags=re.M)
    assert source is not None
    assert source.group(1).strip() == "1.71"
    assert "noopiter" in options(text)


def test_spur_start_kick_comes_after_the_operating_point(spur_bench, tmp_path):
    text = spur_deck(spur_bench, tmp_path)
    assert re.search(r"^ikick 0 p1 pwl\(0 0 1e-09 0 ", text, flags=re.M)
