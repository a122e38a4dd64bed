import numpy as np

T_REF = 10e-9                   # reference period, s
WORDS = (23.4, 24.6)            # ends of the divide range
BANDWIDTH_TARGET_MHZ = 1.0

# Element values and gains that every call needs. margins also needs k_vc_range_by_n, and
# k_vf_by_n, when present, sets K_vf at each ratio.
NUMBERS = ("k_pd_fine_a_per_rad", "k_pd_coarse_a_per_rad", "r_thevenin_ohm", "c1_f", "r2_ohm", "c2_f",
           "cc_f", "g_coarse_s", "tau_coarse_s", "k_vf_hz_per_v", "k_vc_hz_per_v")
POSITIVE = ("r_thevenin_ohm", "cc_f")
# The fine pump's leak, which the filters' own .ac run does not hold, and a third pole R3 into C3
# after C2, which a filter without it leaves at zero.
OPTIONAL = {"g_pump_fine_s": 0.0, "r3_ohm": 0.0, "c3_f": 0.0}

SEARCH_LOW_HZ, SEARCH_HIGH_HZ = 1e3, 1e9
SEARCH_POINTS = 2401            # 400 a decade
BISECTIONS = 60
SUBSTEPS = 50                   # time points a reference period in the step responses


# INPUT CHECKS

def _number(name, value, minimum=0.0, strict=False):
    if isinstance(value, bool):
        raise ValueError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if number < minimum or (strict and number <= minimum):
        raise ValueError(f"{name} must be {'above' if strict else 'at least'} {minimum}, got {value!r}")
    return number


def _check(params):
    if not isinstance(params, dict):
        raise ValueError(f"params must be a dict, got {type(params).__name__}")
    missing = [key for key in NUMBERS if key not in params]
    if missing:
        raise ValueError(f"params lacks {', '.join(missing)}")
    values = {key: _number(key, params[key], strict=key in POSITIVE) for key in NUMBERS}
    return values | {key: _number(key, params.get(key, default)) for key, default in OPTIONAL.items()}


