import importlib.util
import json
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402
import measure  # noqa: E402
from measure import line_fit  # noqa: E402
from spice import ROOT, SimulationFailed, figure  # noqa: E402


def _load(name):
    # By path, because model/loop.py and bench/loop.py would otherwise share the name loop, and
    # this script would shadow the model package.
    path = ROOT / "model" / f"{name}.py"
    if not path.exists():
        raise SimulationFailed(f"{path} is missing")
    spec = importlib.util.spec_from_file_location(f"model_{name}", path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


linear = _load("loop")
rnm = _load("rnm")
budget = _load("budget")
area = _load("area")
margins, phase_step, fine_node_step = linear.margins, linear.phase_step, linear.fine_node_step

F_REF = 1 / linear.T_REF
FINE_MID, COARSE_MID = 0.75, 0.75
FINE_STEP = 0.1
COARSE_VOLTS = (0.3, 0.525, 0.75, 0.975, 1.2)
PUMP_PHASES = (63, 54, 45)          # fb lead, degrees, either side of lock

# Each sweep falls in 9 deg steps from two lead-in phases, which are dropped. The pumps still
# settle by 0.5 to 1 uA a cycle over the first phases after the operating point, which in a sweep
# of three phases alone put the first point off the line (0.38 % against 0.02 %) and the fine gain
# 3 % under the pump bench's.
SWEEP_STEP = 9
LEAD_IN = 2

# The model bench's sweep at tt spans 108 to 0 deg for the curve that folds the modulator's noise,
# because the detector phase visits the static phase -29 to +45 deg at 24.6, and the static phase
# at code 8 reaches 57.4 deg at tt. It runs at the pump bench's larger step for its curve, which
# cuts a quarter of the points and moves the gain by under 0.1 %.
CURVE_PHASES = tuple(range(108, -1, -SWEEP_STEP))
PUMP_CODE = 8
FIT_BAND_HZ = (10e3, 10e6)
FIT_LIMIT = 0.02                    # largest error of a fitted impedance over FIT_BAND_HZ
AC_POINTS = "dec 20 1k 1g"
LEAK_STEP_V = 0.05                  # fine node either side of FINE_MID for the pump's leak
RUN_GAIN_SPAN_V = 0.02              # least spread of vtune_f over a run for its oscillator's gain

# Sensor taps at 13.3, 15 and 16.7 % of the period. The model bench does not run the sensor,
# whose ramps cost over a CPU minute, so the trim model uses these design thresholds.
SENSOR_TRIP_DEG = {"low": 48.0, "search": 54.0, "high": 60.0}


class Clock:
    """CPU seconds of this process and its finished children since the last reading."""

    def __init__(self):
        self.last = self._now()
        self.spent = {}

    @staticmethod
    def _now():
        own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def lap(self, name):
        now = self._now()
        self.spent[name] = self.spent.get(name, 0.0) + now - self.last
        self.last = now


# OSCILLATOR

def band_table(measured):
    """Frequency of all 16 bands from those measured, by 1/f^2 linear in the code between them."""
    codes = np.array(sorted(measured), dtype=float)
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != 15:
        raise ValueError(f"bands 0 and 15 must be among those measured, got {sorted(measured)}")
    hz = np.array([measured[int(code)] for code in codes], dtype=float)
    if not np.all(np.isfinite(hz)) or np.any(hz <= 0):
        raise ValueError("band frequencies must be positive")
    inverse = np.interp(np.arange(16), codes, hz ** -2.0)
    table = inverse ** -0.5
    if np.any(np.diff(table) >= 0):
        raise ValueError("band frequencies do not fall with the code")
    return table


def nearest_band(table, f_hz):
    return int(np.argmin(np.abs(np.asarray(table) - f_hz)))


def coarse_slopes(volts, hz):
    """Slope between neighbouring points in Hz/V, and the points midway between them."""
    volts, hz = np.asarray(volts, dtype=float), np.asarray(hz, dtype=float)
    if volts.ndim != 1 or volts.shape != hz.shape or len(volts) < 2:
        raise ValueError("coarse sweep needs matching lists of at least two points")
    if np.any(np.diff(volts) <= 0) or not np.all(np.isfinite(hz)):
        raise ValueError("coarse sweep voltages must rise and frequencies be finite")
    slopes = np.diff(hz) / np.diff(volts)
    if np.any(slopes <= 0):
        raise ValueError(f"frequency does not rise with vtune_c: {slopes / 1e6} MHz/V")
    return (volts[1:] + volts[:-1]) / 2, slopes


def measure_oscillator(clock):
    """Bands, fine gain at the band for each end of the word range, coarse gain over 0.3 to 1.2 V."""
    ends = {code: blocks.frequency(code, FINE_MID, COARSE_MID) for code in (0, 15)}
    low_word, high_word = linear.WORDS
    band_lower = nearest_band(band_table(ends), low_word * F_REF)

    # Band of the lower word: coarse sweep and fine gain
    coarse_hz = [blocks.frequency(band_lower, FINE_MID, volts) for volts in COARSE_VOLTS]
    fine_hz = [blocks.frequency(band_lower, FINE_MID + sign * FINE_STEP, COARSE_MID) for sign in (-1, 1)]
    measured = ends | {band_lower: coarse_hz[COARSE_VOLTS.index(COARSE_MID)]}

    # Band of the upper word: fine gain only. Its coarse gains are those of the lower band scaled
    # by (f_high / f_low)^3, the tank's own sensitivity to a capacitance step.
    band_upper = nearest_band(band_table(measured), high_word * F_REF)
    if band_upper == band_lower:
        raise SimulationFailed(f"band {band_lower} is nearest to both ends of the word range")
    upper_hz = [blocks.frequency(band_upper, FINE_MID + sign * FINE_STEP, COARSE_MID) for sign in (-1, 1)]
    measured[band_upper] = float(np.mean(upper_hz))
    clock.lap("oscillator")

    middles, slopes = coarse_slopes(COARSE_VOLTS, coarse_hz)
    scale = (measured[band_upper] / measured[band_lower]) ** 3
    k_vf_low = (fine_hz[1] - fine_hz[0]) / (2 * FINE_STEP)
    k_vf_high = (upper_hz[1] - upper_hz[0]) / (2 * FINE_STEP)
    if k_vf_low <= 0 or k_vf_high <= 0:
        raise SimulationFailed(f"frequency does not rise with vtune_f: {k_vf_low:.4g}, {k_vf_high:.4g} Hz/V")
    return {
        "band": band_lower, "band_upper": band_upper, "measured_bands": measured,
        "k_vf_hz_per_v": k_vf_low,
        "k_vf_by_n": [[low_word, k_vf_low], [high_word, k_vf_high]],
        "k_vc_hz_per_v": float(np.interp(COARSE_MID, middles, slopes)),
        "k_vc_range_by_n": [[low_word, slopes.min(), slopes.max()],
                            [high_word, scale * slopes.min(), scale * slopes.max()]],
        "k_vc_points": [[float(v), float(k)] for v, k in zip(middles, slopes)],
    }


# FILTERS

def filter_deck(loads):
    """.op of the coarse preset, then .ac of both filters driven by 1 A into each pump node."""
    return f"""* loop filters with the oscillator's tuning-port loads
{spice.preamble()}
vdd vdd 0 {{vdd}}
vbg vbg 0 {{vbg}}
xldo vdd vbg vcp 0 ldo
vpreset preset 0 {{vdd}}
xff cp vtune_f vcp 0 filter_fine
xfc cpc vtune_c preset vcp 0 filter_coarse
cload_f vtune_f 0 {loads["fine"]:.4e}
cload_c vtune_c 0 {loads["coarse"]:.4e}
ifine 0 cp dc 0 ac 1
icoarse 0 cpc dc 0 ac 1
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
print v(vtune_c)
alter vpreset dc=0
ac {AC_POINTS}
wrdata model_filters.txt v(cp) v(vtune_f) v(vtune_c)
.endc
"""


def read_ac(path):
    """{"frequency": f, node: complex} from wrdata of complex vectors, at least two rows."""
    return spice.read_complex(path, least_rows=2)


def fit_fine(f_hz, z_cp, z_tune):
    """R_th, C1, R2 and C2 of the fine filter from its input impedance and its transimpedance to vtune_f.

    vtune_f / v(cp) = 1 / (1 + s R2 C2) gives R2 C2, and then 1 / Z_cp = 1 / R_th + s C1 + s C2 / (1 + s R2 C2)
    is linear in the rest. C2 holds the oscillator's load and the parasitics at vtune_f.
    """
    f, z_cp, z_tune = (np.asarray(values) for values in (f_hz, z_cp, z_tune))
    if not (f.shape == z_cp.shape == z_tune.shape) or f.ndim != 1 or len(f) < 4:
        raise ValueError("fine filter fit needs matching lists of at least four points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z_cp)) and np.all(np.isfinite(z_tune))) or np.any(f <= 0):
        raise ValueError("fine filter data hold a non-finite value or a frequency that is not positive")
    s = 2j * np.pi * f
    lag = np.imag(z_cp / z_tune - 1) / np.imag(s)
    tau = float(np.median(lag))
    admittance = 1 / z_cp
    basis = np.column_stack([np.ones_like(s), s, s / (1 + s * tau)])
    weight = 1 / np.abs(admittance)
    rows = np.vstack([basis.real, basis.imag]) * np.concatenate([weight, weight])[:, None]
    target = np.concatenate([admittance.real, admittance.imag]) * np.concatenate([weight, weight])
    (conductance, c1, c2), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if min(tau, conductance, c1, c2) <= 0:
        raise ValueError(f"fine filter fit gave a value that is not positive: tau {tau:.3g}, G {conductance:.3g}, "
                         f"C1 {c1:.3g}, C2 {c2:.3g}")
    return {"r_thevenin_ohm": 1 / conductance, "c1_f": c1, "r2_ohm": tau / c2, "c2_f": c2}


def fit_coarse(f_hz, z_tune):
    """Cc, its leak and the link's lag from the transimpedance to vtune_c.

    1 / Z = G_c + s Cc + s^2 Cc tau_c, so the imaginary part gives Cc and the real part the rest.
    The leak reaches 190 nS at ss and 125 C, where it dominates the real part up to 100 kHz.
    """
    f, z = np.asarray(f_hz), np.asarray(z_tune)
    if f.shape != z.shape or f.ndim != 1 or len(f) < 3 or not np.all(np.isfinite(z)) or np.any(f <= 0):
        raise ValueError("coarse filter fit needs matching finite lists of at least three points")
    w = 2 * np.pi * f
    admittance = 1 / z
    weight = 1 / np.abs(admittance)
    capacitance = float(np.sum(admittance.imag * w * weight ** 2) / np.sum((w * weight) ** 2))
    rows = np.column_stack([np.ones_like(w), -w ** 2]) * weight[:, None]
    (leak, lag_charge), *_ = np.linalg.lstsq(rows, admittance.real * weight, rcond=None)
    if capacitance <= 0 or leak < 0 or lag_charge < 0:
        raise ValueError(f"coarse filter fit gave Cc {capacitance:.3g} F, G_c {leak:.3g} S, "
                         f"Cc tau_c {lag_charge:.3g}")
    return {"cc_f": capacitance, "g_coarse_s": float(leak), "tau_coarse_s": float(lag_charge / capacitance)}


def fit_error(model, measured):
    return float(np.max(np.abs(np.asarray(model) / np.asarray(measured) - 1)))


def measure_filters(loads, clock):
    log, _ = spice.run("model_filters", filter_deck(loads))
    preset = [line.split("=")[-1] for line in log.split("\n") if line.strip().startswith("v(vtune_c)")]
    if len(preset) != 1:
        raise SimulationFailed("filters: the preset voltage was not printed")
    columns = read_ac(spice.folder() / "model_filters.txt")
    clock.lap("filters")

    f = columns["frequency"]
    band = (f >= FIT_BAND_HZ[0] * (1 - 1e-9)) & (f <= FIT_BAND_HZ[1] * (1 + 1e-9))
    elements = fit_fine(f[band], columns["v(cp)"][band], columns["v(vtune_f)"][band])
    elements |= fit_coarse(f[band], columns["v(vtune_c)"][band])
    check = {"k_pd_fine_a_per_rad": 0.0, "k_pd_coarse_a_per_rad": 0.0, "k_vf_hz_per_v": 0.0, "k_vc_hz_per_v": 0.0}
    errors = {"fine": fit_error(linear.fine_impedance(check | elements, f[band]), columns["v(vtune_f)"][band]),
              "coarse": fit_error(linear.coarse_impedance(check | elements, f[band]), columns["v(vtune_c)"][band])}
    for name, error in errors.items():
        if error > FIT_LIMIT:
            raise SimulationFailed(f"the {name} filter's fitted impedance is {100 * error:.2f} % off its .ac run")
    return elements | {"preset_v": float(preset[0]), "fit_error_fine_pct": 100 * errors["fine"],
                       "fit_error_coarse_pct": 100 * errors["coarse"]}


# PUMPS

def pump_parameters(phases_deg, current_a, prefix):
    """Gain in A/rad, full-scale current and offset of one pump from its mean current around lock.

    The mean current falls by I_cp / 360 a degree of fb lead and is I_os at no lead. Nothing here
    needs the zero crossing inside the sweep, so a pump far off its lock phase still gives its gain.
    """
    slope, intercept, linearity = line_fit(phases_deg, current_a)
    if slope >= 0:
        raise SimulationFailed(f"{prefix} pump current does not fall with the fb lead ({slope:.3g} A/deg)")
    return {f"k_pd_{prefix}_a_per_rad": -slope * 180 / np.pi,
            f"i_cp_{prefix}_a": -slope * 360,
            f"i_os_{prefix}_a": intercept,
            f"zero_phase_{prefix}_deg": -intercept / slope,
            f"linearity_{prefix}_pct": linearity}


def leak_deck():
    """.dc of the fine pump's current into its node held about FINE_MID, with DN held on and then off."""
    sweep = f"dc vnode {FINE_MID - LEAK_STEP_V:.3f} {FINE_MID + LEAK_STEP_V:.3f} {LEAK_STEP_V:.3f}"
    trim = "\n".join(f"vtrim{bit} trim{bit} 0 {pump.LEVEL if (PUMP_CODE >> bit) & 1 else 0}" for bit in (3, 2, 1, 0))
    return f"""* fine pump against its node voltage
{spice.preamble()}
vdd vdd 0 {{vdd}}
vbg vbg 0 {{vbg}}
xldo vdd vbg vcp 0 ldo
xbias vcp vbg iref_f iref_c iref_s iref_v 0 bias
vload_v iref_v vdd 0
vload_s iref_s vcp 0
ven en 0 {pump.LEVEL}
{trim}
vup up 0 0
vupb upb 0 {pump.LEVEL}
vdn dn 0 {pump.LEVEL}
vdnb dnb 0 0
xpair up upb dn dnb en trim3 trim2 trim1 trim0 iref_f iref_c cp cpc vcp 0 cp_pair
vnode cp 0 {FINE_MID}
vnode_c cpc 0 {COARSE_MID}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{sweep}
wrdata model_leak_on.txt i(vnode)
alter vdn dc=0
alter vdnb dc={pump.LEVEL}
{sweep}
wrdata model_leak_off.txt i(vnode)
.endc
"""


def pump_leak(volts, current_on, current_off, duty):
    """Conductance in S that the fine pump adds at its node in lock, from its current with DN on and off.

    The offset source is always on and the DN source for duty of each period, so the mean current
    into the node is I_off - duty (I_off - I_on). Its fall with the node's voltage is a leak.
    """
    volts = measure._in_order("volts", measure._array("volts", volts, 2))
    on = measure._array("current_on", current_on, len(volts))
    off = measure._array("current_off", current_off, len(volts))
    if len(on) != len(volts) or len(off) != len(volts):
        raise ValueError(f"{len(volts)} voltages against {len(on)} and {len(off)} currents")
    duty = measure._number("duty", duty)
    if not 0 < duty < 1:
        raise ValueError(f"duty {duty} is outside 0 to 1")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("the node voltages must rise")
    if np.any(off - on <= 0):
        raise ValueError("the DN source does not draw current from the node")
    mean = off - duty * (off - on)
    return float(-np.polyfit(volts, mean, 1)[0])


def measure_leak(duty, clock):
    spice.run("model_leak", leak_deck())
    on = spice.read_table(spice.folder() / "model_leak_on.txt")
    off = spice.read_table(spice.folder() / "model_leak_off.txt")
    clock.lap("leak")
    volts = on[next(iter(on))]
    try:
        return pump_leak(volts, on["i(vnode)"], off["i(vnode)"], duty)
    except ValueError as error:
        raise SimulationFailed(f"fine pump leak: {error}") from None


def sweep_phases(kept):
    """The kept phases, falling, behind their lead-in phases."""
    kept = np.asarray(kept, dtype=float)
    if len(kept) < 2 or np.any(np.diff(kept) != -SWEEP_STEP):
        raise ValueError(f"pump phases must fall in steps of {SWEEP_STEP} deg, got {kept.tolist()}")
    return np.concatenate([kept[0] + SWEEP_STEP * np.arange(LEAD_IN, 0, -1), kept])


def measure_pumps(clock, curve=False):
    """Gains and offsets of both pumps from PUMP_PHASES, and with curve the fine pump's mean current at CURVE_PHASES."""
    phases = sweep_phases(CURVE_PHASES if curve else PUMP_PHASES)
    step = pump.FINE_RUN_STEP if curve else pump.STEP
    spice.run("model_pump", pump._deck("model_pump", COARSE_MID, PUMP_CODE, phases, max_step=step))
    table = spice.read_table(spice.folder() / "model_pump.dat")
    clock.lap("pumps")
    fine, coarse = (pump._means(table, column, phases)[LEAD_IN:] for column in ("i(vmeter_f)", "i(vmeter_c)"))
    phases = phases[LEAD_IN:]
    around = np.isin(phases, PUMP_PHASES)
    found = (pump_parameters(phases[around], fine[around], "fine")
             | pump_parameters(phases[around], coarse[around], "coarse"))
    if curve:
        found["fine_pump_curve"] = [[float(phase), float(current)] for phase, current in zip(phases, fine)]
    return found


# OSCILLATOR OF A RUN

def run_fine_gain(fb, ratios, time, vtune_f, vtune_c, k_vc):
    """Fine gain in Hz/V of the oscillator in a run, from its fb edges and the tuning waveforms.

    Each cycle's mean frequency is its ratio over its length, fitted against the cycle's mean
    vtune_f. vtune_c's share is taken off at k_vc first, because the coarse node moves too little
    in a run to be told apart from the fine one.
    """
    fb = measure._in_order("fb", measure._array("fb", fb, 4))
    ratios = measure._array("ratios", ratios, 3)
    if len(ratios) != len(fb) - 1:
        raise ValueError(f"{len(ratios)} ratios for {len(fb) - 1} fb cycles")
    time, fine = measure._waveform(time, vtune_f, ("time", "vtune_f"))
    _, coarse = measure._waveform(time, vtune_c, ("time", "vtune_c"))
    k_vc = measure._number("k_vc", k_vc)
    if fb[0] < time[0] or fb[-1] > time[-1]:
        raise ValueError("the fb edges run past the waveforms")

    lengths = np.diff(fb)
    fine_means = np.array([measure.cycle_means(time, fine, start, length, 1)[0] for start, length in zip(fb, lengths)])
    coarse_means = np.array([measure.cycle_means(time, coarse, start, length, 1)[0]
                             for start, length in zip(fb, lengths)])
    if np.ptp(fine_means) < RUN_GAIN_SPAN_V:
        raise ValueError(f"vtune_f spans only {1e3 * np.ptp(fine_means):.1f} mV over the run")
    slope, _ = np.polyfit(fine_means, ratios / lengths - k_vc * coarse_means, 1)
    return float(slope)


# PARAMETERS

def measure_parameters(clock=None, curve=False):
    """Block figures of this corner as the loop model and the real-number model take them.

    Measured: pump gains, currents and offsets (a sweep of three phases on transistors, with curve
    part of the fine pump's curve from 108 to 0 deg), the fine pump's leak (its current against
    the node's voltage with DN held on and off), K_vf at the bands of both word ends, K_vc over
    0.3 to 1.2 V, the tuning-port loads, the preset voltage and the frequencies of bands 0 and 15
    and of the two in use. Fitted to the .ac run: R_th, C1, R2, C2, Cc, and the leak and the link's
    lag at vtune_c. Interpolated: the other bands. Scaled: K_vc at the upper band. Design values:
    the sensor thresholds.
    """
    import loop as loop_bench       # at call time, because the loop bench imports this module

    clock = clock or Clock()
    params = measure_oscillator(clock)
    loads = loop_bench.tuning_loads(params["band"], FINE_MID, COARSE_MID)
    clock.lap("loads")
    params |= {"c_load_fine_f": loads["fine"], "c_load_coarse_f": loads["coarse"]}
    params |= measure_filters(loads, clock)
    params |= measure_pumps(clock, curve)

    # In lock the DN source is on for the share of each period at which the coarse pump's mean is zero.
    params["g_pump_fine_s"] = measure_leak(params["zero_phase_coarse_deg"] / 360, clock)

    # Bands at the preset, where the real-number model starts each search
    table = band_table(params.pop("measured_bands"))
    params["band_hz"] = [float(hz + params["k_vc_hz_per_v"] * (params["preset_v"] - COARSE_MID)) for hz in table]

    # The offsets already hold this corner's own static phase, so a die's extra shift is zero here.
    params["static_phase_offset_deg"] = 0.0
    params["sensor_trip_deg"] = dict(SENSOR_TRIP_DEG)
    return params


# NOISE AND AREA

def noise_budget(params, clock):
    """Jitter by source at this corner, from the measured device noise shaped by the loop."""
    import noise
    import vco_noise

    sources = noise.circuit_sources(params, clock)
    sources += vco_noise.vco_sources(params, clock)
    try:
        result = budget.worst(params, sources)
        integer = budget.integer_n(params, sources)
    except ValueError as error:
        raise SimulationFailed(f"noise budget: {error}") from None
    clock.lap("budget")
    record = {"corner": spice.corner(), "params": params, "sources": sources, "result": result, "integer_n": integer}
    (spice.folder() / "budget.json").write_text(json.dumps(record, indent=1, default=_plain))
    return budget.figures(result, integer)


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not serialisable")


def ip_area():
    """Estimated area of the whole IP from the drawn cells, the routed logic and the other blocks' devices."""
    import flow

    try:
        return area.estimate(area.drawn_areas(), flow.die_area_um2())
    except area.AreaFailed as error:
        raise SimulationFailed(f"area: {error}") from None


def main():
    clock = Clock()
    params = measure_parameters(clock, curve=spice.corner() == "tt")
    record = {"corner": spice.corner(), "params": params}
    (spice.folder() / "params.json").write_text(json.dumps(record, indent=1, default=_plain))
    found = margins(params)
    clock.lap("model")

    figure("bandwidth_mhz", found["bandwidth_mhz"])
    figure("phase_margin_deg", found["phase_margin_deg"])

    # REAL-NUMBER MODEL
    try:
        cold_start = rnm.cold_start_us(params, spice.folder() / "rnm")
        spur = rnm.frac_spur_dbc(params, spice.folder() / "rnm")
    except rnm.RnmFailed as error:
        raise SimulationFailed(f"real-number model: {error}") from None
    clock.lap("real_number_model")
    figure("cold_start_us", cold_start)
    figure("frac_spur_dbc", spur)
    for case in found["cases"]:
        label = f"n{case['n']:g}_kvc_{case['k_vc_end']}".replace(".", "v")
        figure(f"bandwidth_{label}_mhz", case["bandwidth_mhz"])
        figure(f"phase_margin_{label}_deg", case["phase_margin_deg"])

    # AREA
    estimate = ip_area()
    figure("area_mm2", estimate["area_mm2"])
    for name, um2 in estimate["by_block_um2"].items():
        figure(f"area_{name}_um2", um2)

    # NOISE BUDGET
    # Integrated jitter is specified at typical only, and its device-noise runs would lengthen the
    # bench at every corner that the model's fault reruns.
    if spice.corner() == "tt":
        for name, value in noise_budget(params, clock).items():
            figure(name, value)

    # MEASURED AND FITTED PARAMETERS
    figure("band", params["band"])
    figure("band_upper", params["band_upper"])
    figure("kvf_low_word_mhz_v", params["k_vf_by_n"][0][1] / 1e6)
    figure("kvf_high_word_mhz_v", params["k_vf_by_n"][1][1] / 1e6)
    figure("kvc_mhz_v", params["k_vc_hz_per_v"] / 1e6)
    figure("kvc_low_mhz_v", params["k_vc_range_by_n"][0][1] / 1e6)
    figure("kvc_high_mhz_v", params["k_vc_range_by_n"][0][2] / 1e6)
    figure("band_in_use_ghz", params["band_hz"][params["band"]] / 1e9)
    figure("band_upper_ghz", params["band_hz"][params["band_upper"]] / 1e9)
    figure("load_fine_pf", params["c_load_fine_f"] * 1e12)
    figure("load_coarse_pf", params["c_load_coarse_f"] * 1e12)
    figure("r_thevenin_kohm", params["r_thevenin_ohm"] / 1e3)
    figure("c1_pf", params["c1_f"] * 1e12)
    figure("r2_kohm", params["r2_ohm"] / 1e3)
    figure("c2_pf", params["c2_f"] * 1e12)
    figure("cc_pf", params["cc_f"] * 1e12)
    figure("coarse_leak_ns", params["g_coarse_s"] * 1e9)
    figure("fine_pump_leak_us", params["g_pump_fine_s"] * 1e6)
    figure("coarse_lag_ps", params["tau_coarse_s"] * 1e12)
    figure("fit_error_fine_pct", params["fit_error_fine_pct"])
    figure("fit_error_coarse_pct", params["fit_error_coarse_pct"])
    figure("preset_v", params["preset_v"])
    for path in ("fine", "coarse"):
        figure(f"kpd_{path}_ua_per_rad", params[f"k_pd_{path}_a_per_rad"] * 1e6)
        figure(f"icp_{path}_ua", params[f"i_cp_{path}_a"] * 1e6)
        figure(f"ios_{path}_ua", params[f"i_os_{path}_a"] * 1e6)
        figure(f"zero_phase_{path}_deg", params[f"zero_phase_{path}_deg"])
        figure(f"linearity_{path}_pct", params[f"linearity_{path}_pct"])

    # CPU
    for name, seconds in clock.spent.items():
        figure(f"cpu_{name}_s", seconds, 4)
    figure("cpu_total_s", sum(clock.spent.values()), 4)


if __name__ == "__main__":
    spice.bench_main(main, "model")
