"""Lock measurements of the closed sub-sampling loop."""

import math

import numpy as np

from .edges import crossings, frequency
from .waves import segment, trace


def last_cycles(t, clock, level, count, edge="fall"):
    """Start and stop of the last `count` whole cycles of clock, edge to edge."""
    times = crossings(t, clock, level, edge)
    if times.size < count + 1:
        raise ValueError(f"{times.size} {edge} edges of the clock, {count + 1} are needed")
    return float(times[-count - 1]), float(times[-1])


def held_voltages(t, held, clock, level, start, stop, guard=20e-12):
    """Held differential voltage at the end of each hold interval inside [start, stop].

    The sampler holds while the clock is low, so a hold ends at a rising clock edge.
    Each value is read `guard` before that edge, where the tracking switch is still off.
    """
    t, held = trace(t, held)
    _, clock = trace(t, clock)
    ends = crossings(t, clock, level, "rise", start, stop)
    falls = crossings(t, clock, level, "fall")
    if falls.size:
        ends = ends[(ends > falls[0]) & (ends - guard > t[0])]
    else:
        ends = ends[:0]
    if ends.size == 0:
        raise ValueError("no whole hold interval in the window")
    return ends, np.interp(ends - guard, t, held)


# 1 uV/ps, four orders below any sampler here, so a slope lost in rounding is refused
MIN_HELD_SLOPE = 1e6


def edge_errors_ps(held, slope):
    """Sampling-edge error per held value, V_held / slope, in ps, positive for an early edge.

    slope is the held voltage's change per second of delay from the sampling edge to the
    signal's crossing, at the lock point, measured on the sampler itself, so the sampler's
    own held gain is in it.
    """
    if not (np.isfinite(slope) and abs(slope) >= MIN_HELD_SLOPE):
        raise ValueError("the held slope must be finite and non-zero")
    return np.asarray(held, dtype=float) / slope * 1e12


def lock_error_ps(t, held, clock, level, slope, start, stop, guard=20e-12):
    """Largest |sampling-edge error| over the hold intervals that end inside [start, stop]."""
    _, values = held_voltages(t, held, clock, level, start, stop, guard)
    return float(np.max(np.abs(edge_errors_ps(values, slope))))


def edge_offset_ps(t, port, clock, level, start, stop, slope="rise"):
    """Mean time from each falling clock edge to the nearest port zero crossing of the given slope."""
    t, port = trace(t, port)
    samples = crossings(t, clock, level, "fall", start, stop)
    zeros = crossings(t, port, 0.0, slope)
    if samples.size == 0 or zeros.size < 2:
        raise ValueError("no clock edge or too few port crossings in the window")
    index = np.clip(np.searchsorted(zeros, samples), 1, zeros.size - 1)
    before, after = zeros[index - 1], zeros[index]
    nearest = np.where(samples - before < after - samples, before, after)
    return float(np.mean(nearest - samples) * 1e12)


def ratio_error_ppm(t, divided, reference, divided_level, reference_level, start, stop):
    """|f_div / f_ref - 1| in ppm, both from rising crossings inside [start, stop]."""
    f_div = frequency(t, divided, divided_level, start, stop)
    f_ref = frequency(t, reference, reference_level, start, stop)
    return float(abs(f_div / f_ref - 1) * 1e6)


# START AND LOCK POINT

