import pytest

from tobrin_meas import vco

GHZ = 1e9


def test_overlap_of_two_bands():
    bands = [(4.60 * GHZ, 4.70 * GHZ), (4.68 * GHZ, 4.78 * GHZ)]
    assert vco.band_overlap_hz(bands, 4.65 * GHZ, 4.88 * GHZ) == pytest.approx(0.02 * GHZ)


def test_gap_is_negative():
    bands = [(4.60 * GHZ, 4.70 * GHZ), (4.73 * GHZ, 4.90 * GHZ)]
    assert vco.band_overlap_hz(bands, 4.65 * GHZ, 4.88 * GHZ) == pytest.approx(-0.03 * GHZ)


def test_least_join_either_order():
    bands = [(4.60 * GHZ, 4.70 * GHZ), (4.66 * GHZ, 4.78 * GHZ), (4.77 * GHZ, 4.95 * GHZ)]
    expected = 0.01 * GHZ
    assert vco.band_overlap_hz(bands, 4.65 * GHZ, 4.88 * GHZ) == pytest.approx(expected)
    assert vco.band_overlap_hz(bands[::-1], 4.65 * GHZ, 4.88 * GHZ) == pytest.approx(expected)
    bands[1] = (4.69 * GHZ, 4.78 * GHZ)
    assert vco.band_overlap_hz(bands, 4.65 * GHZ, 4.88 * GHZ) == pytest.approx(0.01 * GHZ)
    bands[2] = (4.775 * GHZ, 4.95 * GHZ)
    assert vco.band_overlap_hz(bands, 4.65 * GHZ, 4.88 * GHZ) == pytest.approx(0.005 * GHZ)


def test_least_join_first_or_last():
    first = [(4.60 * GHZ, 4.70 * GHZ), (4.69 * GHZ, 4.80 * GHZ), (4.75 * GHZ, 4.95 * GHZ)]
    last = [(4.60 * GHZ, 4.70 * GHZ), (4.65 * GHZ, 4.80 * GHZ), (4.79 * GHZ, 4.95 * GHZ)]
    assert vco.band_overlap_hz(first, 4.65 * GHZ, 4.88 * GHZ) == pytest.approx(0.01 * GHZ)
    assert vco.band_overlap_hz(last, 4.60 * GHZ, 4.88 * GHZ) == pytest.approx(0.01 * GHZ)


def test_wide_band_below_covers_the_join():
    bands = [(4.50 * GHZ, 4.90 * GHZ), (4.60 * GHZ, 4.70 * GHZ), (4.80 * GHZ, 5.00 * GHZ)]
    assert vco.band_overlap_hz(bands, 4.65 * GHZ, 4.88 * GHZ) == pytest.approx(0.10 * GHZ)


def test_joins_outside_the_window_are_ignored():
    bands = [(4.40 * GHZ, 4.50 * GHZ), (4.55 * GHZ, 4.80 * GHZ), (4.70 * GHZ, 5.00 * GHZ)]
    assert vco.band_overlap_hz(bands, 4.65 * GHZ, 4.88 * GHZ) == pytest.approx(0.10 * GHZ)


@pytest.mark.parametrize("bands", [
    [],
    [(4.6 * GHZ, 4.7 * GHZ)],
    [(4.7 * GHZ, 4.6 * GHZ), (4.6 * GHZ, 4.8 * GHZ)],
    [(4.6 * GHZ, float("nan")), (4.6 * GHZ, 4.8 * GHZ)],
    [(4.6 * GHZ,), (4.7 * GHZ,)],
])
def test_garbled_bands_raise(bands):
    with pytest.raises(ValueError):
        vco.band_overlap_hz(bands, 4.65 * GHZ, 4.88 * GHZ)


def test_no_join_inside_the_window_raises():
    bands = [(4.5 * GHZ, 5.0 * GHZ), (4.9 * GHZ, 5.1 * GHZ)]
    with pytest.raises(ValueError):
        vco.band_overlap_hz(bands, 4.65 * GHZ, 4.88 * GHZ)


def test_nearer_resonance():
    assert vco.nearer_resonance(4.95 * GHZ, 5.0 * GHZ, 4.76 * GHZ) == "high"
    assert vco.nearer_resonance(4.80 * GHZ, 5.0 * GHZ, 4.76 * GHZ) == "low"
    assert vco.nearer_resonance(4.89 * GHZ, 5.0 * GHZ, 4.76 * GHZ) == "high"
    assert vco.nearer_resonance(4.87 * GHZ, 5.0 * GHZ, 4.76 * GHZ) == "low"


@pytest.mark.parametrize("values", [
    (4.9 * GHZ, 4.76 * GHZ, 5.0 * GHZ),
    (float("nan"), 5.0 * GHZ, 4.76 * GHZ),
    (0.0, 5.0 * GHZ, 4.76 * GHZ),
    (-4.9 * GHZ, 5.0 * GHZ, 4.76 * GHZ),
])
def test_nearer_resonance_rejects_bad_input(values):
    with pytest.raises(ValueError):
        vco.nearer_resonance(*values)


def two_tones(level_dbc, f_other=4.57 * GHZ, f_carrier=4.80 * GHZ, step=3e-12, stop=30e-9):
    import numpy as np
    t = np.arange(0, stop, step)
    other = 10 ** (level_dbc / 20)
    return t, np.sin(2 * np.pi * f_carrier * t) + other * np.sin(2 * np.pi * f_other * t + 0.3)


