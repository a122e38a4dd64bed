import json
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import flow  # noqa: E402
import measure  # noqa: E402
import sensor  # noqa: E402
import spice  # noqa: E402
from spice import SimulationFailed, figure  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF
NINT = 23
FRAC_WORD = 0x66666
FRAC = FRAC_WORD / 2**20
TARGET_HZ = F_REF * (NINT + FRAC)
TRIM_CODE = 8
RESET_P = 7
DITHER = 1                  # the modulator resets with its dither on
FINE_START = 0.75

START_ERROR_DEG = 20
STATIC_GUESS_DEG = 54
STEP_DEG = 10
PROBE_EDGE = 1e-9
ENABLE_AT = 1.5e-9
LOCK_WINDOW = 50
LOCK_TOLERANCE_DEG = 2
COUNT_TOLERANCE = 0.25
SETTLE_CYCLES = 150
TEN_CYCLES = 10

FIRST_STOP = 34e-9
STEADY_FROM = 20e-9         # the VCO runs up to 1000 ppm fast while the varactor gates' bias settles
DN_MARGIN = 0.4e-9          # the start state is taken this long after the lock cycle's DN pulse

FINE_POINTS = (0.55, 0.75, 0.95)
COARSE_POINTS = (0.3, 0.525, 0.75, 0.975, 1.2)
SETTLE_MAX_STEP = 50e-12
STEPS_PER_VCO_CYCLE = 50
KICK_A = 25e-3

# ngspice cuts trtol from 7 to 1 once a deck holds an XSPICE device, which rejected a quarter of the
# ten-cycle runs' steps at the digital edges. The step is held to 50 a VCO cycle by the maximum
# step anyway, so the runs keep the default trtol. KLU is not used: with the merged fingers it lost
# a varactor node of the early run at 1.3 ns (timestep too small), where the default solver did not.
TRTOL = ".option xtrtol=7"


# VCO MODEL

def fit_vco(band):
    """Least-squares f(vf, vc) = sum a_ij vf^i vc^j, i <= 1 and j <= 3, over the corner's tuning grid."""
    grid = np.asarray(blocks.tuning_grid(band, FINE_POINTS, COARSE_POINTS), float)
    fine, coarse = np.meshgrid(FINE_POINTS, COARSE_POINTS, indexing="ij")
    terms = [(i, j) for i in range(2) for j in range(4)]
    basis = np.stack([fine.ravel() ** i * coarse.ravel() ** j for i, j in terms], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, grid.ravel(), rcond=None)
    residual = basis @ coefficients - grid.ravel()
    return dict(zip(terms, coefficients)), float(np.max(np.abs(residual / grid.ravel())))


def model_frequency(model, vf, vc):
    return sum(value * vf**i * vc**j for (i, j), value in model.items())


def model_expression(model):
    """The fitted frequency in GHz as a B-source expression of the two tuning nodes."""
    return " + ".join(f"({value / 1e9:.9e})*pow(v(vtune_f),{i})*pow(v(vtune_c),{j})" for (i, j), value in model.items())


def solve_coarse(model, vf, target):
    volts = np.linspace(0.2, 1.3, 1101)
    return measure.zero_crossing(volts, np.array([model_frequency(model, vf, vc) for vc in volts]) - target)


def tuning_loads(band, fine, coarse):
    """Small-signal capacitance into vtune_f and vtune_c of the oscillator at its operating point."""
    bands = "\n".join(f"vband{bit} band{bit} 0 {'{vdd}' if (band >> bit) & 1 else 0}" for bit in range(4))
    jobs = []
    for port in ("fine", "coarse"):
        jobs.append((f"load_{port}", f"""* tuning port capacitance
{spice.preamble()}
vdd vdd 0 {{vdd}}
vbg vbg 0 {{vbg}}
xldo vdd vbg vcp 0 ldo
xbias vcp vbg rf rc rs ibias 0 bias
rrf rf vcp 10k
rrc rc vcp 10k
rrs rs vcp 10k
vfine vtune_f 0 dc {fine} ac {1 if port == "fine" else 0}
vcoarse vtune_c 0 dc {coarse} ac {1 if port == "coarse" else 0}
{bands}
vpreset preset 0 0
xvco vtune_f vtune_c band3 band2 band1 band0 outp outn ct vcp vdd 0 ibias preset vco
xcoil outp outn ct coil
{blocks.nodesets("xvco.")}
.option gminsteps=0
.control
set num_threads=1
ac lin 1 1e6 1e6
let load = abs(imag(i(v{port})))/(2*pi*1e6)
print load
.endc
"""))
    found = {}
    for name, (log, _) in spice.run_many(jobs).items():
        values = [line.split("=")[-1] for line in log.split("\n") if line.strip().startswith("load")]
        if not values:
            raise SimulationFailed(f"{name}: no capacitance printed")
        found[name.split("_")[1]] = float(values[-1])
    return found


# CO-SIMULATION

def cosim_files():
    """Copy the co-simulation images into the run folder. ngspice lowers the case of the card's strings."""
    for name in ("settle_divider", "mash_run"):
        built = spice.ROOT / "build" / "cosim" / f"{name}.vvp"
        if not built.exists():
            raise SimulationFailed(f"{built} is missing; run make build first")
        (spice.folder() / f"{name}.vvp").write_bytes(built.read_bytes())


def read_trace(name):
    """Times of fb edges and the p loaded on each, from a modulator trace."""
    path = spice.folder() / name
    if not path.exists():
        raise SimulationFailed(f"{name} was not written")
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    try:
        times, words = zip(*((float(time), int(word)) for time, word in rows))
    except ValueError:
        raise SimulationFailed(f"{name}: unreadable line") from None
    return np.array(times), np.array(words)


def bit_sources(name, value, bits, supply):
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {supply if (value >> bit) & 1 else 0}" for bit in reversed(range(bits)))


REFERENCE = """* REFERENCE
* A 100 ohm source with 100 ps edges stands for the chip's clock buffer.
vref refsrc 0 pulse(0 {{vdd}} {delay:.6e} 100p 100p {high:.6e} {period:.6e})
rref refsrc ref 100"""


