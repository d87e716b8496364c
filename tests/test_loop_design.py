import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.loop_design import (  # noqa: E402
    GAIN_RESET,
    Filter,
    LoopGains,
    closed_loop_bandwidth_hz,
    code_ratio,
    crossover_hz,
    design_filter,
    gm_for_filter,
    phase_margin_deg,
    pump_code,
)


def second_order_case():
    """Series R and C1 alone, zero placed at the crossover, so |L(wc)| = K R sqrt(2) / wc = 1."""
    gains = LoopGains(amplitude=0.8, gm=10e-6, duty=0.45, kvco=100e6, f_ref=160e6)
    wc = 2 * math.pi * 1e6
    r = wc / math.sqrt(2) / gains.forward
    c1 = 1 / (wc * r)
    return gains, Filter(r, c1, 0.0), wc


def test_second_order_crossover_and_margin_by_hand():
    gains, loop_filter, wc = second_order_case()
    assert crossover_hz(gains, loop_filter, delay=False) == pytest.approx(1e6, rel=1e-6)
    assert phase_margin_deg(gains, loop_filter, delay=False) == pytest.approx(45.0, abs=1e-3)

    # half-period delay at 1 MHz and 160 MHz costs 360 * 1e6 * 3.125e-9 = 1.125 degrees
    assert phase_margin_deg(gains, loop_filter) == pytest.approx(45.0 - 1.125, abs=1e-3)


def test_second_order_bandwidth_by_hand():
    gains, loop_filter, wc = second_order_case()
    wn = math.sqrt(gains.forward / loop_filter.c1)
    zeta = gains.forward * loop_filter.r / (2 * wn)
    w3 = wn * math.sqrt(1 + 2 * zeta**2 + math.sqrt((1 + 2 * zeta**2) ** 2 + 1))
    assert zeta == pytest.approx(2**0.25 / (2 * math.sqrt(2)), rel=1e-9)
    assert closed_loop_bandwidth_hz(gains, loop_filter, delay=False) == pytest.approx(w3 / (2 * math.pi), rel=1e-4)


def test_plan_filter_gives_plan_loop():
    gains = LoopGains(amplitude=0.8, gm=10e-6, duty=0.45, kvco=100e6, f_ref=160e6)
    loop_filter = design_filter(gains)
    assert loop_filter.zero_hz == pytest.approx(0.40e6, rel=1e-9)
    assert loop_filter.pole_hz == pytest.approx(8.1e6, rel=1e-9)
    assert crossover_hz(gains, loop_filter) == pytest.approx(1.8e6, rel=1e-4)
    assert phase_margin_deg(gains, loop_filter) == pytest.approx(62.9, abs=0.2)
    assert closed_loop_bandwidth_hz(gains, loop_filter) == pytest.approx(2.8e6, rel=0.02)


def test_gain_doubles_capacitance_and_halves_resistance():
    low = LoopGains(amplitude=0.8, gm=10e-6, duty=0.45, kvco=100e6, f_ref=160e6)
    high = LoopGains(amplitude=0.8, gm=20e-6, duty=0.45, kvco=100e6, f_ref=160e6)
    small, large = design_filter(low), design_filter(high)
    assert large.c1 == pytest.approx(2 * small.c1, rel=1e-9)
    assert large.r == pytest.approx(small.r / 2, rel=1e-9)


def test_gm_for_filter_inverts_design():
    gains = LoopGains(amplitude=0.7, gm=13e-6, duty=0.44, kvco=90e6, f_ref=160e6)
    loop_filter = design_filter(gains)
    assert gm_for_filter(gains, loop_filter) == pytest.approx(13e-6, rel=1e-9)


def test_higher_gain_raises_bandwidth():
    gains = LoopGains(amplitude=0.8, gm=10e-6, duty=0.45, kvco=100e6, f_ref=160e6)
    loop_filter = design_filter(gains)
    hotter = LoopGains(amplitude=0.8, gm=14e-6, duty=0.45, kvco=100e6, f_ref=160e6)
    colder = LoopGains(amplitude=0.8, gm=7.2e-6, duty=0.45, kvco=100e6, f_ref=160e6)
    assert closed_loop_bandwidth_hz(colder, loop_filter) < 2.8e6 < closed_loop_bandwidth_hz(hotter, loop_filter)
    assert 2.0e6 < closed_loop_bandwidth_hz(colder, loop_filter)
    assert closed_loop_bandwidth_hz(hotter, loop_filter) < 4.0e6


def test_bad_targets_raise():
    gains = LoopGains(amplitude=0.8, gm=10e-6, duty=0.45, kvco=100e6, f_ref=160e6)
    with pytest.raises(ValueError):
        design_filter(gains, crossover=10e6, zero=0.4e6, pole=8.1e6)


def test_detector_slope_gives_the_same_forward_gain():
    gains = LoopGains(amplitude=0.7, gm=6e-6, duty=0.45, kvco=100e6, f_ref=160e6)
    slope = 0.7 * 6e-6 * 0.45 * 2 * math.pi * 4.8e9
    assert LoopGains.from_detector(slope, 100e6, 160e6).forward == pytest.approx(gains.forward, rel=1e-12)
    assert LoopGains.from_detector(2 * slope, 100e6, 160e6).forward == pytest.approx(2 * gains.forward, rel=1e-12)


def test_reset_register_gives_code_two_everywhere():
    for mode in (0, 1):
        for bank in range(16):
            assert pump_code(GAIN_RESET, mode, bank) == 2
            assert code_ratio(GAIN_RESET, mode, bank) == 1.0


def test_pump_code_fields_in_register_order():
    # Fields {mode, bank[3]} = 00, 01, 10, 11 hold codes 0, 1, 3, 2.
    register = 0b10_11_01_00
    assert pump_code(register, 0, 7) == 0
    assert pump_code(register, 0, 8) == 1
    assert pump_code(register, 1, 0) == 3
    assert pump_code(register, 1, 15) == 2
    assert code_ratio(register, 1, 3) == pytest.approx(1.17)
    assert code_ratio(register, 0, 12) == pytest.approx(0.86)


def test_pump_code_rejects_bad_inputs():
    for register, mode, bank in ((0x100, 0, 0), (-1, 0, 0), (0xAA, 2, 0), (0xAA, 0, 16), (0xAA, 1, -1)):
        with pytest.raises(ValueError):
            pump_code(register, mode, bank)


def test_detector_per_radian_holds_at_both_rates():
    per_rad = 0.8 * 6e-6 * 0.45
    for f_ref in (156.25e6, 160e6):
        gains = LoopGains.from_detector_per_rad(per_rad, 100e6, f_ref)
        assert gains.forward == pytest.approx(per_rad * 2 * math.pi * 100e6, rel=1e-12)
        assert gains.f_ref == f_ref
