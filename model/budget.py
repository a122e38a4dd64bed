import argparse
import importlib.util
import json
import numbers
import re
import sys
from pathlib import Path

import numpy as np


def _load_loop():
    # By path and under the name that bench/model.py gives it, so both share one module.
    name = "model_loop"
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, Path(__file__).resolve().parent / "loop.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


loop = _load_loop()

F_REF = 1 / loop.T_REF
BAND_HZ = (10e3, 50e6)
POINTS_PER_DECADE = 100
MASH_ORDER = 3
FRACTION_BITS = 20
LFSR_SEED = 0x4A6D
RESET_P = 7

BLOCKS = ("pumps", "resistors", "regulator", "vco", "divider", "pfd", "buffers", "modulator", "folding")
POINTS = {                      # point: unit of density
    "current_fine": "A^2/Hz",
    "current_coarse": "A^2/Hz",
    "tune_fine": "V^2/Hz",
    "tune_coarse": "V^2/Hz",
    "vco": "rad^2/Hz",
    "input": "rad^2/Hz",
    "output": "rad^2/Hz",
}
KEYS = ("name", "block", "point", "f_hz", "density", "rule")
NAME = re.compile(r"[a-z0-9]+(_[a-z0-9]+)*")
MASH_NAME = "mash_quantisation"
MASH_RULE = ("MASH 1-1-1 quantisation of the divider phase, (2 pi)^2 / (12 f_ref) (2 sin(pi f / f_ref))^4 "
             "times 2 for one side, white approximation")

FOLD_NAME = "fine_pump_folding"
FOLD_RULE = ("fine pump current that the tangent at the static phase does not carry, from a cubic fit to its "
             "mean current against phase on transistors, driven by the modulator's real sequence ({start}) at "
             "this word through the loop's error transfer")
FOLD_DEGREE = 3
FOLD_PER_DECADE = 10            # points of the folded density, each the mean of the bins around it
INTEGER_WORD = 24.0

COVER_TOLERANCE = 1e-6
FLOOR = 1e-300                  # stands in for a zero density in log-log interpolation
SEQUENCE_CYCLES = 1 << 20
SEGMENT = 1 << 16               # 1.5 kHz bins


# SOURCES