# The operating point can leave a PFD flop set, whatever .ic says of its output, and UP would then
# run the fine node to the rail before the first edge. en is held low until at least ENABLE_AT,
# which clears both flops as the logic does when it releases the loop. at=None holds it low.
def enable(at=ENABLE_AT):
    if at is None:
        return "ven en 0 0"
    return f"ven en 0 pwl(0 0 {at:.4e} 0 {at + 100e-12:.4e} {{vdd}})"


def reference(delay):
    return REFERENCE.format(delay=delay, high=T_REF / 2 - 100e-12, period=T_REF)


# SETTLING RUN

def settle_deck(model, loads, start, ref_delay, stop, tag, enable_at=ENABLE_AT):
    probes = "v(ref_in) v(xpath.fb_in) v(vtune_f) v(vtune_c) v(cp) v(vcp) v(dn)"
    return f"""* settling run: pump path on transistors, fitted oscillator and divider
{spice.preamble("pump_path")}
vdd vdd 0 {{vdd}}
vbg vbg 0 {{vbg}}
{enable(enable_at)}
vpreset preset 0 0
{bit_sources("trim", TRIM_CODE, 4, "{vdd}")}
{reference(ref_delay)}

xpath vdd 0 vbg ref fb en preset trim3 trim2 trim1 trim0 cp vtune_f vtune_c up dn qu qd vcp iref_v iref_s ref_in pump_path
rvref iref_v vdd 10k
rsref iref_s vcp 10k

* FITTED OSCILLATOR
* The tuning ports load the filters with the oscillator's own small-signal capacitance.
cvf vtune_f 0 {loads["fine"]:.4e}
cvc vtune_c 0 {loads["coarse"]:.4e}
bfreq fctl 0 v = {model_expression(model)}
aosc fctl vco_clock oscillator
.model oscillator d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* DIVIDER AND MODULATOR
adivider [vco_clock] [fb_d p3_d p2_d p1_d p0_d] divider_model
.model divider_model d_cosim simulation="ivlng" delay=10e-12
+ sim_args=["settle_divider.vvp" "+nint:{NINT}" "+frac:{FRAC_WORD:x}" "+dither:{DITHER}" "+trace:{tag}_trace.txt"]
abridge [fb_d] [fb_model] level_vdd
.model level_vdd dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 input_load=1e-15 t_rise=40e-12 t_fall=40e-12)
xbfb fb_model 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
cw_fb fb 0 30f

{pump_start(start, "xpath.")}
{TRTOL}
.save {probes} i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop:.6e} 0 {SETTLE_MAX_STEP:.3e}
wrdata {tag}.txt {probes} i(vdd)
rusage cputime
.endc
"""


def pump_start(start, path):
    """Tuning nodes at their lock values, with the coarse pump's dump node, which carries 10 pF and would
    otherwise take microseconds to follow cpc."""
    coarse = start["vtune_c"]
    return "\n".join([
        f".ic v(cp)={start['cp']:.4f} v(vtune_f)={start['vtune_f']:.4f} v(vtune_c)={coarse:.4f}",
        f".ic v({path}cpc)={coarse:.4f} v({path}xcpc.dmp)={coarse:.4f}"])


def pfd_edges(table, ref_node, fb_node, vcp_node):
    level = float(np.mean(table[f"v({vcp_node})"])) / 2
    return (measure.crossings(table["time"], table[f"v({ref_node})"], level),
            measure.crossings(table["time"], table[f"v({fb_node})"], level))


def paired(ref, fb):
    """Index of the nearest fb edge for each ref edge that has one within half a period."""
    index = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
    nearest = np.where(np.abs(fb[index - 1] - ref) < np.abs(fb[index] - ref), index - 1, index)
    keep = np.abs(fb[nearest] - ref) < T_REF / 2
    return ref[keep], nearest[keep]


def corrected(ref, fb, offsets, vco_period):
    """Corrected phase of every paired ref edge.

    offsets[k] is the ratio offset y of the cycle that ends at fb edge k of the whole sequence,
    and the fb edges given here are the last len(fb) edges of that sequence.
    """
    ref, nearest = paired(ref, fb)
    if len(ref) < 2 or np.any(np.diff(nearest) != 1) or np.any(np.abs(np.diff(ref) - T_REF) > T_REF / 2):
        raise SimulationFailed("ref and fb edges do not pair one to one, so the loop slipped a cycle")
    phase = measure.phase_deg(ref, fb[nearest], T_REF)
    last = len(offsets) - len(fb) + nearest[-1]
    whole = measure.corrected_phase_deg(np.zeros(last + 1), offsets[: last + 1], FRAC, vco_period, T_REF, centred=True)
    return ref, nearest, phase + whole[last + 1 - len(ref):]


def mash_words(count, nint=NINT, frac_word=FRAC_WORD, dither=DITHER):
    """p loaded on each of the first count fb edges after reset, as rtl/mash111.sv computes it."""
    import model

    return model.budget.mash_sequence(count, nint, frac_word, bool(dither))


def first_edge_shift(cycles, dither=DITHER):
    """Centred modulator phase of the first fb edge of a run of cycles reference cycles from reset."""
    offsets = offsets_of(mash_words(cycles + 1, dither=dither))
    whole = measure.corrected_phase_deg(np.zeros(len(offsets)), offsets, FRAC, 1 / TARGET_HZ, T_REF, centred=True)
    return float(whole[0])


def offsets_of(words):
    """y of each cycle from the p loaded at each fb edge: the p of edge k sets the cycle ending at edge k + 1."""
    return np.concatenate([[RESET_P + 16 - NINT], words[:-1] + 16 - NINT]).astype(float)


def path_delay(table, ref_node, vcp_node, source_delay):
    """Delay from the reference source's edge to the PFD input, from a pass whose only ref edge is at source_delay."""
    level = float(np.mean(table[f"v({vcp_node})"])) / 2
    edges = measure.crossings(table["time"], table[f"v({ref_node})"], level)
    if not len(edges):
        raise SimulationFailed("first pass: the reference edge never reached the PFD")
    return float(edges[0] - source_delay)