def bank_frequencies(banks, frequencies, wanted):
    """Frequencies at the wanted bank codes from a straight line of 1/f^2 against the code.

    The bank adds capacitance in binary steps, so 1/f^2 = L (C0 + code dC) is a line.
    """
    banks = np.asarray(banks, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if banks.shape != frequencies.shape or np.unique(banks).size < 2:
        raise ValueError("two or more distinct bank codes with one frequency each are needed")
    if not np.all(np.isfinite(frequencies) & (frequencies > 0)):
        raise ValueError("frequencies must be positive")
    slope, offset = np.polyfit(banks, frequencies ** -2.0, 1)
    inverse = offset + slope * np.asarray(wanted, dtype=float)
    if np.any(inverse <= 0):
        raise ValueError("the bank line gives no frequency at some wanted code")
    return inverse ** -0.5


def nearest(candidates, target):
    """Key of the candidate value nearest to target (the first such key on a tie)."""
    if not candidates:
        raise ValueError("no candidates")
    return min(candidates, key=lambda key: abs(candidates[key] - target))


def sampling_delays(t, clock, level, signal, start, stop, slope="fall"):
    """Time from each falling clock edge in [start, stop] to the next crossing of signal through 0.

    The sampler holds from the falling clock edge, so a steady delay means a steady sampling phase.
    """
    t, signal = trace(t, signal)
    _, clock = trace(t, clock)
    edges = crossings(t, clock, level, "fall", start, stop)
    zeros = crossings(t, signal, 0.0, slope)
    if edges.size == 0 or zeros.size == 0:
        raise ValueError("no clock edge or no crossing of the signal")
    index = np.searchsorted(zeros, edges)
    keep = index < zeros.size
    if not np.any(keep):
        raise ValueError("no crossing of the signal after the clock edges")
    return edges[keep], zeros[index[keep]] - edges[keep]


def sine_fit(delays, values, frequency):
    """Least-squares values = a sin(w d) + b cos(w d) + c, as (a, b, c), with w = 2 pi frequency."""
    delays = np.asarray(delays, dtype=float)
    values = np.asarray(values, dtype=float)
    if delays.shape != values.shape or delays.size < 4:
        raise ValueError("four or more points are needed for the fit")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(values))):
        raise ValueError("points must be finite")
    w = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(w * delays), np.cos(w * delays), np.ones_like(delays)])
    (a, b, c), *_ = np.linalg.lstsq(basis, values, rcond=None)
    if math.hypot(a, b) <= abs(c):
        raise ValueError("the fitted sine never crosses zero")
    return float(a), float(b), float(c)


def harmonic_slope(delays, values, frequency, at, harmonics=3):
    """Slope per second at `at` of a least-squares fit of a constant and the first harmonics of
    frequency. A detector curve flattened at its peaks is steeper at its zero than its sine fit."""
    delays = np.asarray(delays, dtype=float)
    values = np.asarray(values, dtype=float)
    if delays.shape != values.shape or delays.size < 2 * harmonics + 2:
        raise ValueError(f"{2 * harmonics + 2} or more points are needed for {harmonics} harmonics")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(values)) and math.isfinite(at)):
        raise ValueError("points must be finite")
    w = 2 * math.pi * frequency
    orders = np.arange(1, harmonics + 1)
    basis = np.column_stack([np.ones_like(delays)] + [f(k * w * delays) for k in orders for f in (np.sin, np.cos)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    sines, cosines = coefficients[1::2], coefficients[2::2]
    return float(np.sum(orders * w * (sines * np.cos(orders * w * at) - cosines * np.sin(orders * w * at))))


def _fit_with_offsets(x, values, degree, groups):
    """Least-squares polynomial of x plus one offset for each group but the first, as (polynomial
    coefficients from the constant up, mean offset of the groups against the first)."""
    labels = np.unique(groups)
    columns = [x ** power for power in range(degree + 1)]
    columns += [(groups == label).astype(float) for label in labels[1:]]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return solution[:degree + 1], float(np.sum(solution[degree + 1:]) / labels.size)


def zero_slope(delays, values, sign, span, groups=None):
    """Slope per second of values at their zero whose slope has the given sign, and the delay of that
    zero, from a cubic through the points within span of it.

    The points are sampling delays a few degrees apart across one zero, so a detector curve that is
    steep near its zero and flattens beyond it is read where the loop works. groups labels points
    whose values carry an offset of their own (alternate reference cycles, say); each group gets its
    offset in the fits and the curve is their mean. A straight line through every point places the
    zero first.
    """
    delays = np.asarray(delays, dtype=float)
    values = np.asarray(values, dtype=float)
    groups = np.zeros(delays.shape, dtype=int) if groups is None else np.asarray(groups)
    if delays.shape != values.shape or delays.shape != groups.shape or delays.ndim != 1 or delays.size < 5:
        raise ValueError("five or more points with one value and one group each are needed")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(values))):
        raise ValueError("points must be finite")
    if sign not in (-1, 1) or not span > 0:
        raise ValueError("the sign must be +1 or -1 and the span positive")
    if np.unique(delays).size != delays.size:
        raise ValueError("the delays must be distinct")

    (offset, slope), shift = _fit_with_offsets(delays / span, values, 1, groups)
    if slope * sign <= 0:
        raise ValueError("no zero crossing with the stable slope in the points")
    crossing = -(offset + shift) / slope * span
    near = np.abs(delays - crossing) <= span
    if not delays.min() < crossing < delays.max() or np.count_nonzero(near & (delays < crossing)) < 2 \
            or np.count_nonzero(near & (delays > crossing)) < 2 or np.count_nonzero(near) < 5:
        raise ValueError("no zero crossing with the stable slope inside the points, or too few points "
                         "within the span on each side of it")

    x = (delays[near] - crossing) / span
    coefficients, shift = _fit_with_offsets(x, values[near], 3, groups[near])
    curve = np.polynomial.Polynomial(coefficients) + shift
    roots = [root.real for root in curve.roots() if abs(root.imag) < 1e-9 and abs(root.real) <= 1]
    if not roots:
        raise ValueError("the cubic has no zero within the span")
    zero = min(roots, key=abs)
    found = float(curve.deriv()(zero)) / span
    if found * sign <= 0:
        raise ValueError("the slope at the zero has the wrong sign")
    return found, float(crossing + zero * span)