def _numbers(label, values):
    if not isinstance(values, (list, tuple)) or not values:
        raise ValueError(f"{label} must be a non-empty list of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"{label} holds {value!r}, which is not a number")
    array = np.array(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label} holds a value that is not finite")
    return array


def check_source(source, band=BAND_HZ):
    """The source's offsets and densities as arrays, after every rule of a source is checked."""
    if not isinstance(source, dict):
        raise ValueError(f"a source must be a dict, got {type(source).__name__}")
    missing = [key for key in KEYS if key not in source]
    if missing:
        raise ValueError(f"source {source.get('name')!r} lacks {', '.join(missing)}")
    name = source["name"]
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise ValueError(f"source name {name!r} must be lower-case words joined by underscores")
    if source["block"] not in BLOCKS:
        raise ValueError(f"source {name}: unknown block {source['block']!r}")
    if source["point"] not in POINTS:
        raise ValueError(f"source {name}: unknown point {source['point']!r}")
    if not isinstance(source["rule"], str) or not source["rule"].strip():
        raise ValueError(f"source {name}: the rule must be a sentence")

    f = _numbers(f"source {name}: f_hz", source["f_hz"])
    density = _numbers(f"source {name}: density", source["density"])
    if len(f) != len(density):
        raise ValueError(f"source {name}: {len(f)} offsets against {len(density)} densities")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError(f"source {name}: f_hz must be positive and strictly ascending")
    if np.any(density < 0):
        raise ValueError(f"source {name}: a density is negative")
    # ngspice writes its sweep points to about seven digits, so a source that starts at exactly
    # 10 kHz may read a hair above it. The ends are allowed COVER_TOLERANCE and held flat beyond.
    if len(f) > 1 and (f[0] > band[0] * (1 + COVER_TOLERANCE) or f[-1] < band[1] * (1 - COVER_TOLERANCE)):
        raise ValueError(f"source {name}: covers {f[0]:g} to {f[-1]:g} Hz, not {band[0]:g} to {band[1]:g} Hz")
    return f, density


def density_at(source, f_hz):
    """One-sided density of a source at f_hz, linear in log f and log density between its points."""
    f = np.asarray(f_hz, dtype=float)
    known_f, known = check_source(source, (f.min(), f.max()))
    if len(known) == 1:
        return np.full(f.shape, known[0])
    # A zero end is floored, so the segment falls to nothing instead of turning into nan.
    logs = np.log(np.maximum(known, FLOOR))
    values = np.exp(np.interp(np.log(f), np.log(known_f), logs))
    return np.where(values <= FLOOR * 10, 0.0, values)


def check_sources(sources):
    if not isinstance(sources, (list, tuple)):
        raise ValueError(f"sources must be a list, got {type(sources).__name__}")
    names = set()
    for source in sources:
        check_source(source)
        if source["name"] in names or source["name"] == MASH_NAME:
            raise ValueError(f"source name {source['name']!r} is used twice")
        names.add(source["name"])


# MODULATOR QUANTISATION
# The white approximation is used with dither off too, although the sequence at a rational word
# is then a set of spurs. Over the band its power agrees with the real sequence's to about 1 %
# (sequence_jitter_ps), and it does not depend on the modulator's state.

def mash_density(f_hz, f_ref=F_REF, order=MASH_ORDER):
    """One-sided density of the divider's quantisation phase, rad^2/Hz at the output frequency."""
    f = np.asarray(f_hz, dtype=float)
    shaping = (2 * np.sin(np.pi * f / f_ref)) ** (2 * (order - 1))
    return 2 * (2 * np.pi) ** 2 / (12 * f_ref) * shaping


# TRANSFERS TO THE OUTPUT PHASE

def transfers(params, f_hz, n, k_vc):
    """|H(f)|^2 from each point, and from the modulator, to the output phase."""
    f = np.asarray(f_hz, dtype=float)
    s = 2j * np.pi * f
    gain = loop.open_loop(params, f, n, k_vc)
    k_vf = loop.k_vf_at(params, n)
    closed = 1 / (1 + gain)
    paths = {
        "current_fine": 2 * np.pi * k_vf * loop.fine_impedance(params, f) / s * closed,
        "current_coarse": 2 * np.pi * k_vc * loop.coarse_impedance(params, f) / s * closed,
        "tune_fine": 2 * np.pi * k_vf / s * closed,
        "tune_coarse": 2 * np.pi * k_vc / s * closed,
        "vco": closed,
        "input": n * gain * closed,
        "output": np.ones_like(s),
        "modulator": gain * closed,
    }
    return {point: np.abs(path) ** 2 for point, path in paths.items()}


# BUDGET

def grid(band=BAND_HZ, per_decade=POINTS_PER_DECADE):
    decades = np.log10(band[1] / band[0])
    return np.geomspace(band[0], band[1], int(np.ceil(decades * per_decade)) + 1)


def _integral(f, density):
    # Trapezoids in log f, which suit densities that run as powers of f.
    weighted = density * f
    return float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(np.log(f))))


def _jitter_ps(f, density, f_out):
    return float(np.sqrt(_integral(f, density)) / (2 * np.pi * f_out) * 1e12)


def _k_vc(params):
    if not isinstance(params, dict) or "k_vc_hz_per_v" not in params:
        raise ValueError("params lacks k_vc_hz_per_v")
    return params["k_vc_hz_per_v"]


def budget(params, sources, n, k_vc=None, f_hz=None, modulator=True):
    """Output phase noise of every source and block at ratio n, with its jitter over the span of f_hz.

    modulator=False leaves out the modulator's white quantisation, for a word whose sequence is known.
    """
    check_sources(sources)
    if k_vc is None:
        k_vc = _k_vc(params)
    f = grid() if f_hz is None else np.asarray(f_hz, dtype=float)
    if f.ndim != 1 or len(f) < 2 or not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("f_hz must hold two or more ascending positive frequencies")
    paths = transfers(params, f, n, k_vc)
    f_out = n * F_REF

    # EACH SOURCE AT THE OUTPUT
    shaped = [(source, paths[source["point"]] * density_at(source, f)) for source in sources]
    if modulator:
        mash = {"name": MASH_NAME, "block": "modulator", "point": "modulator", "rule": MASH_RULE}
        shaped.append((mash, paths["modulator"] * mash_density(f)))

    # SUMS BY BLOCK
    by_block = {}
    for source, density in shaped:
        by_block[source["block"]] = by_block.get(source["block"], 0) + density
    total = sum(by_block.values())

    return {
        "n": float(n),
        "f_out_hz": float(f_out),
        "k_vf_hz_per_v": float(loop.k_vf_at(params, n)),
        "k_vc_hz_per_v": float(k_vc),
        "band_hz": [float(f[0]), float(f[-1])],
        "jitter_ps": _jitter_ps(f, total, f_out),
        "blocks": {block: _jitter_ps(f, density, f_out) for block, density in by_block.items()},
        "sources": {source["name"]: {"block": source["block"], "point": source["point"], "rule": source["rule"],
                                     "jitter_ps": _jitter_ps(f, density, f_out)}
                    for source, density in shaped},
        "f_hz": f.tolist(),
        "l_per_hz": {block: (density / 2).tolist() for block, density in by_block.items()}
                    | {"total": (total / 2).tolist()},
    }