def settle(model, loads, start):
    """Short pass for the first fb edge, then the settling run with a 20 degree start error."""
    _, first_seconds = spice.run("settle_first", settle_deck(model, loads, start, PROBE_EDGE, 20e-9, "settle_first"))
    table = spice.read_table(spice.folder() / "settle_first.txt")
    _, fb = pfd_edges(table, "ref_in", "xpath.fb_in", "vcp")
    fb = fb[fb > PROBE_EDGE + T_REF / 2]
    if not len(fb):
        raise SimulationFailed("settling run: no fb edge in the first pass")
    lag = path_delay(table, "ref_in", "vcp", PROBE_EDGE)
    # The first compared edge lands START_ERROR_DEG from STATIC_GUESS_DEG in corrected phase, so the
    # modulator's own phase at that edge is taken off the raw lead.
    lead = STATIC_GUESS_DEG + START_ERROR_DEG - first_edge_shift(SETTLE_CYCLES)
    ref_delay = fb[0] + lead / 360 * T_REF - lag
    stop = ref_delay + (SETTLE_CYCLES + 0.6) * T_REF
    rise, cp = sawtooth_start(table, fb[0], start["cp"])
    deck = settle_deck(model, loads, start | {"cp": cp}, ref_delay, stop, "settle", rise)
    _, seconds = spice.run("settle", deck)
    history = settle_history()
    counts = model_counts(model, history["table"], history["fb"])
    return history | {"seconds": first_seconds + seconds, "count_error": float(np.max(np.abs(counts - (16 + history["words"][:-1]))))}


def sawtooth_start(table, first_fb, mean):
    """(en rise, cp at the start) that make cp reach the first fb edge as a lock cycle would.

    In lock the offset alone charges cp from the end of each DN pulse to the next fb edge, and cp
    swings about its mean. The slope and the DN pulse's reset delay come from the first pass, in
    which en rises at ENABLE_AT and the first DN pulse runs from the first fb edge to the next ref
    edge. Starting cp at its mean instead left about 0.6 pC too much on the fine filter.
    """
    time, cp = table["time"], table["v(cp)"]
    level = float(np.mean(table["v(vcp)"])) / 2
    charging = (time > ENABLE_AT + 0.5e-9) & (time < first_fb - 0.3e-9)
    if np.count_nonzero(charging) < 10:
        raise SimulationFailed("first pass: too short a stretch before the first fb edge to read the offset's slope")
    slope = np.polyfit(time[charging], cp[charging], 1)[0]
    if slope <= 0:
        raise SimulationFailed(f"first pass: cp falls at {slope * 1e-6:.3g} mV/ns with the offset alone")
    ref = measure.crossings(time, table["v(ref_in)"], level)
    ref = ref[ref > first_fb]
    if not len(ref):
        raise SimulationFailed("first pass: no ref edge after the first fb edge")
    reset = falling_after(time, table["v(dn)"], level, ref[0]) - ref[0]
    charge = T_REF * (1 - STATIC_GUESS_DEG / 360) - reset
    rise = max(ENABLE_AT, first_fb - charge)
    return rise, mean - slope * (first_fb - rise) / 2


def settle_history():
    """Edges, corrected phases and modulator words of the settling run in the bench folder."""
    table = spice.read_table(spice.folder() / "settle.txt")
    _, words = read_trace("settle_trace.txt")
    ref, fb = pfd_edges(table, "ref_in", "xpath.fb_in", "vcp")
    if abs(len(fb) - len(words)) > 1:
        raise SimulationFailed(f"settling run: {len(fb)} fb edges at the PFD but {len(words)} in the modulator trace")
    edges = min(len(fb), len(words))
    fb, words = fb[:edges], words[:edges]
    offsets = offsets_of(words)
    ref, nearest, phase = corrected(ref, fb, offsets, 1 / TARGET_HZ)
    return {"table": table, "ref": ref, "fb": fb, "phase": phase, "offsets": offsets, "words": words,
            "nearest": nearest}


def model_counts(model, table, fb):
    """Oscillator cycles between fb edges, from the fitted frequency integrated over the run."""
    time = table["time"]
    frequency = model_frequency(model, table["v(vtune_f)"], table["v(vtune_c)"])
    cycles = np.concatenate(([0.0], np.cumsum(np.diff(time) * (frequency[1:] + frequency[:-1]) / 2)))
    return np.diff(np.interp(fb, time, cycles))


# START IN LOCK
# A ten-cycle run continues the settling run as if the settling run had gone on: its first compared
# ref edge stands for the settling run's next one, so run time t maps to settling time t + shift.

def falling_after(time, wave, level, moment):
    edges = measure.crossings(time, wave, level, rising=False)
    later = edges[edges > moment]
    if not len(later):
        raise SimulationFailed(f"no falling edge after {moment:.6g} s")
    return float(later[0])


def start_timing(history, first_fb, lead_deg):
    """(en rise in the run, shift to settling time) for a run whose first fb edge leads its ref edge by lead_deg.

    The pumps are off until en rises, so en must rise where the lock cycle has only the offsets
    running, DN_MARGIN after the DN pulse that ends the settling run.
    """
    table, last = history["table"], history["ref"][-1]
    level = float(np.mean(table["v(vcp)"])) / 2
    dn_end = falling_after(table["time"], table["v(dn)"], level, last)
    shift = last + T_REF - (first_fb + lead_deg / 360 * T_REF)
    rise = max(ENABLE_AT, dn_end + DN_MARGIN - shift)
    if rise + shift > table["time"][-1]:
        raise SimulationFailed("the start state lies after the end of the settling run")
    if rise > first_fb - 1e-9:
        raise SimulationFailed(f"en would rise at {rise * 1e9:.2f} ns, too close to the first fb edge at "
                               f"{first_fb * 1e9:.2f} ns")
    return rise, shift


