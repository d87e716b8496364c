import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tuning  # noqa: E402
from tobrin_meas.tuning import edge_frequency, stop_time  # noqa: E402

STOP_LINE = ('doAnalyses: TRAN:  Timestep too small; time = {time:g}, timestep = 5e-24: '
             'trouble with node "xbias.enb"\n')


def sine(frequency, stop=2e-9, step=1e-12, offset=0.0, phase=0.3):
    t = np.arange(0.0, stop, step)
    return t, np.sin(2 * np.pi * frequency * t + phase) + offset


def sweep_table(steps, frequency_of_code, step=2e-12, amplitude=1.0):
    """Differential port voltage whose frequency follows the code of each dwell."""
    times = tuning.starts(steps)
    t = np.arange(0.0, times[-1], step)
    instant = np.full_like(t, frequency_of_code(steps[0][0]))
    for index, (code, _, _) in enumerate(steps):
        instant[t >= times[index]] = frequency_of_code(code)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(instant[:-1] * np.diff(t))))
    return {"time": t, "vd": amplitude * np.sin(phase + 0.3)}


def write_table(path, table):
    rows = np.column_stack([table["time"], table["vd"]])
    np.savetxt(path, rows, header="time vd", comments="")


# EDGE FREQUENCY

@pytest.mark.parametrize("frequency", [4.0e9, 4.8e9, 5.1e9])
def test_edge_frequency_known_answer(frequency):
    t, v = sine(frequency)
    assert edge_frequency(t, v, 0.5e-9, 1.0e-9) == pytest.approx(frequency, rel=2e-4)


def test_edge_frequency_cancels_an_offset():
    t, v = sine(4.5e9, offset=0.4)
    assert edge_frequency(t, v, 0.5e-9, 1.0e-9) == pytest.approx(4.5e9, rel=2e-4)


def test_edge_frequency_needs_two_edges_of_each_kind():
    t, v = sine(4.0e9)
    with pytest.raises(ValueError):
        edge_frequency(t, v, 0.5e-9, 0.7e-9)


def test_edge_frequency_rejects_garbled_input():
    t, v = sine(4.8e9)
    v[700] = np.nan
    with pytest.raises(ValueError):
        edge_frequency(t, v, 0.5e-9, 1.0e-9)
    with pytest.raises(ValueError):
        edge_frequency(t, np.zeros_like(t), 0.5e-9, 1.0e-9)


# STOP TIME

def test_stop_time_reads_the_log():
    text = "Error: 760.943 out of range for cosh\n" + STOP_LINE.format(time=1.047e-8)
    assert stop_time(text) == pytest.approx(1.047e-8)


def test_stop_time_without_a_stop():
    assert stop_time("No. of Data Rows : 6533\nngspice-45 done\n") is None
    assert stop_time("Timestep too small; time = nan, timestep = 5e-24") is None


# SCHEDULE

def test_schedule_runs_upward_with_long_dwells_where_bits_turn_over():
    steps = tuning.schedule("high")
    assert [code for code, _, _ in steps] == list(range(tuning.CODES))
    assert all(offset == tuning.VCTRL_SWING for _, offset, _ in steps)
    long = [code for code, _, dwell in steps if dwell == tuning.LONG_DWELL]
    assert long == [4, 8, 12]
    assert tuning.schedule("low")[0][1] == -tuning.VCTRL_SWING


def test_schedule_after_a_stop_begins_with_a_short_dwell():
    steps = tuning.schedule("low", [8, 9, 10])
    assert [dwell for _, _, dwell in steps] == [tuning.DWELL] * 3
    assert tuning.starts(steps)[0] == tuning.RANGE_START


# MEASUREMENT

def test_measure_known_frequencies_in_code_order():
    steps = tuning.schedule("low")
    frequency_of_code = lambda code: 5.0e9 - 40e6 * code  # noqa: E731
    results = tuning.measure(sweep_table(steps, frequency_of_code, amplitude=1.5), steps)
    assert sorted(results) == list(range(tuning.CODES))
    for code, (frequency, amplitude) in results.items():
        assert frequency == pytest.approx(frequency_of_code(code), rel=2e-4)
        assert amplitude == pytest.approx(3.0, rel=0.01)