def _table(name, rows, width):
    """Rows of numbers [n, value, ...] sorted by n, from a list of lists."""
    try:
        array = np.array(rows, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a table of numbers") from None
    if array.ndim != 2 or array.shape[1] != width or len(array) < 1:
        raise ValueError(f"{name} must hold rows of {width} numbers")
    if not np.all(np.isfinite(array)) or np.any(array < 0):
        raise ValueError(f"{name} holds a negative or non-finite value")
    return array[np.argsort(array[:, 0])]


def _ratio(n):
    return _number("n", n, strict=True)


def _frequencies(f_hz):
    try:
        f = np.asarray(f_hz, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("f_hz is not a list of numbers") from None
    if f.ndim > 1 or f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("f_hz must hold positive finite frequencies")
    return f


def k_vf_at(params, n):
    """Fine gain at ratio n, interpolated between the bands measured for each end of the range."""
    plain = _check(params)["k_vf_hz_per_v"]
    if "k_vf_by_n" not in params:
        return plain
    table = _table("k_vf_by_n", params["k_vf_by_n"], 2)
    return float(np.interp(_ratio(n), table[:, 0], table[:, 1]))


def k_vc_range_at(params, n):
    """Lowest and highest coarse gain over 0.3 to 1.2 V at ratio n."""
    if "k_vc_range_by_n" not in params:
        raise ValueError("params lacks k_vc_range_by_n")
    table = _table("k_vc_range_by_n", params["k_vc_range_by_n"], 3)
    low = float(np.interp(_ratio(n), table[:, 0], table[:, 1]))
    high = float(np.interp(_ratio(n), table[:, 0], table[:, 2]))
    return min(low, high), max(low, high)


# FILTERS
# Fine filter: R_th, the pump's leak g_p and C1 on the pump node, R2 into C2, and R3 into C3 on
# vtune_f when the filter has a third pole. With G = 1 / R_th + g_p and D3 = 1 + s R3 C3,
#   Z_f(s) = 1 / ((G + s C1) (D3 (1 + s R2 C2) + s R2 C3) + s C2 D3 + s C3)
# which without R3 and C3 is 1 / (C1 R2 C2 s^2 + (C1 + C2 + R2 C2 G) s + G).
# Coarse filter: Cc with its leak G_c, and the link to the varactor line as a lag tau_c.
#   Z_c(s) = 1 / (Cc tau_c s^2 + Cc s + G_c)

def fine_denominator(values):
    """Coefficients of 1 / Z_f in s, highest power first, without leading zeros."""
    r_th, c1, r2, c2, leak, r3, c3 = (values[key] for key in ("r_thevenin_ohm", "c1_f", "r2_ohm", "c2_f",
                                                               "g_pump_fine_s", "r3_ohm", "c3_f"))
    conductance = 1 / r_th + leak
    third = np.array([r3 * c3, 1.0])
    ladder = np.polyadd(np.polymul(third, [r2 * c2, 1.0]), [r2 * c3, 0.0])
    branch = np.polyadd(np.polymul([c2, 0.0], third), [c3, 0.0])
    denominator = np.polyadd(np.polymul([c1, conductance], ladder), branch)
    return np.trim_zeros(denominator, "f")


def coarse_denominator(values):
    return np.array([values["cc_f"] * values["tau_coarse_s"], values["cc_f"], values["g_coarse_s"]])


def fine_impedance(params, f_hz):
    """Transimpedance from the fine pump's output to vtune_f, ohm."""
    s = 2j * np.pi * _frequencies(f_hz)
    return 1 / np.polyval(fine_denominator(_check(params)), s)


def coarse_impedance(params, f_hz):
    """Transimpedance from the coarse pump's output to vtune_c, ohm."""
    s = 2j * np.pi * _frequencies(f_hz)
    return 1 / np.polyval(coarse_denominator(_check(params)), s)


# OPEN LOOP

def _paths(params, f_hz, n, k_vc):
    """K_PD,f Z_f K_vf + K_PD,c Z_c K_vc, in Hz/rad."""
    values = _check(params)
    k_vc = _number("k_vc", k_vc)
    fine = values["k_pd_fine_a_per_rad"] * fine_impedance(params, f_hz) * k_vf_at(params, n)
    coarse = values["k_pd_coarse_a_per_rad"] * coarse_impedance(params, f_hz) * k_vc
    return fine + coarse


def open_loop(params, f_hz, n, k_vc):
    """G(j 2 pi f) = 2 pi [K_PD,f Z_f K_vf + K_PD,c Z_c K_vc] / (s N) e^(-s T/2)."""
    f = _frequencies(f_hz)
    s = 2j * np.pi * f
    return 2 * np.pi * _paths(params, f, n, k_vc) / (s * _ratio(n)) * np.exp(-s * T_REF / 2)


def _phase_deg(params, f_hz, n, k_vc):
    # Both paths are passive, so their sum stays in the lower half-plane and its angle needs no
    # unwrapping. The integrator and the sampling lag are added outside it.
    f = _frequencies(f_hz)
    return np.degrees(np.angle(_paths(params, f, n, k_vc))) - 90 - 180 * f * T_REF


def crossover_hz(params, n, k_vc):
    """The one frequency where |G| = 1."""
    f = np.geomspace(SEARCH_LOW_HZ, SEARCH_HIGH_HZ, SEARCH_POINTS)
    above = np.abs(open_loop(params, f, n, k_vc)) > 1
    change = np.flatnonzero(above[:-1] != above[1:])
    if len(change) != 1:
        raise ValueError(f"|G| crosses 1 {len(change)} times from {SEARCH_LOW_HZ:g} to {SEARCH_HIGH_HZ:g} Hz, "
                         f"at n = {n}, k_vc = {k_vc:g}")
    low, high = np.log(f[change[0]]), np.log(f[change[0] + 1])
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if abs(open_loop(params, np.exp(middle), n, k_vc)) > 1:
            low = middle
        else:
            high = middle
    return float(np.exp((low + high) / 2))


def loop_case(params, n, k_vc):
    f_c = crossover_hz(params, n, k_vc)
    return {"n": float(n), "k_vc_hz_per_v": float(k_vc), "k_vf_hz_per_v": k_vf_at(params, n),
            "bandwidth_mhz": f_c / 1e6, "phase_margin_deg": float(180 + _phase_deg(params, f_c, n, k_vc))}


def pick_worst(cases):
    """Bandwidth farthest from its target and the smallest phase margin over the cases."""
    if not cases:
        raise ValueError("no cases to choose from")
    bandwidths = [_number("bandwidth_mhz", case["bandwidth_mhz"], strict=True) for case in cases]
    margins_deg = [_number("phase_margin_deg", case["phase_margin_deg"], minimum=-np.inf) for case in cases]
    farthest = max(bandwidths, key=lambda value: abs(value - BANDWIDTH_TARGET_MHZ))
    return farthest, min(margins_deg)


def margins(params):
    """Bandwidth and phase margin at both ends of the divide range and of the coarse gain's range."""
    cases = [loop_case(params, n, k_vc) | {"k_vc_end": end}
             for n in WORDS for end, k_vc in zip(("low", "high"), k_vc_range_at(params, n))]
    bandwidth, margin = pick_worst(cases)
    return {"bandwidth_mhz": bandwidth, "phase_margin_deg": margin, "cases": cases}


# CLOSED LOOP IN TIME
# The PFD compares the edges once a reference period, and its pulse carries the error in its
# width. The loop is therefore stepped as a sampled system: the charge K_PD e_k T of comparison k
# lands as one packet at reference edge k, and the filters and the oscillator run freely between
# packets. The e^(-sT/2) of the open loop stands for this sampling in the margins only. The packet
# sits at the reference edge rather than at the fb edge that opens the pulse, because the
# ten-cycle transistor runs follow the former more closely.

def _expm(matrix):
    """Matrix exponential by scaling, a Taylor series and squaring."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = int(max(0, np.ceil(np.log2(norm)) + 1)) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _states(denominator):
    """(A, B, C, D) of 1 / (a_m s^m + ... + a0) in controllable form, with C reading the output."""
    coefficients = np.trim_zeros(np.asarray(denominator, dtype=float), "f")
    order = len(coefficients) - 1
    if order == 0:
        return np.zeros((0, 0)), np.zeros(0), np.zeros(0), 1 / coefficients[0]
    lead = coefficients[0]
    a = np.eye(order, k=1)
    a[-1] = -coefficients[:0:-1] / lead
    b = np.zeros(order)
    b[-1] = 1 / lead
    c = np.zeros(order)
    c[0] = 1.0
    return a, b, c, 0.0


def _system(params, n):
    """x' = A x between packets and x += B e at a comparison with an error of e rad.

    x holds the fine filter's states, the coarse filter's and the divided phase in rad, and C reads
    vtune_f from x. A fine filter without capacitors passes the packet straight to the oscillator,
    which moves the divided phase at once.
    """
    values = _check(params)
    n = _ratio(n)
    a_f, b_f, c_f, d_f = _states(fine_denominator(values))
    a_c, b_c, c_c, _ = _states(coarse_denominator(values))
    k_vf, k_vc = k_vf_at(params, n), values["k_vc_hz_per_v"]
    order, coarse = len(b_f), len(b_c)
    size = order + coarse + 1
    a = np.zeros((size, size))
    b = np.zeros(size)
    a[:order, :order] = a_f
    b[:order] = b_f * values["k_pd_fine_a_per_rad"] * T_REF
    a[order:-1, order:-1] = a_c
    b[order:-1] = b_c * values["k_pd_coarse_a_per_rad"] * T_REF
    a[-1, :order] = 2 * np.pi * k_vf * c_f / n
    a[-1, order:-1] = 2 * np.pi * k_vc * c_c / n
    b[-1] = 2 * np.pi * k_vf * d_f * values["k_pd_fine_a_per_rad"] * T_REF / n
    c = np.zeros(size)
    c[:order] = c_f
    return a, b, c, d_f, order


def _times(times_s):
    try:
        times = np.asarray(times_s, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("times_s is not a list of numbers") from None
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("times_s must be a list of finite times")
    return times


def _modulator(modulator_deg):
    if modulator_deg is None:
        return np.zeros(0)
    try:
        values = np.asarray(modulator_deg, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("modulator_deg is not a list of numbers") from None
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError("modulator_deg must be a list of finite phases")
    return values


def _step_run(params, times_s, step_deg, n, start=None, modulator_deg=None):
    """Grid times from the first packet, the error before each grid point and vtune_f on it, after a
    reference step."""
    step = _number("step_deg", step_deg, minimum=-np.inf)
    times = _times(times_s)
    modulator = np.radians(_modulator(modulator_deg))
    a, b, c, d_f, order = _system(params, n)
    size = len(b)

    h = T_REF / SUBSTEPS
    cycles = int(np.ceil(max(times.max(), 0) / T_REF)) + 1
    propagate = _expm(a * h)

    # START STATE
    # A start off lock puts vtune_f and vtune_c away from their lock values, which the first
    # state of each filter holds.
    x = np.zeros(size)
    offsets = _start(start)
    if order:
        x[0] = offsets["vtune_f"]
    x[order] = offsets["vtune_c"]

    reference = np.radians(step)
    count = cycles * SUBSTEPS + 1
    error = np.zeros(count)
    fine = np.zeros(count)
    for index in range(count):
        error[index] = reference - x[-1]
        if index % SUBSTEPS == 0:
            cycle = index // SUBSTEPS
            extra = modulator[cycle] if cycle < len(modulator) else 0.0
            x = x + b * (error[index] + extra)
        fine[index] = c @ x
        x = propagate @ x
    grid = h * np.arange(count)
    return grid, np.degrees(error), fine, times, d_f


def _start(start):
    """Tuning-node offsets from lock at t = 0, in volts."""
    if start is None:
        return {"vtune_f": 0.0, "vtune_c": 0.0}
    if not isinstance(start, dict) or set(start) - {"vtune_f", "vtune_c"}:
        raise ValueError(f"start must map vtune_f and vtune_c to volts, got {start!r}")
    return {name: _number(name, start.get(name, 0.0), minimum=-np.inf) for name in ("vtune_f", "vtune_c")}


def phase_step(params, times_s, step_deg, n, start=None, modulator_deg=None):
    """Phase error in degrees that the PFD sees at a reference edge at each time, after the reference moves
    ahead by step_deg at t = 0.

    The error is the reference phase less the divided phase. It is step_deg at t = 0 and decays to
    0, and it is 0 before the step. A positive step is a fall in fb's lead over ref. It adds charge
    to both filters, so vtune_f rises. start gives vtune_f and vtune_c less their lock values at
    t = 0, for a loop that does not start in lock. modulator_deg[k] is the delay of fb at reference
    edge k that the modulator's own ratio steps make. The pumps see it, the returned error leaves it
    out, as the bench's corrected phase does.
    """
    grid, error, _, times, _ = _step_run(params, times_s, step_deg, n, start, modulator_deg)
    return np.where(times < 0, 0.0, np.interp(times, grid, error))


def fine_node_step(params, times_s, step_deg, n):
    """Change of vtune_f in volts after the same reference step."""
    grid, _, fine, times, direct = _step_run(params, times_s, step_deg, n)
    if direct:
        raise ValueError("a fine filter without C1 and C2 carries the pump pulses to vtune_f unfiltered")
    return np.where(times < 0, 0.0, np.interp(times, grid, fine))