def lock_state(history, moment, scale=1.0, names=("cp", "vtune_f", "vtune_c")):
    """Node voltages of the settling run at moment, with the offsets' sawtooth scaled by scale.

    The sawtooth is the mean shape of the last LOCK_WINDOW cycles less their mean, taken at the
    same time after each ref edge. scale is the offset current of the run's trim code over that of
    the settling run's.
    """
    table, ref = history["table"], history["ref"]
    time = table["time"]
    if len(ref) < LOCK_WINDOW + 1 or not ref[-1] <= moment <= time[-1]:
        raise SimulationFailed("the start state must lie in the settling run's last cycle")
    window = ref[-LOCK_WINDOW - 1:-1]
    state = {}
    for name in names:
        wave = table[f"v({name})"]
        mean = float(np.mean(measure.cycle_means(time, wave, window[0], T_REF, LOCK_WINDOW)))
        shape = float(np.mean(np.interp(window + moment - ref[-1], time, wave))) - mean
        state[name] = float(np.interp(moment, time, wave)) + (scale - 1) * shape
    return state


def offset_scale(code, settled_code=TRIM_CODE):
    """Offset current at code over that at settled_code, from the trim law I_os (0.75 + code / 32)."""
    for value in (code, settled_code):
        measure._count("code", value)
        if value > 15:
            raise ValueError(f"trim code {value} is outside 0 to 15")
    return (0.75 + code / 32) / (0.75 + settled_code / 32)


# OSCILLATOR FREQUENCY IN THE CORE

def model_ratio(model, table, edges, start, stop=np.inf):
    """Transistor VCO cycles over the fitted model's, less one, between clock edges from start to stop.

    The divider's first cell loads alternate clock edges differently, so the count is kept to an
    even number of periods.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) % 2 == 0:
        edges = edges[:-1]
    if len(edges) < 9:
        raise SimulationFailed(f"{len(edges)} clock edges from {start * 1e9:.1f} ns, at least 9 needed")
    cycles = model_counts(model, table, edges[[0, -1]])[0]
    return float((len(edges) - 1) / cycles - 1)


def coarse_for(model, fine, ratio, target=TARGET_HZ):
    """vtune_c at which the transistor VCO, ratio above the model, runs at target."""
    return solve_coarse(model, fine, target / (1 + ratio))


def ppm_error(model, fine, coarse, ratio, target=TARGET_HZ):
    return 1e6 * (model_frequency(model, fine, coarse) * (1 + ratio) / target - 1)


def window_frequency(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise SimulationFailed(f"{len(inside)} clock edges from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return float((len(inside) - 1) / (inside[-1] - inside[0]))


def core_fine_gain(early, late, coarse_gain):
    """K_vf of the transistor VCO from two runs' frequencies, after the coarse node's own share."""
    fine = late["window_vtune_f"] - early["window_vtune_f"]
    if abs(fine) < 1e-4:
        raise SimulationFailed(f"the two runs' mean vtune_f differ by only {fine * 1e3:.3f} mV")
    coarse = coarse_gain * (late["window_vtune_c"] - early["window_vtune_c"])
    return (late["window_hz"] - early["window_hz"] - coarse) / fine


def coarse_slope(model, fine, coarse):
    return sum(j * value * fine**i * coarse ** (j - 1) for (i, j), value in model.items() if j > 0)


# STEP MEASUREMENTS

def predicted_drift(half, step_deg, error):
    """Fine-node move over the runs that a VCO frequency error predicts.

    half[k] is (late - early) / 2 of the fine node in cycle k, the response to a step of step_deg
    that delays fb. A fractional error, positive when the VCO is fast, advances fb by error * 360
    degrees each cycle, a step of the opposite sense at every compared edge after the first.
    """
    half = measure._array("half", half, 2)
    step = measure._number("step_deg", step_deg)
    if step == 0:
        raise ValueError("step_deg must not be zero")
    per_cycle = -measure._number("error", error) * 360 / step
    return float(per_cycle * np.sum(half[:-1]))


def pulse_sums(run):
    """Sums of raw PFD phase and of its quantisation part over the pulses inside the node move.

    The move is the last cycle mean less the first, from the first compared ref edge, so it holds
    the pulses that end at ref edges 1 to cycles - 1.
    """
    cycles = len(run["fine"])
    return float(np.sum(run["raw"][1:cycles])), float(np.sum(run["quantisation"][1:cycles]))


def coarse_charge_gain(early, late):
    """Coarse move per degree of raw PFD phase in the pulses, from the two runs (V/deg, negative)."""
    raw_early, _ = pulse_sums(early)
    raw_late, _ = pulse_sums(late)
    if abs(raw_late - raw_early) < 1:
        raise SimulationFailed("the early and late runs' pulses differ by under a degree in all")
    return (late["coarse_move"] - early["coarse_move"]) / (raw_late - raw_early)


def modulator_free_move(run, gain):
    """Coarse move less the modulator's charge, I_cp2 times the quantisation time, at the measured gain."""
    _, quantisation = pulse_sums(run)
    return run["coarse_move"] - gain * quantisation


def static_phase(early, late):
    """Corrected phase at which the coarse pump's mean current is zero, from the two runs."""
    gain = coarse_charge_gain(early, late)
    phases = [float(np.mean(run["corrected"][1:len(run["fine"])])) for run in (early, late)]
    moves = [modulator_free_move(run, gain) for run in (early, late)]
    return measure.zero_crossing(phases, moves), gain


def agreement_pct(measured, model, scale):
    """Largest difference of measured from model as a percentage of scale."""
    measured = measure._array("measured", measured)
    model = measure._array("model", model)
    if len(measured) != len(model):
        raise ValueError(f"{len(measured)} measured values against {len(model)} from the model")
    scale = measure._number("scale", scale)
    if scale == 0:
        raise ValueError("scale must not be zero")
    return float(100 * np.max(np.abs(measured - model)) / abs(scale))


def cycle_means_of(function, cycles, points=40):
    """Means of function(t) over cycles reference cycles from t = 0."""
    times = np.linspace(0, cycles * T_REF, cycles * points + 1)
    values = np.asarray(function(times), dtype=float)
    return measure.cycle_means(times, values, 0.0, T_REF, cycles)