def sine_zeros(fit, frequency):
    """The two delays in [0, 1/frequency) where the fitted sine is zero, with its slope there (per s)."""
    a, b, c = fit
    w = 2 * math.pi * frequency
    period = 1 / frequency
    amplitude, angle = math.hypot(a, b), math.atan2(b, a)
    base = math.asin(-c / amplitude)
    zeros = []
    for phase in (base, math.pi - base):
        delay = ((phase - angle) / w) % period
        zeros.append((delay, w * (a * math.cos(w * delay) - b * math.sin(w * delay))))
    return zeros


def lock_point(held_fit, charge_fit, frequency, kvco):
    """Delay and held slope of the stable zero of the held sine.

    The loop settles where the held voltage is zero on the side where a later sampling edge
    makes the pump push the oscillator faster, which pulls the edge back. A held zero sits
    within a quarter period of the charge's own zero, so the charge slope at the held zero
    decides the side.
    """
    a, b, c = charge_fit
    w = 2 * math.pi * frequency
    stable = []
    for delay, held_slope in sine_zeros(held_fit, frequency):
        charge_slope = w * (a * math.cos(w * delay) - b * math.sin(w * delay))
        if charge_slope * kvco > 0:
            stable.append((delay, held_slope))
    if len(stable) != 1:
        raise ValueError("the held and charge fits do not give one stable zero")
    return stable[0]


def start_delay(zero_time, edge_time, lock_delay, error, period):
    """Shift in [0, period) of edge_time that makes its delay to zero_time lock_delay + error.

    zero_time is a crossing of the sampled signal on the locking slope after edge_time, from a
    run whose signal does not depend on the edges, so the shifted edge sees the same crossings.
    """
    if not period > 0:
        raise ValueError("the period must be positive")
    return float((zero_time - edge_time - lock_delay - error) % period)


# SETTLING RUN

def quadratic_tuning(vctrl, frequencies, target, center):
    """Tuning curve f0 + f1 (v - center) + f2 (v - center)^2 through the points, the vctrl where it
    reaches target nearest to center, and the slope there in Hz/V, as (vctrl, (f0, f1, f2), slope).
    """
    vctrl = np.asarray(vctrl, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vctrl.shape != frequencies.shape or np.unique(vctrl).size < 3:
        raise ValueError("three or more distinct vctrl values with one frequency each are needed")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequencies))):
        raise ValueError("points must be finite")
    f2, f1, f0 = np.polyfit(vctrl - center, frequencies, 2)
    if abs(f1) * np.ptp(vctrl) <= 1e-9 * np.mean(np.abs(frequencies)):
        raise ValueError("the frequency does not move with vctrl")
    if abs(f2) * np.ptp(vctrl) < 1e-6 * abs(f1):
        offsets = np.array([(target - f0) / f1])
    else:
        discriminant = f1 * f1 - 4 * f2 * (f0 - target)
        if discriminant < 0:
            raise ValueError("the tuning curve never reaches the target")
        root = math.sqrt(discriminant)
        offsets = np.array([(-f1 + root) / (2 * f2), (-f1 - root) / (2 * f2)])
    offset = float(offsets[np.argmin(np.abs(offsets))])
    return center + offset, (float(f0), float(f1), float(f2)), float(f1 + 2 * f2 * offset)


