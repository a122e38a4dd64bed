import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from spice import SimulationFailed, figure  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF
NINT = 23
FRAC_WORD = 0x66666
FRAC = FRAC_WORD / 2**20
TARGET_HZ = F_REF * (NINT + FRAC)
TRIM_CODE = 8
RESET_P = 7
FINE_START = 0.75

START_ERROR_DEG = 20
STATIC_GUESS_DEG = 54
STEP_DEG = 10
PROBE_EDGE = 1e-9
ENABLE_AT = 1.5e-9
LOCK_WINDOW = 50
LOCK_TOLERANCE_DEG = 2
COUNT_TOLERANCE = 0.25
SETTLE_CYCLES = 300
TEN_CYCLES = 10

FINE_POINTS = (0.55, 0.75, 0.95)
COARSE_POINTS = (0.3, 0.525, 0.75, 0.975, 1.2)
SETTLE_MAX_STEP = 50e-12
STEPS_PER_VCO_CYCLE = 50
KICK_A = 25e-3


# VCO MODEL

def fit_vco(band):
    """Least-squares f(vf, vc) = sum a_ij vf^i vc^j, i <= 1 and j <= 3, over the corner's tuning grid."""
    grid = np.asarray(vco.tuning_grid(band, FINE_POINTS, COARSE_POINTS), float)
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
xvco vtune_f vtune_c band3 band2 band1 band0 outp outn ct vcp vdd 0 ibias vco
xcoil outp outn ct coil
{vco.nodesets("xvco.")}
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
# run the fine node to the rail before the first edge. en is held low until after the probe edge,
# which clears both flops as the logic does when it releases the loop.
ENABLE = f"ven en 0 pwl(0 0 {ENABLE_AT:.3e} 0 {ENABLE_AT + 100e-12:.3e} {{vdd}})"


def reference(delay):
    return REFERENCE.format(delay=delay, high=T_REF / 2 - 100e-12, period=T_REF)


# SETTLING RUN

def settle_deck(model, loads, start, ref_delay, stop, tag):
    probes = "v(ref_in) v(xpath.fb_in) v(vtune_f) v(vtune_c) v(cp) v(vcp)"
    return f"""* settling run: pump path on transistors, fitted oscillator and divider
{spice.preamble("pump_path")}
vdd vdd 0 {{vdd}}
vbg vbg 0 {{vbg}}
{ENABLE}
vpreset preset 0 0
{bit_sources("trim", TRIM_CODE, 4, "{vdd}")}
{reference(ref_delay)}

xpath vdd 0 vbg ref fb en preset trim3 trim2 trim1 trim0 cp vtune_f vtune_c up dn vcp iref_v iref_s ref_in pump_path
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
+ sim_args=["settle_divider.vvp" "+nint:{NINT}" "+frac:{FRAC_WORD:x}" "+trace:{tag}_trace.txt"]
abridge [fb_d] [fb_model] level_vdd
.model level_vdd dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 input_load=1e-15 t_rise=40e-12 t_fall=40e-12)
xbfb fb_model 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
cw_fb fb 0 30f

{pump_start(start, "xpath.")}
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
    spice.run("settle_first", settle_deck(model, loads, start, PROBE_EDGE, 20e-9, "settle_first"))
    table = spice.read_table(spice.folder() / "settle_first.txt")
    _, fb = pfd_edges(table, "ref_in", "xpath.fb_in", "vcp")
    fb = fb[fb > PROBE_EDGE + T_REF / 2]
    if not len(fb):
        raise SimulationFailed("settling run: no fb edge in the first pass")
    lag = path_delay(table, "ref_in", "vcp", PROBE_EDGE)
    ref_delay = fb[0] + (STATIC_GUESS_DEG + START_ERROR_DEG) / 360 * T_REF - lag
    stop = ref_delay + (SETTLE_CYCLES + 0.6) * T_REF
    _, seconds = spice.run("settle", settle_deck(model, loads, start, ref_delay, stop, "settle"))
    history = settle_history()
    counts = model_counts(model, history["table"], history["fb"])
    return history | {"seconds": seconds, "count_error": float(np.max(np.abs(counts - (16 + history["words"][:-1]))))}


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
    return {"table": table, "ref": ref, "fb": fb, "phase": phase, "offsets": offsets, "words": words}


def model_counts(model, table, fb):
    """Oscillator cycles between fb edges, from the fitted frequency integrated over the run."""
    time = table["time"]
    frequency = model_frequency(model, table["v(vtune_f)"], table["v(vtune_c)"])
    cycles = np.concatenate(([0.0], np.cumsum(np.diff(time) * (frequency[1:] + frequency[:-1]) / 2)))
    return np.diff(np.interp(fb, time, cycles))


# TEN-CYCLE RUNS

def core_deck(band, start, chain, ref_delay, stop, advance, tag):
    probes = ("v(xcore.ref_in) v(xcore.xpath.fb_in) v(xcore.clk) v(xcore.vcp) v(vtune_f) v(vtune_c) v(cp) "
              "v(clk_out)")
    return f"""* ten-cycle run on transistors
{spice.preamble("pump_path", "divider", "pll_core")}
vdd vdd 0 {{vdd}}
vbg vbg 0 {{vbg}}
{ENABLE}
vpreset preset 0 0
{bit_sources("trim", TRIM_CODE, 4, "{vdd}")}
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
.model modulator d_cosim simulation="ivlng" delay=10e-12
+ sim_args=["mash_run.vvp" "+nint:{NINT}" "+frac:{FRAC_WORD:x}" "+advance:{advance}" "+trace:{tag}_trace.txt"]
abits [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] level_vdd
.model level_vdd dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 input_load=1e-15 t_rise=40e-12 t_fall=40e-12)