# TEN-CYCLE RUNS

def core_deck(band, start, chain, ref_delay, stop, advance, tag, code=TRIM_CODE, enable_at=ENABLE_AT):
    probes = ("v(xcore.ref_in) v(xcore.xpath.fb_in) v(xcore.clk) v(xcore.vcp) v(vtune_f) v(vtune_c) v(cp) "
              "v(clk_out)")
    return f"""* ten-cycle run on transistors
{spice.preamble("pump_path", "divider", "pll_core")}
vdd vdd 0 {{vdd}}
vbg vbg 0 {{vbg}}
{enable(enable_at)}
vpreset preset 0 0
{bit_sources("trim", code, 4, "{vdd}")}
{bit_sources("band", band, 4, "{vdd}")}
vtap1 tap1 0 0
vtap0 tap0 0 0
{reference(ref_delay)}

xcore vdd 0 vbg ref en preset trim3 trim2 trim1 trim0 band3 band2 band1 band0 p3 p2 p1 p0 tap1 tap0 fb_logic trip clk_out cp vtune_f vtune_c pll_core

* SPINE LOAD
cspine_near clk_out 0 0.2p
rspine clk_out spine_far 150
cspine_far spine_far 0 0.8p

* MODULATOR
afb [fb_logic] [fb_d] level_in
.model level_in adc_bridge(in_low={{0.3*vdd}} in_high={{0.7*vdd}} rise_delay=1e-12 fall_delay=1e-12)
amodulator [fb_d] [p3_d p2_d p1_d p0_d] modulator
.model modulator d_cosim simulation="ivlng" delay={flow.clock_to_p_s():.4e}
+ sim_args=["mash_run.vvp" "+nint:{NINT}" "+frac:{FRAC_WORD:x}" "+dither:{DITHER}" "+advance:{advance}" "+trace:{tag}_trace.txt"]
abits [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] level_vdd
.model level_vdd dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 input_load=1e-15 t_rise=40e-12 t_fall=40e-12)

* START IN LOCK
* The varactor gates start at their taps and the sources step, because a gmin search can drive the
* kit varactor's cosh() out of range.
{blocks.nodesets("xcore.xvco.")}
.option gminsteps=0
{pump_start(start, "xcore.xpath.")}
* The coil shorts outp and outn at the operating point, and ngspice cannot set the kit MOSFETs'
* body nodes for a uic start, so the tank cannot start at a peak. A charge of about C times the
* swing across the tank starts it within about 2 ns of its settled swing instead.
ikick xcore.outn xcore.outp pulse(0 {KICK_A:g} 20p 10p 10p 80p 1)
{chain}
{TRTOL}

.save {probes} i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {1 / TARGET_HZ / STEPS_PER_VCO_CYCLE:.3e}
wrdata {tag}.txt {probes} i(vdd)
rusage cputime
.endc
"""


def first_pass(model, band, chain, still):
    """Core run with en held low from still tuning nodes, beside the settling run.

    It gives the first fb edge, the reference path's delay, the transistor VCO's frequency over the
    fitted model's, and how far the fine varactor's rectified swing lifts vtune_f above cp.
    """
    _, seconds = spice.run("core_first", core_deck(band, still, chain, PROBE_EDGE, FIRST_STOP, 0, "core_first",
                                                   enable_at=None))
    table = spice.read_table(spice.folder() / "core_first.txt")
    _, fb = pfd_edges(table, "xcore.ref_in", "xcore.xpath.fb_in", "xcore.vcp")
    if not len(fb):
        raise SimulationFailed("core_first: no fb edge in the first pass")
    clock = measure.crossings(table["time"], table["v(xcore.clk)"], spice.vdd() / 2)
    steady = table["time"] >= STEADY_FROM
    return {"fb": float(fb[0]), "lag": path_delay(table, "xcore.ref_in", "xcore.vcp", PROBE_EDGE),
            "still": still, "seconds": seconds, "ratio": model_ratio(model, table, clock, STEADY_FROM),
            "rectified": float(np.mean(table["v(vtune_f)"][steady] - table["v(cp)"][steady]))}


def shifted_first_fb(first_fb, passed_hz, run_hz, word, ratio):
    """First fb edge of a run from that of the first pass, which ran at passed_hz with the modulator reset.

    The divider's first cycle counts 16 + p clock edges of the p at the start, RESET_P in the first
    pass and word in the runs, and every edge moves with the model frequency.
    """
    return first_fb * passed_hz / run_hz + (word - RESET_P) / (run_hz * (1 + ratio))


def ten_cycles(model, band, chain, history, code, centre, first):
    """Early and late runs side by side, started in lock at the corrected frequency.

    centre is the expected static phase at code. first is the long first pass run beside the
    settling run, whose frequency ratio and rectified offset set the start.
    """
    advance = len(history["words"])
    if history["nearest"][-1] != len(history["fb"]) - 1:
        raise SimulationFailed("the settling run's last fb edge has no ref edge, so the runs cannot continue it")

    # START FREQUENCY
    # In the core the fine varactor rectifies the tank swing and holds vtune_f above cp.
    fine = history["lock"]["vtune_f"] + first["rectified"]
    coarse = coarse_for(model, fine, first["ratio"])

    passed = model_frequency(model, first["still"]["vtune_f"], first["still"]["vtune_c"])
    first_fb = shifted_first_fb(first["fb"], passed, model_frequency(model, fine, coarse), history["words"][-1],
                                first["ratio"])

    # START STATE
    lead = centre - first_edge_quantisation(history)
    rise, shift = start_timing(history, first_fb, lead)
    state = lock_state(history, rise + shift, offset_scale(code))
    start = state | {"vtune_f": state["vtune_f"] + first["rectified"],
                     "vtune_c": state["vtune_c"] + coarse - history["lock"]["vtune_c"]}

    # EARLY AND LATE
    # The first compared ref edge trails the first fb edge by the expected static phase plus or minus the step.
    jobs = []
    for name, sign in (("early", 1), ("late", -1)):
        delay = first_fb + (lead + sign * STEP_DEG) / 360 * T_REF - first["lag"]
        stop = delay + (TEN_CYCLES + 0.6) * T_REF
        jobs.append((f"core_{name}", core_deck(band, start, chain, delay, stop, advance, f"core_{name}", code, rise)))
    done = spice.run_many(jobs)
    results = {"start": start, "fine": fine, "coarse": coarse, "enable_at": rise}
    for name in ("early", "late"):
        results[name] = judge_run(f"core_{name}", history, model)
        results[f"cpu_{name}_s"] = done[f"core_{name}"][1]
    return results


