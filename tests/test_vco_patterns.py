import numpy as np
import pytest

from tobrin_meas import vco

F = 5e9
T = np.arange(0.0, 10e-9, 4e-12)
VCM = 0.7


def ports(core_a, core_b):
    return VCM + core_a / 2, VCM + core_b / 2, VCM - core_a / 2, VCM - core_b / 2


def two_modes(low, high, f_high=5.2e9):
    """Ports carrying a low-mode tone at F and a high-mode tone at f_high (V peak on core A)."""
    wanted = low * np.sin(2 * np.pi * F * T)
    unwanted = high * np.sin(2 * np.pi * f_high * T)
    return ports(wanted + unwanted, wanted - unwanted)


def test_other_pattern_known_ratio():
    p = two_modes(1.0, 0.01)
    assert vco.other_pattern_db(T, *p, "low", 2e-9, 9e-9) == pytest.approx(-40.0, abs=0.3)
    assert vco.other_pattern_db(T, *p, "high", 2e-9, 9e-9) == pytest.approx(40.0, abs=0.3)
    p = two_modes(1.0, 0.1)
    assert vco.other_pattern_db(T, *p, "low", 2e-9, 9e-9) == pytest.approx(-20.0, abs=0.3)


def test_other_pattern_without_the_carrier_copy():
    p1, p2, p3, p4 = two_modes(1.0, 0.003)
    copy = 0.03 * np.cos(2 * np.pi * F * T)
    p = (p1 + copy / 2, p2 - copy / 2, p3 - copy / 2, p4 + copy / 2)
    assert vco.other_pattern_db(T, *p, "low", 2e-9, 9e-9) == pytest.approx(-30.4, abs=0.5)
    assert vco.other_pattern_db(T, *p, "low", 2e-9, 9e-9, F) == pytest.approx(-50.5, abs=0.5)
    with pytest.raises(ValueError):
        vco.other_pattern_db(T, *p, "low", 2e-9, 2.4e-9, F)


def test_other_pattern_all_wrong():
    assert vco.other_pattern_db(T, *two_modes(0.0, 0.5), "low", 2e-9, 9e-9) > 100


def test_other_pattern_ignores_common_mode():
    p1, p2, p3, p4 = two_modes(1.0, 0.01)
    shift = 0.3 * np.sin(2 * np.pi * 2 * F * T)
    p = (p1 + shift, p2 + shift, p3 + shift, p4 + shift)
    assert vco.other_pattern_db(T, *p, "low", 2e-9, 9e-9) == pytest.approx(-40.0, abs=0.3)


def test_other_pattern_rejects_bad_input():
    p = two_modes(1.0, 0.01)
    with pytest.raises(ValueError):
        vco.other_pattern_db(T, *p, "middle", 2e-9, 9e-9)
    with pytest.raises(ValueError):
        vco.other_pattern_db(T, *p, "low", 2e-9, 20e-9)
    with pytest.raises(ValueError):
        vco.other_pattern_db(T, *two_modes(0.0, 0.0), "low", 2e-9, 9e-9)
    broken = list(p)
    broken[1] = broken[1].copy()
    broken[1][100] = np.nan
    with pytest.raises(ValueError):
        vco.other_pattern_db(T, *broken, "low", 0.0, 9e-9)


def changing(at=3.1e-9, first=-1.0):
    """Core B in one pattern before at and the other after, core A a sine at F."""
    core_a = np.sin(2 * np.pi * F * T)
    core_b = np.where(T < at, first, -first) * core_a
    return ports(core_a, core_b)


def test_pattern_since_finds_the_first_good_cycle():
    assert vco.pattern_since(T, *changing(), "low", 0.5e-9, 9e-9) == pytest.approx(3.2e-9, abs=1e-12)
    assert vco.pattern_since(T, *changing(first=1.0), "high", 0.5e-9, 9e-9) == pytest.approx(3.2e-9, abs=1e-12)


def test_pattern_since_none_when_the_end_is_wrong():
    assert vco.pattern_since(T, *changing(), "high", 0.5e-9, 9e-9) is None
    assert vco.pattern_since(T, *changing(first=1.0), "low", 0.5e-9, 9e-9) is None


def test_pattern_since_whole_window():
    assert vco.pattern_since(T, *changing(at=0.0), "low", 1.05e-9, 9e-9) == pytest.approx(1.2e-9, abs=1e-12)


def test_pattern_since_rejects_bad_input():
    with pytest.raises(ValueError):
        vco.pattern_since(T, *changing(), "middle", 0.5e-9, 9e-9)
    with pytest.raises(ValueError):
        vco.pattern_since(T, *changing(), "low", 0.5e-9, 9e-9, tolerance_deg=95)
    p1, p2, p3, p4 = changing()
    with pytest.raises(ValueError):
        vco.pattern_since(T, p1, np.full_like(p2, VCM), p3, np.full_like(p4, VCM), "low", 0.5e-9, 9e-9)
