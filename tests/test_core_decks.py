import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
# benches/model.py hides the model package, so the benches are imported with the path and module
# table put back afterwards.
HIDDEN = ("model", "loop", "divider", "loop_design", "noise")


def import_benches():
    path, modules = list(sys.path), {name: sys.modules.get(name) for name in HIDDEN}
    sys.path.insert(0, str(BENCHES))
    try:
        import model
        import noise
        return model, noise
    finally:
        sys.path[:] = path
        for name, module in modules.items():
            if module is None:
                sys.modules.pop(name, None)
            else:
                sys.modules[name] = module


model_bench, noise_bench = import_benches()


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


# OVERFLOWS INSIDE GMIN STEPPING

GMIN_LOG = """\
Circuit: * tobrin noise bench
Note: Starting dynamic gmin stepping
Error: 719.029 out of range for cosh
    in line b.xcore.xvarb2.bcg

Note: Dynamic gmin stepping completed

No. of Data Rows : 1
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

No. of Data Rows : 51
ngspice-45 done
"""


def test_overflow_inside_completed_gmin_stepping_is_kept():
    assert noise_bench.gmin_overflows_only(GMIN_LOG)


def test_clean_log_is_not_taken_for_an_overflow():
    clean = GMIN_LOG.replace("Error: 719.029 out of range for cosh\n", "")
    assert not noise_bench.gmin_overflows_only(clean)


def test_overflow_without_completion_is_not_kept():
    stopped = GMIN_LOG.replace("Note: Dynamic gmin stepping completed\n\nNo. of Data Rows : 1\n", "")
    assert not noise_bench.gmin_overflows_only(stopped)


def test_overflow_outside_gmin_stepping_is_not_kept():
    late = GMIN_LOG.replace("ngspice-45 done", "Error: 12.5 out of range for cosh\nngspice-45 done")
    assert not noise_bench.gmin_overflows_only(late)


@pytest.mark.parametrize("other", ["Error: singular matrix", "Timestep too small", "doAnalyses: iteration limit"])
def test_other_errors_are_not_kept(other):
    mixed = GMIN_LOG.replace("    in line b.xcore.xvarb2.bcg", other)
    assert not noise_bench.gmin_overflows_only(mixed)


def test_run_that_did_not_end_is_not_kept():
    assert not noise_bench.gmin_overflows_only(GMIN_LOG.replace("ngspice-45 done\n", ""))


def finished_run(tmp_path, log_text, table=True):
    deck = tmp_path / "bias.sp"
    deck.write_text("* deck\n")
    deck.with_suffix(".log").write_text(log_text)
    if table:
        (tmp_path / "bias_op.txt").write_text(" bias_current bias_voltage\n 1.0e-04 1.2e+00\n")
    return deck, subprocess.Popen([sys.executable, "-c", "pass"])


def test_finish_keeps_tables_after_gmin_overflows(tmp_path):
    tables = noise_bench.finish(finished_run(tmp_path, GMIN_LOG), ["bias_op.txt"])
    assert float(tables[0]["bias_current"][0]) == pytest.approx(1e-4)


def test_finish_fails_on_an_overflow_in_a_transient(tmp_path):
    late = "Initial Transient Solution\nError: 12.5 out of range for cosh\nngspice-45 done\n"
    with pytest.raises(SystemExit, match="out of range for cosh"):
        noise_bench.finish(finished_run(tmp_path, late), ["bias_op.txt"])


def test_finish_fails_without_its_table(tmp_path):
    with pytest.raises(SystemExit, match="ngspice failed"):
        noise_bench.finish(finished_run(tmp_path, GMIN_LOG, table=False), ["bias_op.txt"])


# OSCILLATOR STARTS

class StartsRunner:
    def __init__(self, tmp_path):
        netlist = tmp_path / "cells.spice"
        netlist.write_text(".subckt vco_core p1 p2 p3 p4 vctrl b0 b1 b2 b3 mode_h mode_l en ibias vcm vdd vss\n"
                           ".ends vco_core\n")
        self.env = {"NETLIST": str(netlist)}
        self.vdd = 1.8
        self.dir = tmp_path

    def common(self):
        return dict(header="header.spice", netlist=self.env["NETLIST"], lib="lib", root=".", vdd=self.vdd,
                    step="4.16667e-12", data="{data}")


def test_each_start_takes_its_own_step(tmp_path):
    points = [(0, 0.0, 2.7e-9), (8, 0.13, 3e-9), model_bench.TOP]
    text, files = model_bench.starts_deck(StartsRunner(tmp_path), "starts", "high", points, {},
                                          steps=["4.1667e-12", "4.1667e-12", "3.9e-12"])
    runs = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", text, flags=re.M)
    assert runs == [("4.1667e-12", "2.7e-09", "4.1667e-12"), ("4.1667e-12", "3e-09", "4.1667e-12"),
                    ("3.9e-12", "2.7e-09", "3.9e-12")]
    assert files == ["starts_0.txt", "starts_1.txt", "starts_2.txt"]


def test_varactor_deck_skips_direct_newton():
    assert "noopiter" in options(model_bench.loop_bench.VARACTOR)