def first_edge_quantisation(history):
    """Modulator phase of the fb edge that follows the settling run's sequence, centred on that sequence."""
    offsets = np.concatenate([history["offsets"], [history["words"][-1] + 16 - NINT]])
    whole = measure.corrected_phase_deg(np.zeros(len(offsets)), offsets, FRAC, 1 / TARGET_HZ, T_REF, centred=True)
    return float(whole[-1])


def judge_run(tag, history, model):
    """Counts, corrected phases and tuning-node moves of one ten-cycle run."""
    table = spice.read_table(spice.folder() / f"{tag}.txt")
    _, words = read_trace(f"{tag}_trace.txt")
    time = table["time"]
    ref, fb = pfd_edges(table, "xcore.ref_in", "xcore.xpath.fb_in", "xcore.vcp")
    clock = measure.crossings(time, table["v(xcore.clk)"], spice.vdd() / 2)
    if len(fb) < TEN_CYCLES or len(words) < len(fb) - 1:
        raise SimulationFailed(f"{tag}: {len(fb)} fb edges and {len(words)} trace lines, {TEN_CYCLES} cycles expected")

    # Every cycle between transistor fb edges must hold 16 + p VCO edges, p as loaded on the edge before.
    last_settle = history["words"][-1]
    loaded = np.concatenate([[last_settle], words])
    counts_ok, bad = counts_right(clock, fb, 16 + loaded[1: len(fb)])

    offsets = np.concatenate([history["offsets"], offsets_continued(last_settle, words, len(fb))])
    ref, nearest, phase = corrected(ref, fb, offsets, 1 / TARGET_HZ)
    raw = measure.phase_deg(ref, fb[nearest], T_REF)

    # Node moves over the compared cycles, as cycle means from the first compared ref edge.
    cycles = len(ref) - 1
    fine = measure.cycle_means(time, table["v(vtune_f)"], ref[0], T_REF, cycles)
    coarse = measure.cycle_means(time, table["v(vtune_c)"], ref[0], T_REF, cycles)
    current = measure.cycle_means(time, table["i(vdd)"], ref[0], T_REF, cycles)
    vco_hz = (len(clock) - 1) / (clock[-1] - clock[0])
    stop = ref[0] + cycles * T_REF
    return {
        "counts_ok": counts_ok, "bad_cycle": bad, "phase": float(np.mean(phase)), "first_phase": float(phase[0]),
        "fine_move": float(fine[-1] - fine[0]), "coarse_move": float(coarse[-1] - coarse[0]),
        "power_w": float(-np.mean(current) * spice.vdd()), "vco_hz": vco_hz,
        "vtune_f": float(np.mean(fine)), "vtune_c": float(np.mean(coarse)),
        "fine": fine, "coarse": coarse, "corrected": phase, "raw": raw, "quantisation": raw - phase,
        "window_hz": window_frequency(clock, ref[0], stop),
        "window_vtune_f": float(np.mean(fine)), "window_vtune_c": float(np.mean(coarse)),
        "ratio": model_ratio(model, table, clock, STEADY_FROM),
    }


def launched_counts(clock, fb):
    """VCO edges between the clock edges that launch each pair of successive fb edges.

    The divider's delay from its clock to fb is close to one VCO period, so an fb edge can land
    within picoseconds of a clock edge on either side, and counting the clock edges between fb
    crossings then reads alternate cycles one long and one short. Each fb edge is traced back by
    the delay's part within a period instead, the circular mean over the run, to the nearest
    clock edge.
    """
    clock = measure._in_order("clock", measure._array("clock", clock, 3))
    fb = measure._in_order("fb", measure._array("fb", fb, 2))
    if fb[0] <= clock[0] or fb[-1] > clock[-1]:
        raise ValueError("every fb edge must lie inside the clock edges")
    period = float(np.median(np.diff(clock)))
    before = np.searchsorted(clock, fb, side="right") - 1
    angle = 2 * np.pi * (fb - clock[before]) / period
    delay = np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi) * period / (2 * np.pi)
    target = fb - delay
    right = np.searchsorted(clock, target).clip(1, len(clock) - 1)
    launched = np.where(target - clock[right - 1] < clock[right] - target, right - 1, right)
    return np.diff(launched)


def counts_right(clock, fb, ratios):
    """(True, None) when every cycle counts its ratio from the launching clock edges, else (False, first bad)."""
    counts = launched_counts(clock, fb)
    ratios = measure._array("ratios", ratios)
    if len(ratios) != len(counts):
        raise ValueError(f"{len(ratios)} ratios for {len(counts)} fb cycles")
    bad = np.flatnonzero(counts != ratios)
    return (True, None) if len(bad) == 0 else (False, int(bad[0]))


def offsets_continued(last_settle, words, edges):
    """y of the cycles that end at each transistor fb edge."""
    loaded = np.concatenate([[last_settle], words])
    return (loaded[:edges] + 16 - NINT).astype(float)


# BENCH

def trim_zero(code):
    """Coarse pump's zero-current phase at code and the PFD's skew, as the trim bench reads them."""
    import trim

    found, skew, _ = trim.zero_phase(code, trim.expected_phase(code) + np.array(trim.CODE_OFFSETS), f"trim_code{code}")
    return found.zero_deg, skew


def trim_sensor_and_low():
    """Sensor trips on the die and the lower trim code's zero-current phase."""
    import trim

    trips, _, _ = sensor.trip_phases(None, trim.SENSOR_SPAN, trim.SENSOR_RATE, name="trim_sensor", die=True)
    return trips, trim_zero(trim.MEASURED_CODES[0])