* START IN LOCK
* The varactor gates start at their taps and the sources step, because a gmin search can drive the
* kit varactor's cosh() out of range.
{vco.nodesets("xcore.xvco.")}
.option gminsteps=0
{pump_start(start, "xcore.xpath.")}
* The coil shorts outp and outn at the operating point, and ngspice cannot set the kit MOSFETs'
* body nodes for a uic start, so the tank cannot start at a peak. A charge of about C times the
* swing across the tank starts it within about 2 ns of its settled swing instead.
ikick xcore.outn xcore.outp pulse(0 {KICK_A:g} 20p 10p 10p 80p 1)
{chain}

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


def ten_cycles(band, start, history):
    """First pass for the first fb edge, then the early and late runs side by side."""
    chain, _, to_fb = divider.initial_state("xcore.xdiv", 0.25, TARGET_HZ)
    advance = len(history["words"])
    guess = to_fb + 3e-9

    _, first_seconds = spice.run("core_first", core_deck(band, start, chain, PROBE_EDGE, guess, advance, "core_first"))
    table = spice.read_table(spice.folder() / "core_first.txt")
    _, fb = pfd_edges(table, "xcore.ref_in", "xcore.xpath.fb_in", "xcore.vcp")
    if not len(fb):
        raise SimulationFailed("ten-cycle runs: no fb edge in the first pass")
    lag = path_delay(table, "xcore.ref_in", "xcore.vcp", PROBE_EDGE)

    # The first compared ref edge trails the first fb edge by the settled static phase plus or minus the step.
    static = float(np.mean(history["phase"][-LOCK_WINDOW:]))
    quantisation = first_edge_quantisation(history)
    runs = {}
    for name, sign in (("early", 1), ("late", -1)):
        lead = static + sign * STEP_DEG - quantisation
        delay = fb[0] + lead / 360 * T_REF - lag
        runs[name] = (delay, delay + (TEN_CYCLES + 0.6) * T_REF)
    jobs = [(f"core_{name}", core_deck(band, start, chain, delay, stop, advance, f"core_{name}"))
            for name, (delay, stop) in runs.items()]
    done = spice.run_many(jobs)
    results = {"cpu_first_s": first_seconds}
    for name in runs:
        results[name] = judge_run(f"core_{name}", history)
        results[f"cpu_{name}_s"] = done[f"core_{name}"][1]
    return results


def first_edge_quantisation(history):
    """Modulator phase of the fb edge that follows the settling run's sequence, centred on that sequence."""
    offsets = np.concatenate([history["offsets"], [history["words"][-1] + 16 - NINT]])
    whole = measure.corrected_phase_deg(np.zeros(len(offsets)), offsets, FRAC, 1 / TARGET_HZ, T_REF, centred=True)
    return float(whole[-1])


