import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump
import sensor
import spice
from measure import cycle_means
from spice import SimulationFailed, figure

UNTRIMMED = 8
MEASURED_CODES = (0, 15)
COARSE_HOLD = 0.75
TAPS = ("low", "search", "high")

# Offsets from the expected zero-current phase at the two measured codes, and from the line's
# prediction at the chosen code (deg)
CODE_OFFSETS = (-9.0, -3.0, 3.0, 9.0)
WINDOW_MOVES = 2
FINE_OFFSETS = (-1.5, 0.0, 1.5)     # the line lands within 0.2 deg of the zero

# Longest time step of the pump runs, against the pump bench's 20 ps. At 30 and 40 ps the figures
# of two samples moved by up to 0.19 deg either way, and at 100 ps by over 0.3 deg.
PUMP_MAX_STEP = 40e-12

# Sensor ramps, wider than the sensor bench's so that a sample's offset stays inside them
SENSOR_SPAN = 8.0          # deg either side of the expected threshold
SENSOR_RATE = 8.0          # deg per us, a lag of 3.4 deg

SOURCES = [spice.ROOT / "rtl" / "offset_trim.sv", spice.ROOT / "bench" / "cosim" / "trim_die.sv"]
RESULT = re.compile(r"^(trim_code|cal_fail|cycles) = (\d+)$", re.M)


# EXPECTED VALUES

def expected_phase(code):
    """Static phase of a nominal die: 54 deg at code 8, offset scaled by 0.75 + code / 32."""
    return 54.0 * (0.75 + code / 32)


def die_phase(zero_phase_by_code, code):
    """Static phase at code on the line through the two measured codes."""
    (code_a, phase_a), (code_b, phase_b) = _two_codes(zero_phase_by_code)
    return phase_a + (phase_b - phase_a) * (code - code_a) / (code_b - code_a)


# INPUT CHECKS

def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _two_codes(zero_phase_by_code):
    if not isinstance(zero_phase_by_code, dict) or len(zero_phase_by_code) != 2:
        raise ValueError(f"zero_phase_by_code must map exactly two codes to phases, got {zero_phase_by_code!r}")
    pairs = []
    for code, phase in sorted(zero_phase_by_code.items()):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 15:
            raise ValueError(f"code {code!r} is not a whole number from 0 to 15")
        pairs.append((int(code), _finite(f"phase at code {code}", phase)))
    return pairs


def _taps(trip_by_tap):
    if not isinstance(trip_by_tap, dict) or set(trip_by_tap) != set(TAPS):
        raise ValueError(f"trip_by_tap must hold exactly {', '.join(TAPS)}, got {trip_by_tap!r}")
    trips = {tap: _finite(f"trip at the {tap} tap", trip_by_tap[tap]) for tap in TAPS}
    if not trips["low"] < trips["search"] < trips["high"]:
        raise ValueError(f"trip phases are not in the order low, search, high: {trips}")
    return trips


# TRIM LOGIC