def pick_worst(cases):
    if not cases:
        raise ValueError("no cases to choose from")
    return max(cases, key=lambda case: case["jitter_ps"])


def worst(params, sources, words=loop.WORDS):
    """Budget at each end of the divide range with the pump's folding at that word, keeping the larger jitter."""
    cases = [budget(params, [*sources, fold_source(params, n)], n) for n in words]
    return pick_worst(cases) | {"cases": [{"n": case["n"], "jitter_ps": case["jitter_ps"]} for case in cases]}


def integer_n(params, sources, n=INTEGER_WORD):
    """Jitter at an integer word with dither off, the modulator's and the folding's terms from its own output.

    The logic clears the accumulators and the carry flops when such a word is loaded, so the
    sequence is the one from a cleared state.
    """
    if n != np.floor(n):
        raise ValueError(f"{n} is not an integer word")
    fold = fold_source(params, n, dither=False, cleared=True)
    others = budget(params, [*sources, fold], n, modulator=False)["jitter_ps"]
    modulator = sequence_jitter_ps(params, n, dither=False, cleared=True)
    return {"n": float(n), "jitter_ps": float(np.hypot(others, modulator)), "others_ps": others,
            "modulator_ps": modulator}


def figures(result, integer=None):
    """name = value figures of a result: the total, each block and each source, in ps rms."""
    found = {"jitter_ps": result["jitter_ps"], "jitter_n": result["n"]}
    found |= {f"jitter_{block}_ps": value for block, value in result["blocks"].items()}
    found |= {f"jitter_source_{name}_ps": entry["jitter_ps"] for name, entry in result["sources"].items()}
    if integer is not None:
        found |= {"jitter_integer_n_ps": integer["jitter_ps"], "jitter_integer_n_others_ps": integer["others_ps"],
                  "jitter_integer_n_modulator_ps": integer["modulator_ps"]}
    return found


# MODULATOR SEQUENCE

def _lfsr_bits(count, seed=LFSR_SEED):
    # x^15 + x^14 + 1 repeats every 32767 fb edges, so one period is stepped and tiled.
    state, bits = seed, []
    for _ in range(32767):
        bits.append(state & 1)
        state = ((state << 1) & 0x7FFF) | (((state >> 14) ^ (state >> 13)) & 1)
    return np.resize(np.array(bits, dtype=np.int64), count)


