import numpy as np

from .waves import segment, trace

SIGN_FLOOR = 0.01         # half-window mean ignored below this share of the other


def average_power_mw(t, i_supply, vdd, start, stop):
    """Mean supply power (mW) over [start, stop], positive for a consuming circuit.

    i_supply is the current of the supply source as ngspice reports it (i(vdd),
    negative when the source delivers power), or the same current with the
    opposite sign. vdd is a number or the supply voltage trace. The magnitude
    of the mean of vdd·i is returned. The means over the two halves of the
    window must have the same sign, or ValueError is raised, because a current
    that reverses on average points to a wrong probe or a garbled trace. A half
    whose mean is under 1 % of the other half (a circuit switched off) is not
    counted.
    """
    t, current = trace(t, i_supply)
    if np.ndim(vdd) == 0:
        if not float(vdd) > 0:
            raise ValueError(f"vdd must be positive, got {vdd}")
        voltage = np.full_like(t, float(vdd))
    else:
        t, voltage = trace(t, vdd)
    if start is None or stop is None:
        raise ValueError("start and stop are both needed")

    power = voltage * current
    middle = 0.5 * (float(start) + float(stop))
    halves = [_mean(t, power, start, middle), _mean(t, power, middle, stop)]
    small, large = sorted(abs(half) for half in halves)
    if halves[0] * halves[1] < 0 and small > SIGN_FLOOR * large:
        raise ValueError(f"supply power changes sign within the window "
                         f"({halves[0] * 1e3:.3g} mW then {halves[1] * 1e3:.3g} mW)")
    return abs(halves[0] + halves[1]) / 2 * 1e3


def _mean(t, values, start, stop):
    times, values = segment(t, values, start, stop)
    return np.trapezoid(values, times) / (times[-1] - times[0])