def trim_choice(trips, low, high):
    """Trim code and cal_fail from the trim logic on the figures, with the trim gain.

    The sensor's trips are corrected by the PFD's skew, as the trim bench does.
    """
    import trim

    codes = trim.MEASURED_CODES
    zero = {codes[0]: low[0], codes[1]: high[0]}
    skew = float(np.mean(np.concatenate([low[1], high[1]])))
    on_die = {tap: trips[tap] - skew for tap in trim.TAPS}
    code, cal_fail = trim.choose_code(zero, on_die)
    return {"code": code, "cal_fail": cal_fail, "gain_deg": trim_gain(zero), "zero": zero, "trips": on_die}


def trim_gain(zero_by_code):
    """Static phase per trim code from the zero-current phases at two codes."""
    if not isinstance(zero_by_code, dict) or len(zero_by_code) != 2:
        raise ValueError(f"two codes and their phases are needed, got {zero_by_code!r}")
    (low, phase_low), (high, phase_high) = sorted(zero_by_code.items())
    if low == high:
        raise ValueError("the two codes are the same")
    return (measure._number("phase", phase_high) - measure._number("phase", phase_low)) / (high - low)


def model_parameters():
    import model as model_bench

    return model_bench, model_bench.measure_parameters()


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def settle_agreement(history, phase_step, params, offsets=None):
    """Settling run's corrected phase against the model's step response, as a % of the step.

    offsets holds vtune_f and vtune_c at the start less their lock values, because the settling
    run starts from preset voltages rather than in lock.
    """
    import model as model_bench

    phase, ref, fb = history["phase"], history["ref"], history["fb"]
    final = float(np.mean(phase[-LOCK_WINDOW:]))
    step = float(phase[0] - final)

    # The run's oscillator is the surface fitted over 0.55 to 0.95 V of vtune_f, whose fine gain is
    # that span's chord, several per cent under the vco bench's slope over 0.1 V either side. The
    # model takes the gain of the run's own oscillator, read back from its fb periods.
    table = history["table"]
    try:
        gain = model_bench.run_fine_gain(fb, NINT + history["offsets"][1:len(fb)], table["time"],
                                         table["v(vtune_f)"], table["v(vtune_c)"], params["k_vc_hz_per_v"])
    except ValueError as error:
        raise SimulationFailed(f"settling run's oscillator gain: {error}") from None
    params = {key: value for key, value in params.items() if key != "k_vf_by_n"} | {"k_vf_hz_per_v": gain}

    # The pumps see the raw phase, which the modulator's ratio steps move by up to 30 degrees from
    # one cycle to the next. The model's pumps take the same steps, the delay of fb that the
    # corrected phase adds back.
    modulator = phase - measure.phase_deg(ref, fb[history["nearest"]], T_REF)

    # A lead of fb is a reference step of the opposite sign in the model. The transistor's final
    # phase is known only as the mean of its last LOCK_WINDOW cycles, where the dual-path tail has
    # not yet died out, so the model is taken from the mean of the same cycles, and its step is the
    # one that starts it from the same deviation.
    times = ref - ref[0]
    unit = -np.asarray(phase_step(params, times, -1.0, NINT + FRAC))
    start = -np.asarray(phase_step(params, times, 0.0, NINT + FRAC, start=offsets))
    ripple = -np.asarray(phase_step(params, times, 0.0, NINT + FRAC, modulator_deg=modulator))
    unit_tail, start_tail, ripple_tail = (float(np.mean(wave[-LOCK_WINDOW:])) for wave in (unit, start, ripple))
    model_step = (step - start[0] - ripple[0] + start_tail + ripple_tail) / (1 - unit_tail)
    model = model_step * unit + start + ripple
    model_deviation = model - float(np.mean(model[-LOCK_WINDOW:]))
    return agreement_pct(phase - final, model_deviation, step), step, model_deviation


def ten_cycle_agreement(early, late, fine_node_step, params):
    """(late - early) / 2 of the fine node in each cycle against the model's, as a % of the model's largest."""
    cycles = min(len(early["fine"]), len(late["fine"]))
    half = (late["fine"][:cycles] - early["fine"][:cycles]) / 2
    step = (early["first_phase"] - late["first_phase"]) / 2
    model = cycle_means_of(lambda times: fine_node_step(params, times, step, NINT + FRAC), cycles)
    return agreement_pct(half, model, np.max(np.abs(model))), half, step, model


def save_columns(name, **columns):
    """Columns for plots and for reading a failed comparison, in the bench folder."""
    rows = np.column_stack([np.asarray(values, dtype=float) for values in columns.values()])
    np.savetxt(spice.folder() / name, rows, header=" ".join(columns), comments="")