def _build(where, top="trim_die", parameters=None):
    missing = [str(path) for path in SOURCES if not path.exists()]
    if missing:
        raise SimulationFailed(f"missing {', '.join(missing)}")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimulationFailed("iverilog or vvp is not installed")
    target = where / f"{top}.vvp"
    overrides = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(target)] + overrides + [str(path) for path in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationFailed(f"iverilog failed: {done.stderr.strip()}")
    return target


def parse_result(text):
    """(code, cal_fail) from the trim top's output, which must hold each result line once."""
    found = {}
    for name, value in RESULT.findall(text):
        if name in found:
            raise SimulationFailed(f"{name} printed twice")
        found[name] = int(value)
    missing = {"trim_code", "cal_fail"} - set(found)
    if missing:
        raise SimulationFailed(f"trim top printed no {', '.join(sorted(missing))}")
    if not 0 <= found["trim_code"] <= 15 or found["cal_fail"] not in (0, 1):
        raise SimulationFailed(f"trim top printed code {found['trim_code']} and cal_fail {found['cal_fail']}")
    return found["trim_code"], found["cal_fail"]


def choose_code(zero_phase_by_code, trip_by_tap, where=None, log=None):
    """choose_code(zero_phase_by_code, trip_by_tap) -> (code, cal_fail)

    zero_phase_by_code maps two trim codes to the coarse pump's zero-current phase there (deg), and
    trip_by_tap maps "low", "search" and "high" to the phase at which the die's sensor trips (deg). The real
    offset_trim runs in Icarus against a die whose phase is the line through the two codes.
    """
    (code_a, phase_a), (code_b, phase_b) = _two_codes(zero_phase_by_code)
    trips = _taps(trip_by_tap)
    where = Path(where or spice.folder())
    program = _build(where)
    arguments = [f"+code_a={code_a}", f"+code_b={code_b}", f"+phase_a={phase_a:.6f}", f"+phase_b={phase_b:.6f}"]
    arguments += [f"+trip_{tap}={trips[tap]:.6f}" for tap in TAPS]
    done = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True, cwd=where)
    (where / "trim_die.log").write_text(done.stdout + done.stderr)

    # Only the step lines are echoed, because signoff reads every name = value line as a figure.
    if log is not None:
        for line in done.stdout.splitlines():
            if line.startswith("step at"):
                print(f"trim logic: {line}", file=log)
    if done.returncode != 0:
        raise SimulationFailed(f"trim top exit {done.returncode}: {(done.stdout + done.stderr).strip().splitlines()[-2:]}")
    return parse_result(done.stdout)


# MISMATCH SAMPLE

def sample_seed(header_text, seed=None):
    """Seed of this run's mismatch sample, or None when it is a nominal run (SIGNOFF_SEED empty or unset).

    A sample's header switches the kit's mismatch on with MC_MM_SWITCH=1 and fixes it with .option seed.
    """
    switched = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", header_text, re.M | re.I)
    option = re.search(r"^\.option\b.*\bseed\s*=\s*(\d+)", header_text, re.M | re.I)
    if seed is None or seed == "":
        if switched:
            raise SimulationFailed("the header switches mismatch on but SIGNOFF_SEED is not set")
        return None
    if not switched:
        raise SimulationFailed(f"SIGNOFF_SEED is {seed} but the header does not switch the kit's mismatch on")
    if not option or int(option.group(1)) != int(seed):
        raise SimulationFailed(f"SIGNOFF_SEED is {seed} but the header's .option seed is "
                               f"{option.group(1) if option else 'missing'}")
    return int(seed)


# MEASUREMENTS

def pfd_skew(table, phases):
    """Phase that the sensor's averager sees, less the phase set, in each pump window (deg).

    The averager takes DN less UP from the sensor's own input inverters, which the PFD drives on
    the die. The PFD's skew between its up and dn pulses moves this away from the phase.
    """
    skews = []
    for step, phase in enumerate(phases):
        start = pump.window_start(step)
        seen = table["v(xsensor.upb_drive)"] - table["v(xsensor.dnb_drive)"]
        difference = cycle_means(table["time"], seen, start, pump.PERIOD, pump.WINDOW)
        supply = cycle_means(table["time"], table["v(vcp)"], start, pump.PERIOD, pump.WINDOW)
        skews.append(360 * np.mean(difference) / np.mean(supply) - phase)
    return np.array(skews)


def die_trips(trips, phases, skews):
    """(trip phases on the die, skew at 0 deg, skew slope) from the averager's trips and the PFD skew.

    The die's sensor trips where the phase plus the PFD skew at that phase, a line fitted over
    the pump windows, reaches the trip at the averager.
    """
    phases = np.asarray(phases, dtype=float)
    skews = np.asarray(skews, dtype=float)
    if len(phases) < 2 or len(phases) != len(skews) or not np.all(np.isfinite(skews)):
        raise ValueError(f"{len(skews)} skews for {len(phases)} phases, or a skew that is not finite")
    slope, offset = np.polyfit(phases, skews, 1)
    return {tap: (_finite(tap, trips[tap]) - offset) / (1 + slope) for tap in TAPS}, float(offset), float(slope)


def moved_window(phases, current):
    """Window of the same offsets around the zero of the line through a sweep that missed it."""
    slope, intercept = np.polyfit(np.asarray(phases, dtype=float), np.asarray(current, dtype=float), 1)
    if not np.isfinite(slope) or slope >= 0:
        raise ValueError(f"the coarse current does not fall with the phase (slope {slope:.3g} A/deg)")
    return -intercept / slope + np.array(CODE_OFFSETS)


