import math

import numpy as np

import pytest

from tobrin_meas.model_fit import (
    Tuning,
    code,
    end_bands,
    fit_error_hz,
    fit_tuning,
    highest_dividing,
    landing_codes,
    landings,
    margin_pct,
    worst,
)

# About 4.8 GHz at bank 0, 18 MHz a code, 116 MHz/V, with some curvature
KNOWN = Tuning(a=4.34e-20, b=3.3e-22, d=-2.1e-21, e=3.0e-21)
BANKS = (0, 4, 12, 15, 8)
OFFSETS = (-0.13, 0.0, 0.13)
STEPPED = 8


def points(tuning):
    """Bank codes at vcm and vctrl offsets at the stepped code, with their frequencies."""
    return (BANKS, [tuning.frequency(bank, 0.0) for bank in BANKS],
            OFFSETS, [tuning.frequency(STEPPED, offset) for offset in OFFSETS])


# FIT

def test_fit_returns_the_generating_terms():
    fitted = fit_tuning(*points(KNOWN))
    for name in ("a", "b", "d", "e"):
        assert getattr(fitted, name) == pytest.approx(getattr(KNOWN, name), rel=1e-6)
    banks = list(BANKS) + [STEPPED] * len(OFFSETS)
    offsets = [0.0] * len(BANKS) + list(OFFSETS)
    frequencies = points(KNOWN)[1] + points(KNOWN)[3]
    assert fit_error_hz(fitted, banks, offsets, frequencies) < 1.0


def test_fit_with_other_terms_is_not_confused():
    other = Tuning(a=4.0e-20, b=2.0e-22, d=-4.0e-21, e=-1.0e-21)
    fitted = fit_tuning(*points(other))
    assert fitted.b == pytest.approx(2.0e-22, rel=1e-6)
    assert fitted.d == pytest.approx(-4.0e-21, rel=1e-6)
    assert fitted.e == pytest.approx(-1.0e-21, rel=1e-6)


def test_bank_misfit_leaves_the_vctrl_terms_alone():
    banks, bank_frequencies, offsets, offset_frequencies = points(KNOWN)
    bank_frequencies = [f - 7e6 if bank == STEPPED else f for bank, f in zip(banks, bank_frequencies)]
    fitted = fit_tuning(banks, bank_frequencies, offsets, offset_frequencies)
    assert fitted.d == pytest.approx(KNOWN.d, rel=1e-9)
    assert fitted.e == pytest.approx(KNOWN.e, rel=1e-9)
    assert fitted.a > KNOWN.a * 1.0003


def test_kvco_by_hand_and_numerically():
    straight = Tuning(a=KNOWN.a, b=KNOWN.b, d=KNOWN.d, e=0.0)
    f = straight.frequency(0, 0.0)
    assert straight.kvco(0, 0.0) == pytest.approx(-0.5 * f ** 3 * KNOWN.d, rel=1e-12)
    assert 110e6 < straight.kvco(0, 0.0) < 125e6
    step = 1e-5
    for bank, offset in ((0, -0.13), (12, 0.1)):
        slope = (KNOWN.frequency(bank, offset + step) - KNOWN.frequency(bank, offset - step)) / (2 * step)
        assert KNOWN.kvco(bank, offset) == pytest.approx(slope, rel=1e-6)


def test_offset_for_lands_on_target_nearest_vcm():
    for bank in (0, 5, 11):
        target = KNOWN.frequency(bank, 0.07)
        assert KNOWN.offset_for(bank, target) == pytest.approx(0.07, abs=1e-9)
    # A parabola with its vertex near 0.35 V reaches the target on both sides; the nearer root wins.
    assert KNOWN.offset_for(0, KNOWN.frequency(0, -0.05)) == pytest.approx(-0.05, abs=1e-9)
    assert KNOWN.offset_for(0, 10e9) is None


def test_fit_rejects_garbled_points():
    banks, bank_frequencies, offsets, offset_frequencies = points(KNOWN)
    with pytest.raises(ValueError):
        fit_tuning(banks[:-1], bank_frequencies, offsets, offset_frequencies)
    with pytest.raises(ValueError):
        fit_tuning(banks, bank_frequencies, offsets, offset_frequencies[:-1] + [math.nan])
    with pytest.raises(ValueError):
        fit_tuning(banks, bank_frequencies[:-1] + [-4.8e9], offsets, offset_frequencies)
    with pytest.raises(ValueError):
        fit_tuning([8] * len(banks), bank_frequencies, offsets, offset_frequencies)
    with pytest.raises(ValueError):
        fit_tuning(banks, bank_frequencies, (0.0, 0.1, 0.1), offset_frequencies)
    with pytest.raises(ValueError):
        fit_tuning(banks, bank_frequencies, offsets, [4.8e9] * 3)
    with pytest.raises(ValueError):
        fit_tuning([], [], [], [])


def test_fit_refuses_a_rounding_slope(monkeypatch):
    # Flat data fitted on some hosts gives a slope of about 1e-35 rather than 0.
    import tobrin_meas.model_fit as model_fit
    banks, bank_frequencies, offsets, offset_frequencies = points(KNOWN)
    real = np.polyfit

    def rounding(x, y, degree):
        terms = real(x, y, degree)
        if degree == 2:
            terms[0], terms[1] = 0.0, 8.5e-35
        return terms

    monkeypatch.setattr(model_fit.np, "polyfit", rounding)
    with pytest.raises(ValueError, match="does not move"):
        fit_tuning(banks, bank_frequencies, offsets, offset_frequencies)


