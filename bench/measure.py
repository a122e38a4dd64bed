import numpy as np


# INPUT CHECKS

def _array(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a list of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if len(array) < minimum:
        raise ValueError(f"{name} has {len(array)} values, at least {minimum} needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if len(bad):
        raise ValueError(f"{name} holds NaN or infinity at index {bad[0]}")
    return array


def _in_order(name, array):
    back = np.flatnonzero(np.diff(array) < 0)
    if len(back):
        raise ValueError(f"{name} goes backwards at index {back[0] + 1}")
    return array


def _waveform(t, v, names=("t", "v")):
    t = _in_order(names[0], _array(names[0], t, 2))
    v = _array(names[1], v, 2)
    if len(t) != len(v):
        raise ValueError(f"{names[0]} has {len(t)} samples but {names[1]} has {len(v)}")
    return t, v


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number) or (positive and number <= 0):
        raise ValueError(f"{name} must be {'positive and ' if positive else ''}finite, got {value!r}")
    return number


def _count(name, value, minimum=0):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise ValueError(f"{name} must be a whole number of at least {minimum}, got {value!r}")
    return int(value)


def _window(t, t0, period, cycles):
    t0 = _number("t0", t0)
    period = _number("period", period, positive=True)
    bounds = t0 + period * np.arange(cycles + 1)

    # Allow a rounding error at the ends, because a run is usually stopped exactly at the last bound.
    slack = 1e-6 * period
    if bounds[0] < t[0] - slack or bounds[-1] > t[-1] + slack:
        raise ValueError(f"window {bounds[0]:.6g} to {bounds[-1]:.6g} s lies outside the waveform, "
                         f"{t[0]:.6g} to {t[-1]:.6g} s")
    return np.clip(bounds, t[0], t[-1]), period


def _trapezoid(x, f):
    return np.sum(np.diff(x) * (f[1:] + f[:-1]) / 2)


# EDGES

def crossings(t, v, level, rising=True):
    t, v = _waveform(t, v)
    level = _number("level", level)
    before = v < level if rising else v > level
    index = np.flatnonzero(before[:-1] & ~before[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(t, v, level, skip=0):
    edges = crossings(t, v, level)[_count("skip", skip):]
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} rising edges left after skipping {skip}, at least 2 needed")
    return np.diff(edges)


def frequency(t, v, level, skip=0):
    return float(1 / np.mean(periods(t, v, level, skip)))


def edge_counts(vco_edges, fb_edges):
    """VCO edges in [fb_edges[i], fb_edges[i + 1]) for each i."""
    vco = _in_order("vco_edges", _array("vco_edges", vco_edges))
    fb = _in_order("fb_edges", _array("fb_edges", fb_edges, 2))
    return np.diff(np.searchsorted(vco, fb))


def count_ok(vco_edges, fb_edges, ratios):
    """(True, None) when edge_counts equals ratios in every cycle, else (False, first bad cycle)."""
    counts = edge_counts(vco_edges, fb_edges)
    ratios = _array("ratios", ratios)
    if len(ratios) != len(counts):
        raise ValueError(f"{len(ratios)} ratios for {len(counts)} fb cycles")
    if np.any(ratios != np.round(ratios)):
        raise ValueError("ratios must be whole numbers")
    bad = np.flatnonzero(counts != ratios)
    return (True, None) if len(bad) == 0 else (False, int(bad[0]))


# PHASE

def phase_deg(ref_edges, fb_edges, period):
    """Lead of the nearest fb edge over each ref edge, in degrees. Positive when fb comes first."""
    ref = _in_order("ref_edges", _array("ref_edges", ref_edges))
    fb = _in_order("fb_edges", _array("fb_edges", fb_edges))
    period = _number("period", period, positive=True)

    right = np.searchsorted(fb, ref).clip(max=len(fb) - 1)
    left = (right - 1).clip(min=0)
    nearest = np.where(np.abs(ref - fb[left]) <= np.abs(fb[right] - ref), left, right)
    lead = ref - fb[nearest]

    alone = np.flatnonzero(np.abs(lead) > period / 2)
    if len(alone):
        raise ValueError(f"ref edge {alone[0]} at {ref[alone[0]]:.6g} s has no fb edge within half a period")
    shared = np.flatnonzero(np.diff(nearest) == 0)
    if len(shared):
        raise ValueError(f"ref edges {shared[0]} and {shared[0] + 1} pair with the same fb edge")
    return 360 * lead / period


def corrected_phase_deg(phase, y, frac, vco_period, ref_period, centred=False):
    """PFD phase less the MASH quantisation phase.

    y[-1] is the ratio offset of the cycle that ends at the last phase edge. Extra values
    in front of y are earlier cycles. Ratios and their mean may be given instead of y and frac.
    """
    phase = _array("phase", phase)
    y = _array("y", y, len(phase))
    frac = _number("frac", frac)
    scale = 360 * _number("vco_period", vco_period, True) / _number("ref_period", ref_period, True)

    # y[k] lengthens the cycle that ends at fb edge k, so it already delays edge k
    shift = scale * np.cumsum(y - frac)

    # The sum starts from an arbitrary constant. Centring on a long run of y removes it,
    # because the quantisation phase of a MASH averages to zero.
    if centred:
        shift -= shift.mean()
    return phase + shift[len(y) - len(phase):]


# AVERAGES AND SPECTRA

def _integral(t, y, times):
    running = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    index = np.clip(np.searchsorted(t, times, side="right") - 1, 0, len(t) - 2)
    return running[index] + (times - t[index]) * (y[index] + np.interp(times, t, y)) / 2


def cycle_means(t, y, t0, period, cycles):
    t, y = _waveform(t, y, ("t", "y"))
    bounds, period = _window(t, t0, period, _count("cycles", cycles, 1))
    return np.diff(_integral(t, y, bounds)) / period


def fundamental(t, v, t0, period, cycles=1, drift=0):
    """Peak amplitude of the tone at 1/period in v over whole cycles from t0.

    The tone is fitted together with a polynomial of order drift, so a slow settling of v does not
    leak into it. The fit weighs each sample by its share of the time, as the integral does.
    """
    t, v = _waveform(t, v)
    cycles = _count("cycles", cycles, 1)
    drift = _count("drift", drift)
    bounds, period = _window(t, t0, period, cycles)
    start, stop = bounds[0], bounds[-1]
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)

    # Trapezoid weights, so that uneven steps count by their length
    steps = np.diff(times)
    weights = np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2
    span = stop - start
    centred = (times - start) / span - 0.5
    turn = 2 * np.pi * (times - start) / period
    columns = [centred ** power for power in range(drift + 1)] + [np.sin(turn), np.cos(turn)]
    root = np.sqrt(weights)
    fit, *_ = np.linalg.lstsq(np.column_stack(columns) * root[:, None], values * root, rcond=None)
    return float(np.hypot(fit[-2], fit[-1]))


def spur_dbc(ripple_peak_v, kvco_hz_per_v, f_ref_hz):
    """Narrowband FM sideband of a sinusoidal tuning ripple at f_ref."""
    ripple = _number("ripple_peak_v", ripple_peak_v, True)
    gain = _number("kvco_hz_per_v", kvco_hz_per_v, True)
    f_ref = _number("f_ref_hz", f_ref_hz, True)
    return float(20 * np.log10(gain * ripple / (2 * f_ref)))


# SWEEPS AND FIGURES

def line_fit(x, y):
    """(slope, intercept, worst deviation from the line in % of its span over x)."""
    x, y = _array("x", x, 2), _array("y", y, 2)
    if len(x) != len(y):
        raise ValueError(f"x has {len(x)} values but y has {len(y)}")
    if np.ptp(x) == 0:
        raise ValueError("x holds one value only")
    slope, intercept = np.polyfit(x, y, 1)
    span = abs(slope) * np.ptp(x)
    worst_deviation = np.max(np.abs(y - (slope * x + intercept)))

    # A flat line has no span. Report an infinite deviation so that a linearity row fails.
    flat = span <= 1e-12 * np.max(np.abs(y))
    percent = np.inf if flat else 100 * worst_deviation / span
    return float(slope), float(intercept), float(percent)


def zero_crossing(x, y):
    """x at the first sign change of y, in the order given."""
    x, y = _array("x", x, 2), _array("y", y, 2)
    if len(x) != len(y):
        raise ValueError(f"x has {len(x)} values but y has {len(y)}")
    exact = np.flatnonzero(y == 0)
    change = np.flatnonzero(np.sign(y[:-1]) * np.sign(y[1:]) < 0)
    if len(exact) and (not len(change) or exact[0] <= change[0]):
        return float(x[exact[0]])
    if not len(change):
        raise ValueError(f"y never changes sign, from {y.min():.6g} to {y.max():.6g}")
    i = change[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def settled(values, tolerance, last_n):
    """True when the last last_n values all lie within +-tolerance of their mean."""
    values = _array("values", values)
    tolerance = _number("tolerance", tolerance)
    last_n = _count("last_n", last_n, 1)
    if tolerance < 0:
        raise ValueError(f"tolerance must not be negative, got {tolerance}")
    if len(values) < last_n:
        raise ValueError(f"{len(values)} values, fewer than the {last_n} to judge")
    tail = values[-last_n:]
    return bool(np.all(np.abs(tail - tail.mean()) <= tolerance))


def worst(values, key=max):
    """(label, value) of the worst figure. values maps labels to figures, or is a list labelled by index."""
    if key not in (max, min):
        raise ValueError("key must be max or min")
    if values is None:
        raise ValueError("values is missing")
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise ValueError("no values to choose from")
    items = [(label, _number(f"value {label!r}", value)) for label, value in items]
    return key(items, key=lambda item: item[1])


def rail_excursion(waves, low, high):
    """(name, volts) of the wave that goes furthest above high or below low.

    waves maps names to samples. The figure is negative when every wave stays inside the rails.
    """
    low, high = _number("low", low), _number("high", high)
    if low >= high:
        raise ValueError(f"low rail {low} is not below high rail {high}")
    if not waves:
        raise ValueError("no waves to judge")
    beyond = {}
    for name, values in waves.items():
        values = _array(f"wave {name}", values)
        beyond[name] = max(values.max() - high, low - values.min())
    return worst(beyond)


# PUMP FIGURES OF KUCHARSKI AND HERZEL

def curvature_per_rad(phases_deg, current, centre_deg, half_width_deg=10.0):
    """Normalised curvature (d2I/dphi2)/(dI/dphi) at centre_deg, in 1/rad.

    The gain dI/dphi is taken between neighbouring phases within half_width_deg of the centre and
    placed at their midpoints. A line fitted to it gives d2I/dphi2 as its slope and dI/dphi as its
    value at the centre. The phases may come in any order.
    """
    phases, current = _array("phases_deg", phases_deg, 2), _array("current", current, 2)
    if len(phases) != len(current):
        raise ValueError(f"phases_deg has {len(phases)} values but current has {len(current)}")
    centre = _number("centre_deg", centre_deg)
    half = _number("half_width_deg", half_width_deg, positive=True)
    order = np.argsort(phases, kind="stable")
    phases, current = phases[order], current[order]
    if np.any(np.diff(phases) == 0):
        raise ValueError("a phase is given twice")

    inside = np.abs(phases - centre) <= half * (1 + 1e-9)
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"{np.count_nonzero(inside)} phases within {half:g} degrees of {centre:g}, at least 4 needed")
    x, y = np.radians(phases[inside]), current[inside]
    gain = np.diff(y) / np.diff(x)
    slope, intercept = np.polyfit((x[1:] + x[:-1]) / 2, gain, 1)
    at_centre = slope * np.radians(centre) + intercept
    if abs(at_centre) <= 1e-12 * np.max(np.abs(y)):
        raise ValueError("the current does not change with the phase")
    return float(slope / at_centre)


def density_at(f_hz, density, at_hz):
    """Density at one frequency inside a sweep, interpolated on log scales between its points."""
    f = _in_order("f_hz", _array("f_hz", f_hz, 2))
    density = _array("density", density, 2)
    at = _number("at_hz", at_hz, positive=True)
    if len(f) != len(density):
        raise ValueError(f"f_hz has {len(f)} values but density has {len(density)}")
    if f[0] <= 0 or np.any(density <= 0):
        raise ValueError("frequencies and densities must be positive")
    if not f[0] <= at <= f[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep, {f[0]:g} to {f[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(f), np.log(density))))


def noise_fom(one_sided_a2_per_hz, current_a, duty):
    """S_CP / (I_CP alpha) in A/Hz, with S_CP the two-sided density, half the one-sided one from ngspice."""
    density = _number("one_sided_a2_per_hz", one_sided_a2_per_hz, positive=True)
    current = _number("current_a", current_a, positive=True)
    duty = _number("duty", duty, positive=True)
    if duty >= 1:
        raise ValueError(f"duty {duty:g} is not below 1")
    return density / 2 / (current * duty)