def coarse_sweep(code, phases, name):
    """coarse_sweep(code, phases, name) -> (coarse pump's Sweep, the run's columns)

    The pump bench's deck at code with the sensor on the PFD outputs and the coarse node held at
    COARSE_HOLD, run with steps of up to PUMP_MAX_STEP. The run and its table are named name_0v75.
    A mismatch sample stopped once with "Timestep too small" at that step (sample 7 at tt, in the
    trimmed sweep), so a run that stops so is run again at the pump bench's own step.
    """
    if not 0 <= code <= 15 or len(phases) < 2:
        raise ValueError(f"code {code} outside 0 to 15 or fewer than two phases")
    run = f"{name}_{pump.hold_label(COARSE_HOLD)}"
    try:
        _, seconds = spice.run(run, pump._deck(run, COARSE_HOLD, code, phases, sensor=True, max_step=PUMP_MAX_STEP))
    except SimulationFailed as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"{run}: the run with steps of up to {PUMP_MAX_STEP:.3g} s stopped short of its end; "
              f"run again with steps of up to {pump.STEP:.3g} s", file=sys.stderr)
        _, seconds = spice.run(run, pump._deck(run, COARSE_HOLD, code, phases, sensor=True))
    print(f"{name}: 1 runs, {seconds:.1f} CPU s", file=sys.stderr)
    table = spice.read_table(spice.folder() / f"{run}.dat")
    return pump.analyse(phases, pump._means(table, "i(vmeter_c)", phases)), table


def zero_phase(code, phases, name):
    """(coarse pump's sweep, PFD skew in each window, phases swept) at code.

    A die far from nominal, as at the crossings, can put the zero outside the window. The window
    then moves to the zero of the line through the sweep, at most WINDOW_MOVES times.
    """
    phases = np.asarray(phases, dtype=float)
    for move in range(WINDOW_MOVES + 1):
        run = name if move == 0 else f"{name}_moved{move}"
        try:
            coarse, table = coarse_sweep(code, phases, run)
            break
        except ValueError as error:
            if "never changes sign" not in str(error) or move == WINDOW_MOVES:
                raise
            table = spice.read_table(spice.folder() / f"{run}_{pump.hold_label(COARSE_HOLD)}.dat")
            phases = moved_window(phases, pump._means(table, "i(vmeter_c)", phases))
            print(f"{run}: no zero in the window, moved to {phases[0]:.2f} to {phases[-1]:.2f} deg", file=sys.stderr)
    listing = " ".join(f"{phase:.2f}: {current * 1e6:.3f}" for phase, current in zip(phases, coarse.current))
    print(f"{name}, code {code} (deg: uA) {listing}", file=sys.stderr)
    return coarse, pfd_skew(table, phases), phases