def test_fit_tolerance_keeps_a_small_real_slope():
    # 1 MHz/V is far below any varactor here but moves f by 54 ppm over the offsets.
    slow = Tuning(a=KNOWN.a, b=KNOWN.b, d=-2.0 * 1e6 / 4.8e9 ** 3, e=0.0)
    fitted = fit_tuning(*points(slow))
    assert fitted.d == pytest.approx(slow.d, rel=1e-3)
    flat = [4.8e9 * (1 + 1e-9 * k) for k in range(3)]
    with pytest.raises(ValueError):
        fit_tuning(BANKS, points(KNOWN)[1], OFFSETS, flat)


# END BANDS

def test_end_bands_on_a_made_up_table():
    table = {0: None, 1: -0.30, 2: -0.12, 3: -0.01, 4: 0.10, 5: 0.20,
             16: -0.20, 17: 0.05, 18: 0.13, 19: 0.30}
    assert end_bands(table, -0.137, 0.135) == (2, 18)
    assert end_bands(table, -0.10, 0.12) == (3, 17)
    assert landing_codes(table, -0.137, 0.135) == [2, 3, 4, 17, 18]
    assert end_bands(dict(reversed(list(table.items()))), -0.137, 0.135) == (2, 18)


def test_end_bands_from_a_tuning_pair():
    low = Tuning(a=4.55e-20, b=3.3e-22, d=-2.1e-21, e=0.0)
    high = Tuning(a=4.10e-20, b=3.3e-22, d=-2.1e-21, e=0.0)
    target = 4.8e9
    table = landings({0: low, 1: high}, target)
    assert len(table) == 32
    for key in (code(0, 0), code(1, 7), code(1, 15)):
        mode, bank = divmod(key, 16)
        assert ({0: low, 1: high}[mode]).frequency(bank, table[key]) == pytest.approx(target, rel=1e-12)
    # One code moves 1/f^2 by 3.3e-22, which is 0.157 V of vctrl, so the window holds about two codes.
    lowest, highest = end_bands(table, -0.137, 0.135)
    inside = [key for key, offset in table.items() if -0.137 <= offset <= 0.135]
    assert (lowest, highest) == (min(inside), max(inside))
    assert lowest < 16 or highest >= 16


def test_end_bands_reject_bad_inputs():
    with pytest.raises(ValueError):
        end_bands({}, -0.1, 0.1)
    with pytest.raises(ValueError):
        end_bands({3: 0.0}, 0.05, 0.1)
    with pytest.raises(ValueError):
        end_bands({3: 0.3, 4: None}, -0.1, 0.1)
    with pytest.raises(ValueError):
        end_bands({3: math.nan, 4: 0.0}, -0.1, 0.1)
    with pytest.raises(ValueError):
        landing_codes({3: 0.0}, -0.1, 0.0)
    with pytest.raises(ValueError):
        landings({0: KNOWN}, 4.8e9)
    with pytest.raises(ValueError):
        code(2, 0)


# WORST CASE

def test_worst_two_sided_in_both_orders():
    assert worst({"a": 2.5, "b": 3.9}, 2, 4) == "b"
    assert worst({"b": 3.9, "a": 2.5}, 2, 4) == "b"
    assert worst({"a": 2.05, "b": 3.9}, 2, 4) == "a"
    assert worst({"b": 3.9, "a": 2.05}, 2, 4) == "a"
    assert worst({"in": 3.0, "out": 1.6}, 2, 4) == "out"
    assert worst({"out": 4.7, "in": 3.0}, 2, 4) == "out"


def test_worst_one_sided_in_both_orders():
    assert worst({"x": 60.0, "y": 57.0}, low=55) == "y"
    assert worst({"y": 57.0, "x": 60.0}, low=55) == "y"
    assert worst({"x": 1.2, "y": 0.8}, high=1) == "x"
    assert worst({"y": 0.8, "x": 1.2}, high=1) == "x"


def test_worst_rejects_bad_inputs():
    with pytest.raises(ValueError):
        worst({}, 2, 4)
    with pytest.raises(ValueError):
        worst({"a": 3.0}, None, None)
    with pytest.raises(ValueError):
        worst({"a": 3.0, "b": math.nan}, 2, 4)


# DIVIDER MARGIN

def test_divider_search_finds_the_edge_with_a_fixed_count():
    edge = 6.13e9
    found, results = highest_dividing(lambda f: f <= edge, 5.08e9, 7.1e9, 7)
    assert len(results) == 7
    assert edge - (7.1e9 - 5.08e9) / 64 <= found <= edge
    assert results[0] == (7.1e9, False)
    assert all(f > 5.08e9 for f, _ in results)
    assert margin_pct(found, 5.08e9) == pytest.approx((found / 5.08e9 - 1) * 100)
    assert margin_pct(5.334e9, 5.08e9) == pytest.approx(5.0)


def test_divider_search_checks_the_bottom_when_no_middle_divides():
    found, results = highest_dividing(lambda f: f <= 5.1e9, 5.08e9, 7.1e9, 7)
    assert len(results) == 7
    assert found == 5.08e9
    assert results[-1] == (5.08e9, True)


def test_divider_search_stops_when_the_top_divides():
    found, results = highest_dividing(lambda f: True, 5.0e9, 7.0e9, 8)
    assert found == 7.0e9
    assert results == [(7.0e9, True)]


def test_divider_search_fails_when_the_bottom_fails():
    with pytest.raises(ValueError):
        highest_dividing(lambda f: f < 4e9, 5.0e9, 7.0e9, 8)
    with pytest.raises(ValueError):
        highest_dividing(lambda f: True, 7.0e9, 5.0e9, 8)
    with pytest.raises(ValueError):
        highest_dividing(lambda f: True, 5.0e9, 7.0e9, 2)
    with pytest.raises(ValueError):
        margin_pct(0.0, 5.08e9)
