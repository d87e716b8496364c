import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop as loop_bench  # noqa: E402
from tobrin_meas import ngspice  # noqa: E402

RC = """* rc
v1 in 0 sin(0 1 10meg)
r1 in out 1k
c1 out 0 10p
.control
set wr_vecnames
set wr_singlescale
{halt}tran 1n {stop} 0 1n
echo {mark}
.endc
.end
"""
TABLE = "let held = v(out)\nlet clock = v(in)\nwrdata {data} held clock"


class Runner:
    def __init__(self, directory):
        self.dir = ngspice.prepare(directory)
        self.cpu = 0.0


def deck(halt, stop="1u"):
    return RC.format(halt=f"stop when time > {halt}\n" if halt else "", stop=stop, mark=loop_bench.PIECE_MARK)


def test_halted_run_resumes_where_it_stopped(tmp_path, monkeypatch):
    # The children's CPU clock is read at the session's start and close. It is given here, because a
    # run this small can finish inside one clock tick and read zero.
    clock = iter([10.0, 12.5, 20.0, 20.25])
    monkeypatch.setattr(ngspice, "children_cpu", lambda: next(clock))
    runner = Runner(tmp_path)
    session = loop_bench.Session(runner, "rc", deck("200n"))
    try:
        first = session.table(TABLE, "halt.txt")
        session.resume(500e-9)
        second = session.table(TABLE, "halt.txt")
        session.resume()
        whole = session.table(TABLE, "final.txt")
    finally:
        session.close()
    assert 200e-9 < first["time"][-1] < 201.5e-9
    assert 500e-9 < second["time"][-1] < 501.5e-9
    assert whole["time"][-1] == pytest.approx(1e-6)
    assert runner.cpu == pytest.approx(2.5)

    straight = Runner(tmp_path / "straight")
    session = loop_bench.Session(straight, "rc", deck(None))
    try:
        plain = session.table(TABLE, "final.txt")
    finally:
        session.close()
    assert straight.cpu == pytest.approx(0.25)
    at = np.linspace(10e-9, 990e-9, 50)
    assert np.interp(at, whole["time"], whole["held"]) == pytest.approx(np.interp(at, plain["time"], plain["held"]),
                                                                         abs=1e-3)


def test_error_in_a_piece_fails(tmp_path):
    session = loop_bench.Session(Runner(tmp_path), "rc", deck("200n"))
    with pytest.raises(SystemExit, match="stopped"):
        try:
            session.command("let x = nosuchvector + 1")
        finally:
            session.close()


def test_a_run_that_ends_without_its_mark_fails(tmp_path):
    with pytest.raises(SystemExit, match="ended"):
        loop_bench.Session(Runner(tmp_path), "rc", deck("200n").replace("echo", "quit\necho"))


def test_a_halt_past_one_microsecond_is_not_rounded_early(tmp_path):
    # Six significant digits put 1.0004537 us at 1.00045 us, before the halt, with a 1 ps step.
    halt = 1.0004537e-6
    rc = RC.replace("tran 1n {stop} 0 1n", "tran 1p {stop} 0 1p").replace("r1 in out 1k", "r1 in out 10")
    text = rc.format(halt="stop when time > 1.0004e-6\n", stop="1.002u", mark=loop_bench.PIECE_MARK)
    session = loop_bench.Session(Runner(tmp_path), "rc", text)
    try:
        session.table(TABLE, "halt.txt")
        session.resume(halt)
        table = session.table(TABLE, "halt.txt")
    finally:
        session.close()
    assert halt < table["time"][-1] < halt + 2e-12