def port_phase(fall, lock_delay, error, frequency):
    """theta in [0, 2 pi) that puts the first falling zero of sin(2 pi f t + theta) after fall at
    fall + lock_delay + error, with lock_delay + error inside one period."""
    crossing = fall + lock_delay + error
    return float((math.pi - 2 * math.pi * frequency * crossing) % (2 * math.pi))


def divider_phase(rise, offset, frequency, theta, divide):
    """Phase that makes sin((2 pi f t + theta) / divide + phase) rise through zero at rise + offset."""
    return float(-((2 * math.pi * frequency * (rise + offset) + theta) / divide) % (2 * math.pi))


def filter_time_constant(c1, c2, r):
    """R C1 C2 / (C1 + C2), with which the difference across the filter resistor decays."""
    if not (c1 > 0 and c2 > 0 and r > 0):
        raise ValueError("the filter values must be positive")
    return r * c1 * c2 / (c1 + c2)


def filter_preset(target, start, end, c1, c2, r, duration):
    """Start voltages (vctrl, zero) that bring both filter nodes to target after duration.

    start and end are the (vctrl, zero) pair at the start and after duration of a run from
    that start. The run's own push on the nodes is taken as fixed. The charge-weighted mean
    of the pair moves with the push alone, and the difference across the resistor decays
    with R C1 C2 / (C1 + C2) on top of the push.
    """
    if not duration >= 0:
        raise ValueError("the duration must not be negative")
    total = c1 + c2
    decay = math.exp(-duration / filter_time_constant(c1, c2, r))

    def mean(pair):
        return (c2 * pair[0] + c1 * pair[1]) / total

    push_mean = mean(end) - mean(start)
    push_difference = (end[0] - end[1]) - (start[0] - start[1]) * decay
    wanted_mean = target - push_mean
    wanted_difference = -push_difference / decay
    return wanted_mean + wanted_difference * c1 / total, wanted_mean - wanted_difference * c2 / total


def preset_volt_seconds(start, preset, c1, c2, r, duration):
    """Integral over duration of the change in vctrl when the filter starts at preset instead of start.

    The change of the charge-weighted mean stays, and the change of the difference decays with
    the filter's time constant, so the oscillator's extra phase is Kvco times this integral.
    """
    if not duration >= 0:
        raise ValueError("the duration must not be negative")
    total = c1 + c2
    tau = filter_time_constant(c1, c2, r)
    mean_change = (c2 * (preset[0] - start[0]) + c1 * (preset[1] - start[1])) / total
    difference_change = (preset[0] - preset[1]) - (start[0] - start[1])
    return mean_change * duration + difference_change * c1 / total * tau * (1 - math.exp(-duration / tau))


def filter_current(t, vctrl, zero, c1, c2, start, stop, period):
    """Average current into the filter over [start, stop], from the charge on C2 (at vctrl) and C1
    (at zero), each node taken as its mean over the period before start and before stop.

    Over whole reference cycles in lock this is the pumps' average current.
    """
    if not (c1 > 0 and c2 > 0 and period > 0):
        raise ValueError("the capacitances and the period must be positive")
    if not stop > start:
        raise ValueError("the window is empty")

    def mean(values, end):
        times, part = segment(t, values, end - period, end)
        return np.trapezoid(part, times) / period

    def charge(end):
        return c2 * mean(vctrl, end) + c1 * mean(zero, end)

    return float((charge(stop) - charge(start)) / (stop - start))


