from pathlib import Path

import numpy as np
import pytest

from tobrin_meas import spectrum, waves

CASES = Path(__file__).parent / "cases"
CARRIER = 4.8e9


def tone(t, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * t + phase)


# TONE LEVEL

@pytest.mark.parametrize("frequency", [4.8e9, 4.8123e9, 4.7731e9])
def test_one_volt_sine_reads_zero_db(jittered_time, frequency):
    t = jittered_time(10e-9, 4e-12)
    v = 0.9 + tone(t, 1.0, frequency, 0.4)
    assert spectrum.tone_level_db(t, v, CARRIER) == pytest.approx(0.0, abs=0.2)
    assert spectrum.tone_level_db(t, v / 2, CARRIER) == pytest.approx(-6.02, abs=0.2)
    assert spectrum.tone_frequency(t, v, CARRIER) == pytest.approx(frequency, rel=1e-3)


def test_tone_outside_search_is_not_seen(jittered_time):
    t = jittered_time(10e-9, 4e-12)
    v = tone(t, 1.0, 1.1 * CARRIER) + tone(t, 0.1, CARRIER)
    assert spectrum.tone_level_db(t, v, CARRIER) == pytest.approx(-20.0, abs=0.2)
    assert spectrum.tone_level_db(t, v, CARRIER, search=0.15) == pytest.approx(0.0, abs=0.2)


def test_tone_level_in_window():
    t = np.arange(0, 20e-9, 4e-12)
    v = np.where(t < 10e-9, tone(t, 0.5, CARRIER), tone(t, 0.05, CARRIER))
    assert spectrum.tone_level_db(t, v, CARRIER, stop=9.5e-9) == pytest.approx(-6.02, abs=0.2)
    assert spectrum.tone_level_db(t, v, CARRIER, start=10.5e-9) == pytest.approx(-26.02, abs=0.2)


def test_square_wave_harmonics_do_not_fold(jittered_time):
    t = jittered_time(20e-9, 2e-12)
    cycle = np.mod(t * CARRIER, 1.0) / CARRIER
    edge = 20e-12
    half = 0.5 / CARRIER
    v = np.interp(cycle, [0, edge, half, half + edge, 2 * half], [-1, 1, 1, -1, -1])
    fundamental = 4 / np.pi * np.sinc(CARRIER * edge)
    assert spectrum.tone_level_db(t, v, CARRIER) == pytest.approx(20 * np.log10(fundamental), abs=0.2)
    assert spectrum.relative_dbc(t, v, CARRIER, (5.8e9, 7e9)) < -60


# RELATIVE LEVEL

@pytest.mark.parametrize("offset, band", [
    (160e6, (4.92e9, 5.0e9)),
    (-160e6, (4.6e9, 4.68e9)),
])
def test_spur_at_minus_40_dbc(jittered_time, offset, band):
    t = jittered_time(150e-9, 4e-12)
    v = 0.9 + tone(t, 0.3, CARRIER) + tone(t, 0.003, CARRIER + offset, 1.0)
    assert spectrum.relative_dbc(t, v, CARRIER, band) == pytest.approx(-40.0, abs=0.5)


def test_strongest_spur_wins_in_both_orders():
    t = np.arange(0, 150e-9, 4e-12)
    carrier = tone(t, 1.0, CARRIER)
    lower_strong = carrier + tone(t, 0.01, 4.93e9) + tone(t, 0.00316, 4.97e9)
    upper_strong = carrier + tone(t, 0.00316, 4.93e9) + tone(t, 0.01, 4.97e9)
    for v in (lower_strong, upper_strong):
        assert spectrum.relative_dbc(t, v, CARRIER, (4.92e9, 5.0e9)) == pytest.approx(-40.0, abs=0.3)


def test_levels_from_ngspice_table():
    table = waves.read_table(CASES / "two_tone.txt")
    t, v = table["time"], table["v(a)"]
    assert spectrum.tone_level_db(t, v, CARRIER, start=1e-9) == pytest.approx(0.0, abs=0.2)
    assert spectrum.relative_dbc(t, v, CARRIER, (6.3e9, 7.0e9), start=1e-9) == pytest.approx(
        -40.0, abs=0.5)


# REFUSED INPUT

def test_short_window_raises():
    t = np.arange(0, 5e-9, 4e-12)
    v = tone(t, 1.0, CARRIER)
    with pytest.raises(ValueError, match="cycles"):
        spectrum.tone_level_db(t, v, CARRIER, start=1e-9, stop=4.9e-9)
    with pytest.raises(ValueError, match="cycles"):
        spectrum.relative_dbc(t, v, CARRIER, (6e9, 7e9), start=1e-9, stop=4.9e-9)


def test_band_near_carrier_raises():
    t = np.arange(0, 20e-9, 4e-12)
    v = tone(t, 1.0, CARRIER)
    with pytest.raises(ValueError, match="of the carrier"):
        spectrum.relative_dbc(t, v, CARRIER, (4.9e9, 5.0e9))
    with pytest.raises(ValueError, match="band"):
        spectrum.relative_dbc(t, v, CARRIER, (5.0e9, 4.9e9))


def test_garbled_input_raises():
    t = np.arange(0, 20e-9, 4e-12)
    v = tone(t, 1.0, CARRIER)
    v[100] = np.nan
    with pytest.raises(ValueError):
        spectrum.tone_level_db(t, v, CARRIER)
    with pytest.raises(ValueError):
        spectrum.tone_level_db(t, v[:-1], CARRIER)
    with pytest.raises(ValueError, match="outside the data"):
        spectrum.tone_level_db(t, tone(t, 1.0, CARRIER), CARRIER, stop=30e-9)