def mash_sequence(count, nint, frac_word, dither=False):
    """p loaded on each of the first count fb edges after reset, as rtl/mash111.sv computes it."""
    modulus = 1 << FRACTION_BITS
    inputs = np.full(count, frac_word, dtype=np.int64)
    if dither:
        inputs += _lfsr_bits(count)

    # ACCUMULATORS
    # Each stage sums the registered value of the stage before it. Its carry on a cycle is the
    # change in the whole part of its unwrapped sum.
    def stage(added):
        unwrapped = np.concatenate([[0], np.cumsum(added)])
        return unwrapped[:-1] % modulus, np.diff(unwrapped // modulus)

    acc1, carry1 = stage(inputs)
    acc2, carry2 = stage(acc1)
    _, carry3 = stage(acc2)

    # NOISE SHAPING
    def late(carry, cycles):
        return np.concatenate([np.zeros(cycles, dtype=np.int64), carry[:count - cycles]])

    y = late(carry1, 2) + late(carry2, 1) - late(carry2, 2) + carry3 - 2 * late(carry3, 1) + late(carry3, 2)
    return (nint + y) & 15


def _delay_cycles(n, dither, cycles, cleared):
    """Delay of each fb edge behind the mean ratio's edge, in oscillator cycles, from the real sequence.

    From reset the first cycle runs at the reset ratio. From a cleared state the ratio in force
    before the first load is the one that the cleared modulator loads, so the sequence starts settled.
    """
    nint = int(np.floor(n))
    frac_word = int(round((n - nint) * (1 << FRACTION_BITS)))
    p = mash_sequence(cycles, nint, frac_word, dither)
    offsets = np.concatenate([[p[0] if cleared else RESET_P], p[:-1]]) + 16 - nint
    return np.cumsum(offsets - offsets.mean())


def _welch(values, segment=SEGMENT):
    """One-sided density of a sequence taken once a reference period, per Hz, with its bins in Hz."""
    # WELCH, HANN, HALF OVERLAP
    window = np.hanning(segment)
    starts = range(0, len(values) - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = values[start:start + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    power *= 2 / (F_REF * np.sum(window ** 2) * len(starts))
    return np.fft.rfftfreq(segment, 1 / F_REF)[1:], power[1:]


def sequence_density(n, dither=False, cycles=SEQUENCE_CYCLES, segment=SEGMENT, cleared=False):
    """One-sided density of the modulator's phase at ratio n, rad^2/Hz, from its real sequence."""
    return _welch(2 * np.pi * _delay_cycles(n, dither, cycles, cleared), segment)


def sequence_jitter_ps(params, n, dither=False, band=BAND_HZ, cleared=False):
    """Modulator jitter at the output from its real sequence, summed over the bins in the band."""
    f, density = sequence_density(n, dither, cleared=cleared)
    inside = (f >= band[0]) & (f <= band[1])
    f, density = f[inside], density[inside]
    shaped = transfers(params, f, n, _k_vc(params))["modulator"] * density
    return float(np.sqrt(np.sum(shaped) * (f[1] - f[0])) / (2 * np.pi * n * F_REF) * 1e12)


def modulator_phase_deg(n, dither=True, cycles=SEQUENCE_CYCLES, cleared=False):
    """fb lead over its mean at each reference edge, in degrees, that the modulator's ratio steps make."""
    delay = _delay_cycles(n, dither, cycles, cleared)
    return -360 * (delay - delay.mean()) / n


def loop_error_deg(params, n, phase_deg):
    """A phase that the divider adds at each reference edge, as the detector sees it through 1 / (1 + G)."""
    phase = np.asarray(phase_deg, dtype=float)
    f = np.fft.rfftfreq(len(phase), 1 / F_REF)
    spectrum = np.fft.rfft(phase - phase.mean())
    spectrum[1:] /= 1 + loop.open_loop(params, f[1:], n, _k_vc(params))
    return np.fft.irfft(spectrum, len(phase))


def detector_phase_deg(params, n, dither=True, cycles=SEQUENCE_CYCLES, cleared=False):
    """fb lead over the static phase at each reference edge from the modulator, after the loop has followed it.

    The loop follows the sequence's slow wander, so at 23.4 the swing narrows from +-40 to +-30 deg.
    """
    return loop_error_deg(params, n, modulator_phase_deg(n, dither, cycles, cleared))


# FOLDING BY THE PUMP'S CURVATURE

def pump_curve(params):
    """Phases in degrees, ascending, and the fine pump's mean current at each in A, from params."""
    if not isinstance(params, dict) or "fine_pump_curve" not in params or "zero_phase_coarse_deg" not in params:
        raise ValueError("params lacks fine_pump_curve or zero_phase_coarse_deg")
    rows = params["fine_pump_curve"]
    if not isinstance(rows, (list, tuple)) or any(not isinstance(row, (list, tuple)) or len(row) != 2 for row in rows):
        raise ValueError("fine_pump_curve must be a list of [phase_deg, current_a] pairs")
    phase = _numbers("fine_pump_curve phases", [row[0] for row in rows])
    current = _numbers("fine_pump_curve currents", [row[1] for row in rows])
    if len(phase) < FOLD_DEGREE + 3:
        raise ValueError(f"fine_pump_curve holds {len(phase)} points, fewer than {FOLD_DEGREE + 3}")
    order = np.argsort(phase)
    phase, current = phase[order], current[order]
    if np.any(np.diff(phase) <= 0):
        raise ValueError("fine_pump_curve repeats a phase")
    if np.any(np.diff(current) >= 0):
        raise ValueError("the fine pump's mean current does not fall at every step of its lead")
    return phase, current


def folded_current(params, deviation_deg):
    """Fine pump current at each comparison that the tangent to the fitted curve at the static phase does not carry."""
    phase, current = pump_curve(params)
    # The loop settles where the coarse pump's mean current is zero.
    static = _numbers("zero_phase_coarse_deg", [params["zero_phase_coarse_deg"]])[0]
    visited = static + np.asarray(deviation_deg, dtype=float)
    if visited.min() < phase[0] or visited.max() > phase[-1]:
        raise ValueError(f"the detector visits {visited.min():.1f} to {visited.max():.1f} deg, and the pump "
                         f"curve covers only {phase[0]:g} to {phase[-1]:g} deg")
    # Fit only the points that bracket the visited phases, because the curve bends near 0 deg,
    # where the detector never goes, and a cubic through that bend tilts the tangent at the static phase.
    first = max(np.searchsorted(phase, visited.min(), side="right") - 1, 0)
    last = min(np.searchsorted(phase, visited.max(), side="left") + 1, len(phase))
    while last - first < FOLD_DEGREE + 3:
        first, last = max(first - 1, 0), min(last + 1, len(phase))
    phase, current = phase[first:last], current[first:last]
    curve = np.poly1d(np.polyfit(np.radians(phase - static), current, FOLD_DEGREE))
    x = np.radians(visited - static)
    return curve(x) - curve(0) - curve.deriv()(0) * x


def _bands(f, density, band=BAND_HZ, per_decade=FOLD_PER_DECADE):
    """Mean density of the bins around each point of a coarse grid over the band."""
    centres = grid(band, per_decade)
    half = np.sqrt(centres[1] / centres[0])
    means = []
    for centre in centres:
        inside = (f >= centre / half) & (f < centre * half)
        if not np.any(inside):
            raise ValueError(f"no bin of the sequence's spectrum lies near {centre:g} Hz")
        means.append(float(np.mean(density[inside])))
    return centres, np.array(means)


def folded_density(residual):
    """One-sided density in A^2/Hz of a folded current taken once a reference period, on a coarse grid."""
    return _bands(*_welch(np.asarray(residual, dtype=float)))


def fold_source(params, n, dither=True, cleared=False):
    """The fine pump's folded current at ratio n as a source at its output."""
    pump_curve(params)
    f, density = folded_density(folded_current(params, detector_phase_deg(params, n, dither, cleared=cleared)))
    start = f"{'cleared' if cleared else 'reset'} state, dither {'on' if dither else 'off'}"
    return {"name": FOLD_NAME, "block": "folding", "point": "current_fine", "f_hz": f.tolist(),
            "density": density.tolist(), "rule": FOLD_RULE.format(start=start)}


# PLOT

def plot(result, path, corner="tt"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.array(result["f_hz"])
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for block, values in result["l_per_hz"].items():
        values = np.array(values)
        if block == "total" or not np.any(values > 0):
            continue
        axes.semilogx(f, 10 * np.log10(np.where(values > 0, values, np.nan)), label=block, linewidth=1.2,
                      color=f"C{BLOCKS.index(block)}")
    total = np.array(result["l_per_hz"]["total"])
    axes.semilogx(f, 10 * np.log10(np.where(total > 0, total, np.nan)), color="black", linewidth=2.2,
                  label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    low, high = result["band_hz"]
    axes.set_title(f"Phase noise at {corner}, N = {result['n']:g}: {result['jitter_ps']:.2f} ps rms "
                   f"from {low / 1e3:g} kHz to {high / 1e6:g} MHz (estimate)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Jitter budget from measured noise sources")
    parser.add_argument("budget_json", help="{'params': ..., 'sources': [...]} from the model bench")
    parser.add_argument("--png", help="draw L(f) by block into this file")
    parser.add_argument("--corner", help="corner for the title, when the file does not name one (tt)")
    parser.add_argument("--sequence", action="store_true",
                        help="also print the modulator's jitter from its real sequence, dither off and on")
    arguments = parser.parse_args(argv)

    try:
        stored = json.loads(Path(arguments.budget_json).read_text())
        params, sources = stored["params"], stored["sources"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise SystemExit(f"budget: cannot read {arguments.budget_json}: {error}")
    try:
        result = worst(params, sources)
        integer = integer_n(params, sources)
    except ValueError as error:
        raise SystemExit(f"budget: {error}")
    for name, value in figures(result, integer).items():
        print(f"{name} = {value:.6g}")
    if arguments.sequence:
        for dither in (False, True):
            label = "on" if dither else "off"
            print(f"mash_sequence_dither_{label}_ps = {sequence_jitter_ps(params, result['n'], dither):.6g}")
    if arguments.png:
        plot(result, arguments.png, arguments.corner or stored.get("corner", "tt"))


if __name__ == "__main__":
    main()