def main():
    import trim

    cosim_files()
    started = children_cpu()

    # OSCILLATOR FIT
    band = blocks.band_for(TARGET_HZ)
    model, fit_error = fit_vco(band)
    vtune_c = solve_coarse(model, FINE_START, TARGET_HZ)
    loads = tuning_loads(band, FINE_START, vtune_c)
    start = {"cp": FINE_START, "vtune_f": FINE_START, "vtune_c": vtune_c}
    chain, _, _ = blocks.initial_state("xcore.xdiv", 0.25, TARGET_HZ)
    fitted = children_cpu()

    # SETTLING RUN, FIRST PASS, MODEL AND TRIM FIGURES
    # One ngspice process at a time, because signoff gives the bench one core.
    history = settle(model, loads, start)
    first = first_pass(model, band, chain, start)
    first_at = children_cpu()
    model_bench, params = model_parameters()
    model_at = children_cpu()
    trips, low = trim_sensor_and_low()
    high = trim_zero(trim.MEASURED_CODES[1])
    trimmed = trim_choice(trips, low, high)
    trimmed_at = children_cpu()

    table, ref = history["table"], history["ref"]
    settled = measure.settled(history["phase"], LOCK_TOLERANCE_DEG, LOCK_WINDOW)
    window = history["phase"][-LOCK_WINDOW:]
    last = ref[-LOCK_WINDOW - 1]
    ending = {name: float(np.mean(measure.cycle_means(table["time"], table[f"v({name})"], last, T_REF, LOCK_WINDOW)))
              for name in ("cp", "vtune_f", "vtune_c")}
    history["lock"] = ending

    # TEN-CYCLE RUNS AT THE TRIMMED CODE
    code = trimmed["code"]
    centre = float(np.mean(window)) + trimmed["gain_deg"] * (code - TRIM_CODE)
    runs = ten_cycles(model, band, chain, history, code, centre, first)
    early, late = runs["early"], runs["late"]
    half_move = (late["fine_move"] - early["fine_move"]) / 2
    common_move = (late["fine_move"] + early["fine_move"]) / 2
    signs_ok = half_move > 0
    static, coarse_gain = static_phase(early, late)
    untrimmed = static + trimmed["gain_deg"] * (TRIM_CODE - code)
    counted = history["count_error"] < COUNT_TOLERANCE
    locked = settled and counted and early["counts_ok"] and late["counts_ok"] and signs_ok
    model_hz = model_frequency(model, early["vtune_f"], early["vtune_c"])
    # The runs' own ratio to the model, averaged so that the fine node's equal and opposite moves cancel
    run_ratio = (early["ratio"] + late["ratio"]) / 2
    start_error_ppm = ppm_error(model, runs["fine"], runs["coarse"], run_ratio)

    # MODEL AGREEMENT
    (spice.folder() / "model_parameters.json").write_text(json.dumps(params, indent=1, default=float))
    offsets = {name: start[name] - ending[name] for name in ("vtune_f", "vtune_c")}
    settle_error, settle_step, settle_model = settle_agreement(history, model_bench.phase_step, params, offsets)
    ten_error, half, step, ten_model = ten_cycle_agreement(early, late, model_bench.fine_node_step, params)
    save_columns("settle_model.txt", time=ref - ref[0], measured=history["phase"] - np.mean(window), model=settle_model)
    save_columns("ten_cycle_model.txt", cycle=np.arange(len(half)), measured=half, model=ten_model)
    drift = predicted_drift(half, step, start_error_ppm / 1e6)
    core_gain = core_fine_gain(early, late, coarse_slope(model, early["window_vtune_f"], early["window_vtune_c"]))

    # FIGURES
    figure("locked", 1 if locked else 0)
    figure("static_phase_deg", static)
    figure("untrimmed_phase_deg", untrimmed)
    figure("power_mw", 1e3 * (early["power_w"] + late["power_w"]) / 2)
    figure("model_error_pct", measure.worst({"settle": settle_error, "ten_cycle": ten_error})[1])
    figure("settled", 1 if settled else 0)
    figure("settle_phase_deg", float(np.mean(window)))
    figure("settle_spread_deg", float(np.max(np.abs(window - np.mean(window)))))
    figure("settle_cycles", len(ref))
    figure("settle_count_error_cycles", history["count_error"])
    figure("band", band)
    figure("fit_error_pct", 100 * fit_error)
    figure("vco_fit_error_ppm", 1e6 * (early["vco_hz"] / model_hz - 1))
    figure("first_ratio_ppm", 1e6 * first["ratio"])
    figure("run_ratio_ppm", 1e6 * run_ratio)
    figure("rectified_fine_mv", 1e3 * first["rectified"])
    figure("start_error_ppm", start_error_ppm)
    figure("start_coarse_shift_mv", 1e3 * (runs["start"]["vtune_c"] - ending["vtune_c"]))
    figure("start_fine_v", runs["start"]["vtune_f"])
    figure("start_cp_v", runs["start"]["cp"])
    figure("enable_at_ns", 1e9 * runs["enable_at"])
    figure("counts_ok", 1 if early["counts_ok"] and late["counts_ok"] else 0)
    figure("signs_ok", 1 if signs_ok else 0)
    figure("half_fine_move_mv", 1e3 * half_move)
    figure("common_fine_move_mv", 1e3 * common_move)
    figure("drift_fine_move_mv", 1e3 * drift)
    figure("early_first_phase_deg", early["first_phase"])
    figure("late_first_phase_deg", late["first_phase"])
    figure("early_fine_move_mv", 1e3 * early["fine_move"])
    figure("late_fine_move_mv", 1e3 * late["fine_move"])
    figure("early_coarse_move_mv", 1e3 * early["coarse_move"])
    figure("late_coarse_move_mv", 1e3 * late["coarse_move"])
    figure("early_coarse_free_mv", 1e3 * modulator_free_move(early, coarse_gain))
    figure("late_coarse_free_mv", 1e3 * modulator_free_move(late, coarse_gain))
    figure("coarse_gain_uv_per_deg", 1e6 * coarse_gain)
    figure("settle_model_error_pct", settle_error)
    figure("settle_step_deg", settle_step)
    figure("settle_start_fine_mv", 1e3 * offsets["vtune_f"])
    figure("settle_start_coarse_mv", 1e3 * offsets["vtune_c"])
    figure("ten_cycle_model_error_pct", ten_error)
    figure("k_vf_core_mhz_per_v", core_gain / 1e6)
    figure("k_vf_bench_mhz_per_v", params["k_vf_hz_per_v"] / 1e6)
    figure("trim_code", code)
    figure("cal_fail", trimmed["cal_fail"])
    figure("trim_gain_deg_per_code", trimmed["gain_deg"])
    figure("lock_vtune_f_v", ending["vtune_f"])
    figure("lock_vtune_c_v", ending["vtune_c"])
    figure("cpu_fit_s", fitted - started)
    figure("cpu_settle_s", history["seconds"])
    figure("cpu_first_s", first["seconds"])
    figure("cpu_model_s", model_at - first_at)
    figure("cpu_trim_s", trimmed_at - model_at)
    figure("cpu_early_s", runs["cpu_early_s"])
    figure("cpu_late_s", runs["cpu_late_s"])
    figure("cpu_total_s", children_cpu() - started)


if __name__ == "__main__":
    spice.bench_main(main, "loop")