def test_measure_reads_the_lowest_frequency():
    steps = tuning.schedule("high")
    results = tuning.measure(sweep_table(steps, lambda code: 4.0e9), steps)
    assert all(frequency == pytest.approx(4.0e9, rel=2e-4) for frequency, _ in results.values())


def test_measure_stops_at_the_stop():
    steps = tuning.schedule("high")
    table = sweep_table(steps, lambda code: 4.8e9 - 20e6 * code)
    ends = tuning.starts(steps)[1:]
    assert sorted(tuning.measure(table, steps, stop=ends[5] + 0.1e-9)) == list(range(6))


def test_stopped_part_keeps_the_finished_codes(tmp_path):
    steps = tuning.schedule("high")
    table = sweep_table(steps, lambda code: 4.8e9 - 20e6 * code)
    path = tmp_path / "tuning_high_high.sp"
    write_table(path.with_suffix(".txt"), table)
    ends = tuning.starts(steps)[1:]
    path.with_suffix(".log").write_text(STOP_LINE.format(time=ends[2] + 0.3e-9))
    kept = tuning.stopped_part(path, steps)
    assert sorted(kept) == [0, 1, 2]
    assert kept[2][0] == pytest.approx(4.76e9, rel=2e-4)

    # the last code never stands from a stopped deck
    path.with_suffix(".log").write_text(STOP_LINE.format(time=ends[-1]))
    assert max(tuning.stopped_part(path, steps)) == tuning.CODES - 2


def test_stopped_part_without_a_log_or_table(tmp_path):
    steps = tuning.schedule("high")
    path = tmp_path / "tuning_high_high.sp"
    assert tuning.stopped_part(path, steps) == {}
    path.with_suffix(".log").write_text(STOP_LINE.format(time=5e-9))
    assert tuning.stopped_part(path, steps) == {}
    path.with_suffix(".txt").write_text("time vd\n1e-9 garbled\n")
    assert tuning.stopped_part(path, steps) == {}


# RETRY

@pytest.fixture
def bench(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends\n")
    env = {"HEADER": str(tmp_path / "header.spice"), "NETLIST": str(netlist), "DIR": str(tmp_path),
           "VDD": "1.8", "CORNER": "typical"}
    frequency_of_code = lambda code: 4.9e9 - 20e6 * code  # noqa: E731
    decks = []
    written = {}
    deck = tuning.deck

    def recording_deck(env, mode, kind, steps, step=tuning.STEP, name=None):
        path = deck(env, mode, kind, steps, step, name)
        written[path.name] = steps
        return path

    def finish(path, process, bench_name):
        decks.append(path.name)
        table = sweep_table(written[path.name], frequency_of_code)
        write_table(path.with_suffix(".txt"), table)
        if monkeypatch.stops:
            path.with_suffix(".log").write_text(STOP_LINE.format(time=monkeypatch.stops.pop(0)))
            raise SystemExit(f"tuning bench: {path.name} stopped: Error: 760.943 out of range for cosh")
        return table

    monkeypatch.setattr(tuning, "deck", recording_deck)
    monkeypatch.setattr(tuning.ngspice, "start", lambda path, bench_name: None)
    monkeypatch.setattr(tuning.ngspice, "finish", finish)
    monkeypatch.stops = []
    return env, decks, frequency_of_code, monkeypatch


def test_run_resumes_from_the_code_under_way(bench):
    env, decks, frequency_of_code, monkeypatch = bench
    ends = tuning.starts(tuning.schedule("high"))[1:]
    monkeypatch.stops = [ends[5] + 0.2e-9]
    results, table = tuning.run(env, "high", "high")
    assert decks == ["tuning_high_high.sp", "tuning_high_high_from6.sp"]
    first = (Path(env["DIR"]) / "tuning_high_high.sp").read_text()
    retry = (Path(env["DIR"]) / "tuning_high_high_from6.sp").read_text()
    assert "tran 3e-12" in first and " klu" in first
    assert "tran 2e-12" in retry and " klu" not in retry
    assert [frequency for frequency, _ in results] == pytest.approx(
        [frequency_of_code(code) for code in range(16)], rel=2e-4)


def test_run_fails_when_every_retry_stops(bench):
    env, decks, _, monkeypatch = bench
    monkeypatch.stops = [3e-9, 3e-9, 3e-9]
    with pytest.raises(SystemExit):
        tuning.run(env, "high", "high")
    assert len(decks) == 1 + len(tuning.RETRY_STEPS)