def die_figures(prefix=""):
    """die_figures(prefix="") -> {"zero_by_code", "gains", "trips", "averager", "lags", "skew_deg", "skew_slope"}

    The figures that the trim logic takes, measured on this run's transistors: the coarse pump's
    zero-current phase at the two measured codes and the phase at which the die's sensor trips
    at each tap, PFD skew included. prefix starts the names of the runs.
    """
    trips, lags, _ = sensor.trip_phases(None, SENSOR_SPAN, SENSOR_RATE, name=f"{prefix}sensor", die=True)
    zero_by_code, phases, skews, gains = {}, [], [], {}
    for code in MEASURED_CODES:
        swept = expected_phase(code) + np.array(CODE_OFFSETS)
        found, skew, swept = zero_phase(code, swept, f"{prefix}code{code}")
        zero_by_code[code] = found.zero_deg
        gains[code] = found.gain_ua_per_deg
        phases.append(swept)
        skews.append(skew)
    on_die, offset, slope = die_trips(trips, np.concatenate(phases), np.concatenate(skews))
    return {"zero_by_code": zero_by_code, "gains": gains, "trips": on_die, "averager": trips, "lags": lags,
            "skew_deg": offset + slope * expected_phase(UNTRIMMED), "skew_slope": slope}


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text() if os.environ.get("SIGNOFF_HEADER") else ""
    seed = sample_seed(header, os.environ.get("SIGNOFF_SEED"))
    if seed is None:
        print("nominal run: no mismatch sample", file=sys.stderr)
    else:
        figure("seed", seed)

    # DIE FIGURES
    die = die_figures()
    for code in MEASURED_CODES:
        figure(f"zero_phase_code{code}_deg", die["zero_by_code"][code])
        figure(f"gain_code{code}_ua_per_deg", die["gains"][code])

    # TRIM LOGIC
    code, cal_fail = choose_code(die["zero_by_code"], die["trips"], log=sys.stderr)

    # TRIMMED PHASE
    predicted = die_phase(die["zero_by_code"], code)
    trimmed, _, _ = zero_phase(code, predicted + np.array(FINE_OFFSETS), "trimmed")

    for tap in TAPS:
        figure(f"trip_{tap}_deg", die["trips"][tap])
        figure(f"trip_{tap}_averager_deg", die["averager"][tap])
        figure(f"trip_{tap}_lag_deg", die["lags"][tap])
    figure("pfd_skew_deg", die["skew_deg"])
    figure("pfd_skew_slope", die["skew_slope"])
    figure("untrimmed_phase_deg", die_phase(die["zero_by_code"], UNTRIMMED))
    figure("predicted_phase_deg", predicted)
    figure("trim_code", code)
    figure("cal_fail", cal_fail)
    figure("static_phase_deg", trimmed.zero_deg)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", usage.ru_utime + usage.ru_stime, 4)


# CLOSED RUN

# The logic sets the phase itself from the first cycle, so the 40 us wait for the coarse node is
# left out. 2 us between decisions is over four times the averager's lag of 0.43 us on a ramp.
CLOSED_SETTLE = 50        # cycles from en to the first decision
CLOSED_STEP = 200         # cycles between decisions


def closed_deck(zero_by_code, settle=CLOSED_SETTLE, step=CLOSED_STEP):
    """The die with the trim logic in d_cosim, fb placed by the logic's own code, the sensor deciding."""
    (code_a, phase_a), (code_b, phase_b) = _two_codes(zero_by_code)
    cycles = 8 + max(settle, step) + 6 * step
    stop = 2e-9 + cycles * pump.PERIOD
    centre = die_phase(zero_by_code, UNTRIMMED)
    feed_f = pump.FINE_OS - pump.FINE_CP * centre / 360
    feed_c = pump.COARSE_OS - pump.COARSE_CP * centre / 360
    plusargs = (f'"+code_a:{code_a}" "+code_b:{code_b}" "+phase_a:{phase_a:.6f}" "+phase_b:{phase_b:.6f}" '
                f'"+result:closed_result.txt"')
    return f"""* closed trim on transistors
{spice.preamble()}

* SENSOR
* First, as in the trim bench's decks, so that the sample gives every block the same devices.
xsensor qu qd ref tap1 tap0 trip iref_s vcp 0 sensor

* SUPPLIES AND BIAS
vsup vdd 0 {{vdd}}
vref_bg vbg 0 {{vbg}}
xldo vdd vbg vcp 0 ldo
xbias vcp vbg iref_f iref_c iref_s iref_v 0 bias
vload_v iref_v vdd 0
ven en 0 pwl(0 0 0.5n 0 0.6n {pump.LEVEL})
vpreset preset 0 0

* TRIM LOGIC
atrip [trip] [trip_d] trip_level
.model trip_level adc_bridge(in_low=0.5 in_high=1.0 rise_delay=10e-12 fall_delay=10e-12)
alogic [trip_d] [ref_d fb_d c3_d c2_d c1_d c0_d t1_d t0_d] logic
.model logic d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["trim_closed.vvp" {plusargs}]
aout [ref_d fb_d c3_d c2_d c1_d c0_d t1_d t0_d] [ref_src fb_src trim3 trim2 trim1 trim0 tap1 tap0] vcp_level
.model vcp_level dac_bridge(out_low=0 out_high={pump.LEVEL} out_undef=0 input_load=1e-15 t_rise={pump.EDGE:.3e} t_fall={pump.EDGE:.3e})

* CLOCKS
rfb fb_src fb_in {pump.SOURCE_OHMS}
rref ref_src ref_in {pump.SOURCE_OHMS}
xbuf_fb fb_in 0 0 vcp vcp fb sky130_fd_sc_hd__buf_2
xbuf_ref ref_in 0 0 vcp vcp ref sky130_fd_sc_hd__buf_2

* PFD AND PUMPS
xpfd ref fb en up upb dn dnb qu qd vcp 0 pfd
xpair up upb dn dnb en trim3 trim2 trim1 trim0 iref_f iref_c cp_out cpc_out vcp 0 cp_pair
vmeter_f cp_out cp 0
vmeter_c cpc_out cpc 0

* FILTERS
xff cp vtune_f vcp 0 filter_fine
xfc cpc vtune_c preset vcp 0 filter_coarse

* HOLD
* Both nodes are held as in the pump bench, fed at the untrimmed phase.
lhold_f cp hold_f {pump.HOLD}
vhold_f hold_f 0 {pump.FINE_HOLD}
ifeed_f cp 0 pwl(0 0 0.5n 0 0.6n {feed_f:.6e})
lhold_c cpc hold_c {pump.HOLD}
vhold_c hold_c 0 {COARSE_HOLD}
ifeed_c cpc 0 pwl(0 0 0.5n 0 0.6n {feed_c:.6e})
.ic v(cp)={pump.FINE_HOLD} v(vtune_f)={pump.FINE_HOLD} v(cpc)={COARSE_HOLD} v(vtune_c)={COARSE_HOLD}

* Without .save ngspice keeps every node of the 14 us run, which took 8 GB.
.save v(trip) v(vcp) i(vmeter_c)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {pump.STEP:.3e} {stop:.6e}
wrdata closed.dat v(trip) v(vcp) i(vmeter_c)
.endc
.end
"""