def judge_run(tag, history):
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
    counts_ok, bad = measure.count_ok(clock, fb, 16 + loaded[1: len(fb)])

    offsets = np.concatenate([history["offsets"], offsets_continued(last_settle, words, len(fb))])
    ref, nearest, phase = corrected(ref, fb, offsets, 1 / TARGET_HZ)

    # Node moves over the compared cycles, as cycle means from the first compared ref edge.
    cycles = len(ref) - 1
    fine = measure.cycle_means(time, table["v(vtune_f)"], ref[0], T_REF, cycles)
    coarse = measure.cycle_means(time, table["v(vtune_c)"], ref[0], T_REF, cycles)
    current = measure.cycle_means(time, table["i(vdd)"], ref[0], T_REF, cycles)
    vco_hz = (len(clock) - 1) / (clock[-1] - clock[0])
    return {
        "counts_ok": counts_ok, "bad_cycle": bad, "phase": float(np.mean(phase)), "first_phase": float(phase[0]),
        "fine_move": float(fine[-1] - fine[0]), "coarse_move": float(coarse[-1] - coarse[0]),
        "power_w": float(-np.mean(current) * spice.vdd()), "vco_hz": vco_hz,
        "vtune_f": float(np.mean(fine)), "vtune_c": float(np.mean(coarse)),
    }


def offsets_continued(last_settle, words, edges):
    """y of the cycles that end at each transistor fb edge."""
    loaded = np.concatenate([[last_settle], words])
    return (loaded[:edges] + 16 - NINT).astype(float)


# BENCH

def main():
    cosim_files()

    # OSCILLATOR FIT
    band = vco.band_for(TARGET_HZ)
    model, fit_error = fit_vco(band)
    vtune_c = solve_coarse(model, FINE_START, TARGET_HZ)
    loads = tuning_loads(band, FINE_START, vtune_c)
    start = {"cp": FINE_START, "vtune_f": FINE_START, "vtune_c": vtune_c}

    # SETTLING RUN
    history = settle(model, loads, start)
    table, ref = history["table"], history["ref"]
    settled = measure.settled(history["phase"], LOCK_TOLERANCE_DEG, LOCK_WINDOW)
    window = history["phase"][-LOCK_WINDOW:]
    last = ref[-LOCK_WINDOW - 1]
    ending = {name: float(np.mean(measure.cycle_means(table["time"], table[f"v({name})"], last, T_REF, LOCK_WINDOW)))
              for name in ("cp", "vtune_f", "vtune_c")}

    # TEN-CYCLE RUNS
    runs = ten_cycles(band, ending, history)
    early, late = runs["early"], runs["late"]
    signs_ok = early["fine_move"] < 0 < late["fine_move"]
    static = measure.zero_crossing([early["phase"], late["phase"]], [early["coarse_move"], late["coarse_move"]])
    counted = history["count_error"] < COUNT_TOLERANCE
    locked = settled and counted and early["counts_ok"] and late["counts_ok"] and signs_ok
    model_hz = model_frequency(model, early["vtune_f"], early["vtune_c"])

    # FIGURES
    figure("locked", 1 if locked else 0)
    figure("static_phase_deg", static)
    figure("untrimmed_phase_deg", static)
    figure("power_mw", 1e3 * (early["power_w"] + late["power_w"]) / 2)
    figure("settled", 1 if settled else 0)
    figure("settle_phase_deg", float(np.mean(window)))
    figure("settle_spread_deg", float(np.max(np.abs(window - np.mean(window)))))
    figure("settle_cycles", len(ref))
    figure("settle_count_error_cycles", history["count_error"])
    figure("band", band)
    figure("fit_error_pct", 100 * fit_error)
    figure("vco_fit_error_ppm", 1e6 * (early["vco_hz"] / model_hz - 1))
    figure("counts_ok", 1 if early["counts_ok"] and late["counts_ok"] else 0)
    figure("signs_ok", 1 if signs_ok else 0)
    figure("early_first_phase_deg", early["first_phase"])
    figure("late_first_phase_deg", late["first_phase"])
    figure("early_fine_move_mv", 1e3 * early["fine_move"])
    figure("late_fine_move_mv", 1e3 * late["fine_move"])
    figure("early_coarse_move_mv", 1e3 * early["coarse_move"])
    figure("late_coarse_move_mv", 1e3 * late["coarse_move"])
    figure("lock_vtune_f_v", ending["vtune_f"])
    figure("lock_vtune_c_v", ending["vtune_c"])
    figure("cpu_settle_s", history["seconds"])
    figure("cpu_first_s", runs["cpu_first_s"])
    figure("cpu_early_s", runs["cpu_early_s"])
    figure("cpu_late_s", runs["cpu_late_s"])


if __name__ == "__main__":
    spice.bench_main(main, "loop")
