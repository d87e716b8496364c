from pathlib import Path

import numpy as np
import pytest

from tobrin_meas import waves

CASES = Path(__file__).parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


# REAL NGSPICE TABLES

def test_reads_singlescale_table():
    table = waves.read_table(CASES / "sine_rc.txt")
    assert list(table) == ["time", "v(a)", "v(x1.mid)", "i(vdd)"]
    assert all(values.shape == table["time"].shape for values in table.values())
    assert table["time"][0] == 0.0
    assert table["time"][-1] == pytest.approx(2e-9)
    assert np.allclose(table["i(vdd)"], -1.8e-3)
    assert table["v(a)"].max() == pytest.approx(0.5, rel=1e-3)


def test_merges_repeated_scale():
    table = waves.read_table(str(CASES / "sine_multiscale.txt"))
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["time"].size == 59


# TABLES WRITTEN HERE

def test_reads_small_table(tmp_path):
    path = write(tmp_path / "small.txt",
                 " time v(out) i(vdd)\n 0 0.5 -1e-3\n 1e-12 0.6 -2e-3\n\n 2e-12 0.7 -3e-3\n")
    table = waves.read_table(path)
    assert table["time"].tolist() == [0.0, 1e-12, 2e-12]
    assert table["v(out)"].tolist() == [0.5, 0.6, 0.7]
    assert table["i(vdd)"].dtype == float


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(a)\n", "no data"),
    (" 0 1\n 1e-12 2\n", "no header"),
    (" time v(a)\n 0 1\n 1e-12 x2\n", "non-numeric field 'x2'"),
    (" time v(a)\n 0 1\n 1e-12\n", "1 fields"),
    (" time v(a)\n 0 1\n 1e-12 2 3\n", "3 fields"),
    (" time v(a) v(b)\n 0 1\n 1e-12 2\n", "2 fields, header has 3"),
    (" time v(a)\n 0 1\n 0 2\n", "time does not increase"),
    (" time v(a)\n 0 1\n 2e-12 2\n 1e-12 3\n", "time does not increase"),
    (" time v(a)\n 0 1\n 1e-12 nan\n", "NaN"),
    (" time v(a)\n 0 1\n 1e-12 inf\n", "NaN"),
    (" frequency v(b) v(b)\n 1e6 1 -0.1\n 1e7 0.9 -0.2\n", "two different columns"),
])
def test_garbled_table_raises(tmp_path, text, message):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(ValueError, match=message):
        waves.read_table(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        waves.read_table(tmp_path / "absent.txt")
    with pytest.raises(ValueError, match="no such file"):
        waves.read_table(tmp_path)


# WINDOWS AND RESAMPLING

def test_window_mask():
    t = np.arange(6.0)
    assert waves.window(t, 1, 3).tolist() == [False, True, True, True, False, False]
    assert waves.window(t, stop=1).tolist() == [True, True, False, False, False, False]
    assert waves.window(t, start=4).sum() == 2
    with pytest.raises(ValueError):
        waves.window(t, 3, 3)


def test_segment_interpolates_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 10.0, 20.0, 30.0])
    times, values = waves.segment(t, v, 0.5, 2.25)
    assert times.tolist() == [0.5, 1.0, 2.0, 2.25]
    assert values.tolist() == [5.0, 10.0, 20.0, 22.5]
    with pytest.raises(ValueError, match="outside the data"):
        waves.segment(t, v, 0.5, 4.0)


def test_uniform_resample(jittered_time):
    t = jittered_time(1e-9, 5e-12)
    v = 3.0 * t + 0.1
    times, values = waves.uniform(t, v, 1e-12)
    assert np.allclose(np.diff(times), 1e-12)
    assert times[0] == t[0] and times[-1] <= t[-1] < times[-1] + 1e-12
    assert np.allclose(values, 3.0 * times + 0.1)

    t = jittered_time(2e-9, 4e-12)
    v = np.sin(2 * np.pi * 4.8e9 * t)
    times, values = waves.uniform(t, v, 1e-12)
    assert np.max(np.abs(values - np.sin(2 * np.pi * 4.8e9 * times))) < 5e-3


@pytest.mark.parametrize("t, v, step", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 3.0),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], 0.5),
])
def test_uniform_rejects_bad_input(t, v, step):
    with pytest.raises(ValueError):
        waves.uniform(t, v, step)
