import subprocess
import sys

import numpy as np
import pytest

from tobrin_meas import ngspice

DECK = """\
rc step for the runner test
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p 5n
linearize v(out)
wrdata {data} v(out)
quit
.endc
.end
"""


def write(folder, name, text):
    path = folder / (name + ".sp")
    path.write_text(text)
    return path


def test_environment_missing_names(monkeypatch):
    for name in ngspice.SIGNOFF_NAMES:
        monkeypatch.setenv("SIGNOFF_" + name, "x")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SystemExit, match="SIGNOFF_NETLIST"):
        ngspice.environment("test")


def test_environment_complete(monkeypatch):
    for name in ngspice.SIGNOFF_NAMES:
        monkeypatch.setenv("SIGNOFF_" + name, name.lower())
    assert ngspice.environment("test")["VDD"] == "vdd"


def test_real_run_reads_rc_step(tmp_path):
    paths = [write(tmp_path, f"rc{index}", DECK.format(data=f"rc{index}.txt")) for index in range(3)]
    tables = ngspice.run_all(paths, "test", workers=2)
    for table in tables:
        t, v = table["time"], table["v(out)"]
        # 1 ns ramp into a 1 ns RC: v(5 ns) = 1 - (1 - e^-1)·e^-4
        assert v[-1] == pytest.approx(1 - (1 - np.exp(-1)) * np.exp(-4), abs=2e-3)
        assert t[-1] == pytest.approx(5e-9)


def test_failed_exit_raises(tmp_path):
    path = write(tmp_path, "broken", "broken deck\nr1 a\n.end\n")
    process = subprocess.Popen([sys.executable, "-c", "raise SystemExit(1)"])
    with pytest.raises(SystemExit, match="ngspice failed"):
        ngspice.finish(path, process, "test")


def test_error_line_in_log_raises(tmp_path):
    path = write(tmp_path, "stopped", "")
    (tmp_path / "stopped.txt").write_text("time v(out)\n0 0\n1e-9 1\n2e-9 1\n")
    (tmp_path / "stopped.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    with pytest.raises(SystemExit, match="Timestep too small"):
        ngspice.finish(path, process, "test")


def test_missing_table_raises(tmp_path):
    path = write(tmp_path, "empty", "")
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    with pytest.raises(SystemExit, match="ngspice failed"):
        ngspice.finish(path, process, "test")


def test_prepare_writes_single_thread_spiceinit(tmp_path):
    folder = ngspice.prepare(tmp_path / "run")
    text = (folder / ".spiceinit").read_text()
    assert "set num_threads=1" in text.splitlines()
    assert "set ngbehavior=hsa" in text.splitlines()


def test_named_tables_come_back_in_order(tmp_path):
    text = DECK.replace("wrdata {data} v(out)", "wrdata first.txt v(out)\nlet twice = 2 * v(out)\nwrdata second.txt twice")
    path = write(tmp_path, "two", text)
    first, second = ngspice.finish(path, ngspice.start(path, "test"), "test", ["first.txt", "second.txt"])
    assert second["twice"][-1] == pytest.approx(2 * first["v(out)"][-1])
    with pytest.raises(SystemExit, match="ngspice failed"):
        ngspice.finish(path, ngspice.start(path, "test"), "test", ["first.txt", "third.txt"])


GMIN_TRIAL = """\
Note: Starting dynamic gmin stepping
Error: 1154.75 out of range for cosh
    in line xcore.xvara1.cg
Note: Dynamic gmin stepping completed

No. of Data Rows : 3
ngspice-45 done
"""


def finished(tmp_path, log_text):
    path = write(tmp_path, "run", "")
    (tmp_path / "run.txt").write_text("time v(out)\n0 0\n1e-9 1\n2e-9 1\n")
    (tmp_path / "run.log").write_text(log_text)
    return path, subprocess.Popen([sys.executable, "-c", "pass"])


def test_varactor_overflow_inside_completed_gmin_stepping_stands(tmp_path):
    table = ngspice.finish(*finished(tmp_path, GMIN_TRIAL), "test")
    assert list(table["v(out)"]) == [0, 1, 1]


def test_varactor_overflow_in_the_transient_raises(tmp_path):
    late = GMIN_TRIAL.replace("ngspice-45 done", "Error: 773.58 out of range for cosh\nngspice-45 done")
    with pytest.raises(SystemExit, match="773.58"):
        ngspice.finish(*finished(tmp_path, late), "test")


def test_varactor_overflow_in_failed_gmin_stepping_raises(tmp_path):
    failed = GMIN_TRIAL.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed")
    with pytest.raises(SystemExit, match="1154.75"):
        ngspice.finish(*finished(tmp_path, failed), "test")


def test_other_error_inside_gmin_stepping_raises(tmp_path):
    other = GMIN_TRIAL.replace("Error: 1154.75 out of range for cosh", "Error: singular matrix")
    with pytest.raises(SystemExit, match="singular matrix"):
        ngspice.finish(*finished(tmp_path, other), "test")