def normalised_step(errors, settled):
    """Error a reference cycle as a fraction of the first cycle's distance from the settled value."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)) or not math.isfinite(settled):
        raise ValueError("a finite response of two or more cycles and a finite settled value are needed")
    step = errors[0] - settled
    if abs(step) < 1e-3 * max(1.0, float(np.max(np.abs(errors - settled)))):
        raise ValueError("the response starts at its settled value, so it holds no step")
    return (errors - settled) / step


def step_difference_pct(measured, modelled, measured_settled, modelled_settled=0.0):
    """Largest difference of two phase-step responses, each normalised to its own step, in percent
    of the step, over the cycles that both cover."""
    measured = normalised_step(measured, measured_settled)
    modelled = normalised_step(modelled, modelled_settled)
    count = min(measured.size, modelled.size)
    return float(np.max(np.abs(measured[:count] - modelled[:count])) * 100)


def inverse_square_tuning(tuning, offsets):
    """(a, d, e) of 1/f^2 = a + d v + e v^2 through the quadratic tuning curve (f0, f1, f2) at three or
    more offsets v from its centre, the form the real-number model takes."""
    offsets = np.asarray(offsets, dtype=float)
    if np.unique(offsets).size < 3 or not np.all(np.isfinite(offsets)):
        raise ValueError("three or more distinct finite offsets are needed")
    f0, f1, f2 = tuning
    frequencies = f0 + f1 * offsets + f2 * offsets**2
    if not np.all(frequencies > 0):
        raise ValueError("the tuning curve must stay above zero at the offsets")
    e, d, a = np.polyfit(offsets, 1 / frequencies**2, 2)
    return float(a), float(d), float(e)


# TRANSISTOR RUN START

def oscillation_start(ports, windings, straps):
    """Port voltages that, held through the operating point, give the coil the currents of a running
    oscillation.

    ports are the four port voltages (p1 to p4) at a zero crossing of the core's differential
    voltage, windings the drop across each port's winding resistor and straps the drop across
    each half's strap resistor (p1 and p2 on the first half, p3 and p4 on the second), all at
    that instant. At DC the coil's inductors are shorts, so those drops set the currents that
    the transient starts with. The ports keep their mean.
    """
    ports, windings, straps = (np.asarray(values, dtype=float) for values in (ports, windings, straps))
    if ports.shape != (4,) or windings.shape != (4,) or straps.shape != (2,):
        raise ValueError("four port voltages, four winding drops and two strap drops are needed")
    if not (np.all(np.isfinite(ports)) and np.all(np.isfinite(windings)) and np.all(np.isfinite(straps))):
        raise ValueError("the port voltages and drops must be finite")
    paths = windings + straps[[0, 0, 1, 1]]
    return ports.mean() - paths.mean() + paths


VARACTOR_GATES = ("vara1", "vara2", "varb1", "varb2")
VARACTOR_PORTS = (0, 2, 1, 3)  # vara1 on p1, vara2 on p3, varb1 on p2, varb2 on p4


def varactor_gate_start(gates, ports, starts):
    """Varactor gate voltages that keep each coupling capacitor's running voltage when the ports
    start at starts (oscillation_start) instead of their running voltages ports.

    gates maps vara1, vara2, varb1 and varb2 to their running voltages. Each gate moves with its
    own port (VARACTOR_PORTS).
    """
    ports, starts = (np.asarray(values, dtype=float) for values in (ports, starts))
    if ports.shape != (4,) or starts.shape != (4,):
        raise ValueError("four running and four starting port voltages are needed")
    found = {}
    for node, port in zip(VARACTOR_GATES, VARACTOR_PORTS):
        value = float(gates[node]) + starts[port] - ports[port]
        if not math.isfinite(value):
            raise ValueError(f"the {node} gate voltage must be finite")
        found[node] = value
    return found


def oscillation_state(table, start, stop):
    """Port voltages, winding and strap drops, tail voltages and varactor gate voltages (vara1 to
    varb2) of an open-loop oscillator table at the last falling zero
    crossing of its differential voltage vd inside [start, stop]."""
    t = table["time"]
    at = crossings(t, table["vd"], 0.0, "fall", start, stop)
    if at.size == 0:
        raise ValueError("the oscillator does not cross zero falling in the window")

    def value(name):
        found = float(np.interp(at[-1], t, table[name]))
        if not math.isfinite(found):
            raise ValueError(f"{name} is not finite at the crossing")
        return found

    return dict(time=float(at[-1]), ports=[value(f"port_{k}") for k in range(1, 5)],
                windings=[value(f"winding_{k}") for k in range(1, 5)],
                straps=[value("strap_1"), value("strap_2")], tails=[value("tail_a"), value("tail_b")],
                gates={node: value(f"gate_{node}") for node in VARACTOR_GATES})


def mean_lag(early, late, period):
    """Mean delay in [0, period) from crossings `early` of one signal to crossings `late` of another
    that follows it at the same frequency, as a circular mean, so a lag near zero or near a period
    does not split."""
    early = np.asarray(early, dtype=float)
    late = np.asarray(late, dtype=float)
    if early.size == 0 or late.size == 0:
        raise ValueError("crossings of both signals are needed")
    if not (period > 0 and np.all(np.isfinite(early)) and np.all(np.isfinite(late))):
        raise ValueError("the crossings and the period must be finite and the period positive")
    index = np.clip(np.searchsorted(early, late), 1, early.size) - 1
    keep = late >= early[index]
    if not np.any(keep):
        raise ValueError("no crossing of the second signal follows one of the first")
    angles = 2 * math.pi * (late[keep] - early[index[keep]]) / period
    mean = np.mean(np.exp(1j * angles))
    if abs(mean) < 0.5:
        raise ValueError("the lag spreads over the period, so the signals do not follow each other")
    return float((np.angle(mean) / (2 * math.pi) * period) % period)


def wrapped(delay, period):
    """delay moved by whole periods into [-period / 2, period / 2)."""
    if not period > 0:
        raise ValueError("the period must be positive")
    return float((delay + period / 2) % period - period / 2)


def last_errors_ps(t, held, clock, level, slope, count):
    """Sampling-edge errors (ps) of the last `count` whole hold intervals, the values that the lock
    rows read."""
    start, stop = last_cycles(t, clock, level, count, edge="rise")
    _, values = held_voltages(t, held, clock, level, start + 1e-12, stop)
    if values.size != count:
        raise ValueError(f"{values.size} hold intervals end in the last {count} cycles")
    return edge_errors_ps(values, slope)


def settled(errors_ps, limit_ps, count):
    """Whether each of the last `count` errors lies inside +-limit_ps and their straight-line trend
    is still inside it `count` cycles on.

    The trend keeps a response that passes through zero on its way to an undershoot from counting
    as settled while it crosses the band.
    """
    errors = np.asarray(errors_ps, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("a finite error history is needed")
    if not (limit_ps > 0 and count > 1):
        raise ValueError("the limit must be positive and the count two or more")
    if errors.size < count:
        return False
    last = errors[-count:]
    slope, intercept = np.polyfit(np.arange(count), last, 1)
    ahead = intercept + slope * (2 * count - 1)
    return bool(np.all(np.abs(last) <= limit_ps) and abs(ahead) <= limit_ps)


# TRANSISTOR RUN EVIDENCE

def division_ratio(t, port, divided, level, start, stop):
    """Oscillator cycles per divider cycle between the first and last rising divider edges inside
    [start, stop], counted on the port's rising zero crossings with the part cycle at each end
    interpolated."""
    t, port = trace(t, port)
    _, divided = trace(t, divided)
    ends = crossings(t, divided, level, "rise", start, stop)
    if ends.size < 2:
        raise ValueError(f"{ends.size} rising divider edges in the window, two or more are needed")
    zeros = crossings(t, port, 0.0, "rise")
    if zeros.size < 2 or ends[0] < zeros[0] or ends[-1] >= zeros[-1]:
        raise ValueError("the port's crossings do not cover the divider edges")

    def cycles(time):
        index = int(np.searchsorted(zeros, time, side="right")) - 1
        return index + (time - zeros[index]) / (zeros[index + 1] - zeros[index])

    return float((cycles(ends[-1]) - cycles(ends[0])) / (ends.size - 1))


def switch_current(channel, across):
    """Current through pass switches from their first node to their second, from the channel currents
    that ngspice reports for them and the voltage from the first node to the second.

    ngspice's BSIM4 gives a switch's channel current as a magnitude whichever way it conducts, so the
    direction is taken from the voltage across it. On the sampler pump's output switches this matched
    a series ammeter to 1 aC a cycle on both sides of vctrl.
    """
    channel = np.asarray(channel, dtype=float)
    across = np.asarray(across, dtype=float)
    if channel.ndim != 1 or channel.shape != across.shape or channel.size == 0:
        raise ValueError("one voltage across the switches for each channel current is needed")
    if not (np.all(np.isfinite(channel)) and np.all(np.isfinite(across))):
        raise ValueError("the channel currents and voltages must be finite")
    return np.sign(across) * channel


def hold_charges(t, current, clock, level, ends, after):
    """Charge of current in each cycle, from the falling clock edge that starts the hold ending at
    each of ends to `after` past that end. The pump pulses inside the hold, so this is its charge
    for the sample held there."""
    t, current = trace(t, current)
    _, clock = trace(t, clock)
    ends = np.asarray(ends, dtype=float)
    if ends.ndim != 1 or ends.size == 0 or not np.all(np.isfinite(ends)):
        raise ValueError("the hold ends must be finite")
    if not after >= 0 or ends[-1] + after > t[-1]:
        raise ValueError("the run ends before the last pump pulse")
    falls = crossings(t, clock, level, "fall")
    index = np.searchsorted(falls, ends) - 1
    if np.any(index < 0):
        raise ValueError("a hold interval has no falling clock edge before it")
    charges = []
    for fall, end in zip(falls[index], ends):
        times, part = segment(t, current, fall, end + after)
        charges.append(float(np.trapezoid(part, times)))
    return np.array(charges)


def correction(errors_ps, charges, kvco, threshold_ps):
    """Cycles whose |error| exceeds threshold_ps, and those of them in which the pump's charge moves
    vctrl the way that grows the error, as (judged, wrong).

    A positive error is an early sampling edge, a late oscillator, so it needs the oscillator faster:
    charge times Kvco of the error's sign. A charge of exactly zero corrects nothing.
    """
    errors = np.asarray(errors_ps, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size == 0:
        raise ValueError("one charge for each error is needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges)) and math.isfinite(kvco) and kvco != 0):
        raise ValueError("the errors, the charges and Kvco must be finite, and Kvco non-zero")
    if not threshold_ps >= 0:
        raise ValueError("the threshold must not be negative")
    judged = np.abs(errors) > threshold_ps
    right = np.sign(charges) * math.copysign(1.0, kvco) * np.sign(errors) > 0
    return int(np.count_nonzero(judged)), int(np.count_nonzero(judged & ~right))


def correction_figure(judged, wrong):
    """1 where some cycle was judged and none pulled the wrong way, else 0. No judged cycle decides
    nothing, so it gives 0."""
    return int(judged > 0 and wrong == 0)


def detector_gain(current, mean_error_ps, offset_ps):
    """Pump current over the mean sampling-edge error measured from the charge zero, in A/ps.

    mean_error_ps is taken from the held zero. The pump's charge is zero offset_ps later (the
    sweep's charge zero against its held zero), so the error that drives the current is the
    difference.
    """
    if not (math.isfinite(current) and math.isfinite(mean_error_ps) and math.isfinite(offset_ps)):
        raise ValueError("the current and the errors must be finite")
    driving = mean_error_ps - offset_ps
    if abs(driving) < 1.0:
        raise ValueError(f"the error from the charge zero is {driving:.2f} ps, too small for a gain")
    return current / driving


def next_code(code, vctrl, points, frequencies, target, falling, tried, codes=16):
    """The bank code to try after `code`, or None when this one will do.

    vctrl is where the tuning curve of `code` reaches target (None if it never does), points the
    vctrl values that were run and frequencies their measured frequencies. A vctrl inside the points
    needs no other code. Otherwise the neighbour towards target is next, unless it was tried
    already or lies outside the bank. falling says that the frequency falls as the code rises.
    """
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if points.shape != frequencies.shape or points.size < 2:
        raise ValueError("two or more vctrl points with one frequency each are needed")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(frequencies)) and math.isfinite(target)):
        raise ValueError("points must be finite")
    if vctrl is not None:
        if not math.isfinite(vctrl):
            raise ValueError("vctrl must be finite")
        if points.min() <= vctrl <= points.max():
            return None
    middle = float(frequencies[np.argmin(np.abs(points - points.mean()))])
    higher = middle < target
    following = code - 1 if higher == falling else code + 1
    if not 0 <= following < codes or following in tried:
        return None
    return following


def first_edge_after(edge, period, after):
    """The first of the edges edge + k period (whole k) that comes later than after."""
    if not (period > 0 and math.isfinite(edge) and math.isfinite(after)):
        raise ValueError("the edge and the time must be finite and the period positive")
    return float(edge + (math.floor((after - edge) / period) + 1) * period)


def inside_rails(value, vdd, name):
    """value itself, or ValueError where it lies outside the supply rails (an operating point that
    Newton found off the physical one)."""
    if not (math.isfinite(value) and vdd > 0 and 0 <= value <= vdd):
        raise ValueError(f"{name} is {value:.4g} V, outside the rails")
    return value