def figures_of(log_text):
    """name = value lines of a bench log, as numbers."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log_text, re.M):
        found[name] = _finite(name, value)
    return found


def closed(sample, settle=CLOSED_SETTLE, step=CLOSED_STEP):
    """Closed trim of one trim bench sample, in a folder closed/ beside its run."""
    sample = Path(sample).resolve()
    log = sample / "command.log"
    if not log.exists():
        raise SimulationFailed(f"{log} is missing; run the trim bench for this sample first")
    measured = figures_of(log.read_text())
    needed = [f"zero_phase_code{code}_deg" for code in MEASURED_CODES] + ["trim_code", "static_phase_deg", "seed"]
    missing = [name for name in needed if name not in measured]
    if missing:
        raise SimulationFailed(f"{log} holds no {', '.join(missing)}")

    where = sample / "closed"
    where.mkdir(exist_ok=True)
    os.environ.update(SIGNOFF_DIR=str(where), SIGNOFF_HEADER=str(sample / "header.spice"),
                      SIGNOFF_NETLIST=str(sample / "cells.spice"))
    zero_by_code = {code: measured[f"zero_phase_code{code}_deg"] for code in MEASURED_CODES}
    _build(where, "trim_closed", {"SETTLE_CYCLES": settle, "STEP_CYCLES": step})
    (where / "closed_result.txt").unlink(missing_ok=True)
    _, seconds = spice.run("closed", closed_deck(zero_by_code, settle, step))

    result = where / "closed_result.txt"
    if not result.exists():
        raise SimulationFailed("the closed run wrote no result")
    text = result.read_text()
    print(text, end="", file=sys.stderr)
    code, cal_fail = parse_result(text)

    figure("seed", measured["seed"])
    figure("closed_cpu_s", seconds, 4)
    figure("closed_trim_code", code)
    figure("closed_cal_fail", cal_fail)
    figure("bench_trim_code", measured["trim_code"])
    if code == measured["trim_code"]:
        figure("closed_static_phase_deg", measured["static_phase_deg"])
    else:
        trimmed, _, _ = zero_phase(code, die_phase(zero_by_code, code) + np.array(FINE_OFFSETS), "closed_code")
        figure("closed_static_phase_deg", trimmed.zero_deg)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--closed"] and len(sys.argv) == 3:
        spice.bench_main(lambda: closed(sys.argv[2]), "trim-closed")
    elif len(sys.argv) == 1:
        spice.bench_main(main, "trim")
    else:
        sys.exit("usage: trim.py [--closed SAMPLE_FOLDER]")