@pytest.mark.parametrize("level", [-30.0, -45.0, -60.0])
def test_tone_dbc_known_level(level):
    t, v = two_tones(level)
    measured = vco.tone_dbc(t, v, 4.80 * GHZ, (4.52 * GHZ, 4.62 * GHZ))
    assert measured == pytest.approx(level, abs=0.5)


def test_tone_dbc_carrier_above_and_below():
    t, v = two_tones(-40.0, f_other=5.03 * GHZ)
    assert vco.tone_dbc(t, v, 4.80 * GHZ, (4.98 * GHZ, 5.08 * GHZ)) == pytest.approx(-40.0, abs=0.5)
    assert vco.tone_dbc(t, v, 4.80 * GHZ, (4.52 * GHZ, 4.62 * GHZ)) < -60


def test_tone_dbc_amplitude_scale_free():
    t, v = two_tones(-50.0)
    assert vco.tone_dbc(t, 0.3 * v, 4.80 * GHZ, (4.52 * GHZ, 4.62 * GHZ)) == pytest.approx(-50.0, abs=0.5)


def test_tone_dbc_band_too_near_the_carrier():
    t, v = two_tones(-40.0)
    with pytest.raises(ValueError):
        vco.tone_dbc(t, v, 4.80 * GHZ, (4.70 * GHZ, 4.78 * GHZ))


def test_tone_dbc_short_or_bad_trace():
    t, v = two_tones(-40.0, stop=3e-9)
    with pytest.raises(ValueError):
        vco.tone_dbc(t, v, 4.80 * GHZ, (4.52 * GHZ, 4.62 * GHZ))
    t, v = two_tones(-40.0)
    v[100] = float("nan")
    with pytest.raises(ValueError):
        vco.tone_dbc(t, v, 4.80 * GHZ, (4.52 * GHZ, 4.62 * GHZ))


# RUNNING MODE FROM THE PORT PHASES

def ports(pattern, t, f=4.8 * GHZ, lag_deg=None):
    """p1 to p4 of a running tank, core B in phase ('low') or in antiphase ('high') with core A."""
    import numpy as np
    a = 0.75 * np.sin(2 * np.pi * f * t)
    lag = (0.0 if pattern == "low" else 180.0) if lag_deg is None else lag_deg
    b = 0.75 * np.sin(2 * np.pi * f * t - np.radians(lag))
    return 0.7 + a, 0.7 + b, 0.7 - a, 0.7 - b


@pytest.mark.parametrize("pattern", ["high", "low"])
def test_running_mode_known_pattern(jittered_time, pattern):
    t = jittered_time(6e-9, 4e-12)
    assert vco.running_mode(t, *ports(pattern, t), 1e-9, 5e-9) == pattern


@pytest.mark.parametrize("lag, expected", [
    (30.0, "low"), (-30.0, "low"), (150.0, "high"), (-150.0, "high"),
    (60.0, None), (120.0, None), (-90.0, None),
])
def test_running_mode_tolerance(lag, expected):
    import numpy as np
    t = np.arange(0, 6e-9, 3e-12)
    assert vco.running_mode(t, *ports("low", t, lag_deg=lag), 1e-9, 5e-9) == expected


def test_running_mode_swapped_ports_read_the_other_mode():
    import numpy as np
    t = np.arange(0, 6e-9, 3e-12)
    for pattern, other in (("high", "low"), ("low", "high")):
        p1, p2, p3, p4 = ports(pattern, t)
        assert vco.running_mode(t, p1, p2, p3, p4, 1e-9, 5e-9) == pattern
        assert vco.running_mode(t, p1, p4, p3, p2, 1e-9, 5e-9) == other
        assert vco.running_mode(t, p3, p2, p1, p4, 1e-9, 5e-9) == other


def test_running_mode_one_bad_cycle_first_or_last():
    import numpy as np
    t = np.arange(0, 8e-9, 3e-12)
    for step_at, before, after in ((2e-9, 100.0, 180.0), (6e-9, 180.0, 100.0)):
        lag = np.where(t < step_at, before, after)
        a = np.sin(2 * np.pi * 4.8 * GHZ * t)
        b = np.sin(2 * np.pi * 4.8 * GHZ * t - np.radians(lag))
        assert vco.running_mode(t, a, b, -a, -b, 1e-9, 7e-9) is None
        assert vco.running_mode(t, a, b, -a, -b, 2.5e-9, 5.5e-9) == "high"


def test_running_mode_bad_input_raises():
    import numpy as np
    t = np.arange(0, 6e-9, 3e-12)
    p1, p2, p3, p4 = ports("high", t)
    with pytest.raises(ValueError):
        vco.running_mode(t, p1, np.full_like(t, 0.7), p3, np.full_like(t, 0.7), 1e-9, 5e-9)
    with pytest.raises(ValueError):
        vco.running_mode(t, np.full_like(t, 0.7), p2, np.full_like(t, 0.7), p4, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        vco.running_mode(t, p1, p2, p3, p4[:-1], 1e-9, 5e-9)
    p1 = p1.copy()
    p1[50] = np.nan
    with pytest.raises(ValueError):
        vco.running_mode(t, p1, p2, p3, p4, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        vco.running_mode(t, *ports("low", t), 1e-9, 5e-9, tolerance_deg=90.0)
