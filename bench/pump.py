import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks
import spice
import noise
from measure import curvature_per_rad, cycle_means, fundamental, line_fit, spur_dbc, zero_crossing

# SWEEP
PERIOD = 10e-9
F_REF = 1 / PERIOD
PHASES = np.arange(18, 91, 9)       # fb leading ref, degrees
LOCK_PHASE = 54
CURVE_HALF_WIDTH = 10

# The curvature points go on from the fine hold's sweep, down from 90 by 4.5 degrees, and the fit
# takes 63 to 45. Every window still holds about 0.1 uA of the hold's ringing after its last step,
# against 5 nA of bend for 0.01 /rad over +-10 degrees, so the fitted points must all follow the
# same step with the turn at 90 rung out. A jump from 90 to 72 left 0.01 /rad of error.
CURVE_PHASES = (85.5, 81, 76.5, 72, 67.5, 63, 58.5, 54, 49.5, 45)
CODE = 8
START = 2e-9                        # first fb edge
WARMUP = 3                          # cycles at the first phase before it settles as the others
SETTLE = 2                          # cycles after each phase step
WINDOW = 2                          # cycles averaged at each phase
QUIET = 2e-9                        # windows open this long before an fb edge
STEP = 20e-12
FINE_RUN_STEP = 30e-12              # largest step of the bench's run at the 0.75 V coarse hold

# CLOCK SOURCES
EDGE = 100e-12
SOURCE_OHMS = 50
LEVEL = 1.5                         # the clock buffers run from vcp

# HOLD
HOLD = "100u"                       # 63 kohm at 100 MHz, against 265 ohm of C1
FINE_HOLD = 0.75
COARSE_HOLDS = {"0v3": 0.3, "0v75": 0.75, "1v2": 1.2}

# Nominal currents, used only to feed each held node what the pump will deliver at each phase.
# The inductors then start near their final currents and the nodes stay at their hold voltages.
FINE_CP, FINE_OS = 1.0e-3, 150e-6
COARSE_CP, COARSE_OS = 100e-6, 15e-6

# STIMULUS

def cycle_count(phases):
    return WARMUP + len(phases) * (SETTLE + WINDOW)


def phase_at(phases, cycle):
    step = max(0, (cycle - WARMUP) // (SETTLE + WINDOW))
    return phases[min(step, len(phases) - 1)]


def _pwl(points):
    rows = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def _clock(phases, phase_of):
    points = ["0 0"]
    for cycle in range(cycle_count(phases) + 1):
        rise = START + (cycle + phase_of(cycle) / 360) * PERIOD
        fall = rise + PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {LEVEL}", f"{fall:.6e} {LEVEL}", f"{fall + EDGE:.6e} 0"]
    return _pwl(points)


def _feed(phases, cp, offset):
    # Nothing until en rises, the offset alone until the first edge, then each phase step.
    points = ["0 0", "0.5n 0", f"0.6n {offset:.6e}"]
    level = offset
    for cycle in range(cycle_count(phases)):
        change = max(START + cycle * PERIOD - QUIET, 1e-9)
        new = offset - cp * phase_at(phases, cycle) / 360
        if new != level:
            points += [f"{change:.6e} {level:.6e}", f"{change + 0.1e-9:.6e} {new:.6e}"]
            level = new
    return _pwl(points)


def _deck(name, coarse_hold, code=CODE, phases=PHASES, sensor=False, max_step=STEP):
    stop = START + cycle_count(phases) * PERIOD
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    scale = 0.75 + code / 32          # offset trim, 1 at code 8
    lines = [f"* pump bench, coarse node at {coarse_hold} V", spice.preamble()]

    # SENSOR
    # The kit draws mismatch in instance order, so the sensor goes first here and in the trim
    # bench's sensor deck to keep the same devices in both. It loads the PFD outputs as on the die.
    if sensor:
        lines.append("xsensor qu qd ref 0 0 trip iref_s vcp 0 sensor")

    # SUPPLIES
    lines += ["vsup vdd 0 {vdd}", "vref_bg vbg 0 {vbg}"]
    lines.append("xldo vdd vbg vcp 0 ldo")

    # BIAS
    # The VCO takes its own 20 uA from vdd, and so does the sensor from vcp when it is left out.
    lines += ["xbias vcp vbg iref_f iref_c iref_s iref_v 0 bias",
              "vload_v iref_v vdd 0"]
    if not sensor:
        lines.insert(-1, "vload_s iref_s vcp 0")

    # CONTROLS
    # en rises after the operating point, so the PFD starts in reset with the offsets off.
    lines.append(f"ven en 0 pwl(0 0 0.5n 0 0.6n {LEVEL})")
    lines += [f"vtrim{bit} trim{bit} 0 {LEVEL * value}" for bit, value in zip((3, 2, 1, 0), bits)]
    lines.append("vpreset preset 0 0")

    # CLOCKS
    lines += [f"vfb_src fb_src 0 {_clock(phases, lambda cycle: 0)}",
              f"vref_src ref_src 0 {_clock(phases, lambda cycle: phase_at(phases, cycle))}",
              f"rfb fb_src fb_in {SOURCE_OHMS}",
              f"rref ref_src ref_in {SOURCE_OHMS}",
              "xbuf_fb fb_in 0 0 vcp vcp fb sky130_fd_sc_hd__buf_2",
              "xbuf_ref ref_in 0 0 vcp vcp ref sky130_fd_sc_hd__buf_2"]

    # PFD AND PUMPS
    lines += ["xpfd ref fb en up upb dn dnb qu qd vcp 0 pfd",
              "xpair up upb dn dnb en trim3 trim2 trim1 trim0 iref_f iref_c cp_out cpc_out vcp 0 cp_pair",
              "vmeter_f cp_out cp 0",
              "vmeter_c cpc_out cpc 0"]

    # FILTERS
    lines += ["xff cp vtune_f vcp 0 filter_fine",
              "xfc cpc vtune_c preset vcp 0 filter_coarse"]

    # HOLD
    lines += [f"lhold_f cp hold_f {HOLD}",
              f"vhold_f hold_f 0 {FINE_HOLD}",
              f"ifeed_f cp 0 {_feed(phases, FINE_CP, FINE_OS * scale)}",
              f"lhold_c cpc hold_c {HOLD}",
              f"vhold_c hold_c 0 {coarse_hold}",
              f"ifeed_c cpc 0 {_feed(phases, COARSE_CP, COARSE_OS * scale)}",
              f".ic v(cp)={FINE_HOLD} v(vtune_f)={FINE_HOLD} v(cpc)={coarse_hold} v(vtune_c)={coarse_hold}"]

    # OUTPUT
    # Only the written columns are saved. Keeping every node and branch cost about a twentieth of
    # each run's CPU and does not change a single time point.
    written = "i(vmeter_f) i(vmeter_c) v(cp) v(vtune_f) v(cpc) v(vtune_c)"
    written += " v(xsensor.upb_drive) v(xsensor.dnb_drive) v(vcp)" if sensor else ""
    lines += [f".save {written}", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"tran {STEP:.3e} {stop:.6e}" + (f" 0 {max_step:.3e}" if max_step != STEP else ""),
              f"wrdata {name}.dat {written}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

class Sweep(NamedTuple):
    current: np.ndarray            # cycle-mean current into the node at each phase (A)
    zero_deg: float                # phase of zero mean current
    gain_ua_per_deg: float         # fitted current fall per degree
    linearity_pct: float           # worst deviation from the fitted line, % of span


def hold_label(hold):
    return f"{hold:g}".replace(".", "v")


def window_start(step):
    return START + (WARMUP + step * (SETTLE + WINDOW) + SETTLE) * PERIOD - QUIET


def _means(table, column, phases):
    """Cycle-mean pump current at each phase, positive into the node.

    The current is read at the meter in series with the pump rather than at the hold source. The
    coarse node has no resistor, so its 150 pF and the hold inductor ring at 1.3 MHz for
    microseconds, and the source current settles only in the mean over many rings. The pump itself
    settles within a cycle, and its mean is what the source carries once the ring has died out.
    """
    means = []
    for step, phase in enumerate(phases):
        cycles = cycle_means(table["time"], table[column], window_start(step), PERIOD, WINDOW)
        if abs(cycles[-1] - cycles[0]) > 0.5e-6:
            print(f"{column} at {phase} degrees not settled: {cycles * 1e6} uA", file=sys.stderr)
        means.append(cycles.mean())
    return np.array(means)


def analyse(phases, current):
    """Sweep figures of one pump from its mean currents."""
    slope, _, percent = line_fit(phases, current)
    return Sweep(np.asarray(current), zero_crossing(phases, current), -slope * 1e6, percent)


def sweep(code=CODE, phases=PHASES, coarse_holds=tuple(COARSE_HOLDS.values()), name="pump", sensor=False, tails=None,
          max_steps=None):
    """sweep(code, phases, coarse_holds, name="pump", sensor=False, tails=None, max_steps=None) -> {hold: {"fine": Sweep, "coarse": Sweep, "table": columns, "tail": currents}}

    One transient for each coarse hold voltage, side by side, with the fine node held at 0.75 V and
    the trim code fixed. phases are the fb lead over ref in degrees, in sweep order. sensor=True puts
    the static-phase sensor on the PFD outputs as on the die, in the order that the trim bench needs.
    max_steps maps a hold to the largest time step of its run, and the other runs take STEP.
    tails maps a hold to phases that its run steps through after the sweep, whose mean fine pump
    currents come back under "tail". The sweep's own windows are not moved by them.
    """
    phases = np.asarray(phases, dtype=float)
    holds = np.atleast_1d(np.asarray(coarse_holds, dtype=float))
    tails = {float(hold): np.asarray(extra, dtype=float) for hold, extra in (tails or {}).items()}
    if not 0 <= code <= 15 or len(phases) < 2:
        raise ValueError(f"code {code} outside 0 to 15 or fewer than two phases")
    if set(tails) - set(holds.tolist()):
        raise ValueError(f"tails for holds {sorted(set(tails) - set(holds.tolist()))} that are not swept")
    caps = {float(hold): float(step) for hold, step in (max_steps or {}).items()}
    if set(caps) - set(holds.tolist()):
        raise ValueError(f"time steps for holds {sorted(set(caps) - set(holds.tolist()))} that are not swept")
    stepped = {float(hold): np.concatenate((phases, tails.get(float(hold), []))) for hold in holds}
    jobs = [(f"{name}_{hold_label(hold)}", _deck(f"{name}_{hold_label(hold)}", hold, code, stepped[float(hold)], sensor,
                                                    caps.get(float(hold), STEP)))
            for hold in holds]
    runs = spice.run_many(jobs)
    print(f"{name}: {len(jobs)} runs, {sum(cpu for _, cpu in runs.values()):.1f} CPU s", file=sys.stderr)

    results = {}
    for hold, (run, _) in zip(holds, jobs):
        table = spice.read_table(spice.folder() / f"{run}.dat")
        fine = _means(table, "i(vmeter_f)", stepped[float(hold)])
        results[float(hold)] = {"fine": analyse(phases, fine[:len(phases)]),
                                "coarse": analyse(phases, _means(table, "i(vmeter_c)", phases)),
                                "table": table,
                                "tail": fine[len(phases):]}
    return results


def _listing(name, sweep_result, phases):
    pairs = " ".join(f"{p:g}: {i * 1e6:.2f}" for p, i in zip(phases, sweep_result.current))
    print(f"{name} (degrees: uA) {pairs}", file=sys.stderr)


def main():
    # The runs at the 0.3 and 1.2 V holds keep STEP. At ff a 30 ps cap moved their coarse linearity
    # by up to 0.08 points against the 20 ps runs, and that of the 0.75 V run by 0.026 at most.
    results = sweep(tails={COARSE_HOLDS["0v75"]: CURVE_PHASES}, max_steps={COARSE_HOLDS["0v75"]: FINE_RUN_STEP})

    figures, worst = {}, 0.0
    for label, hold in COARSE_HOLDS.items():
        result = results[hold]
        sweeps = [(f"coarse_{label}", result["coarse"])]
        if label == "0v75":
            sweeps.insert(0, ("fine", result["fine"]))

        # LINEARITY
        for name, found in sweeps:
            worst = max(worst, found.linearity_pct)
            figures[f"linearity_{name}_pct"] = found.linearity_pct
            figures[f"zero_phase_{name}_deg"] = found.zero_deg
            figures[f"gain_{name}_ua_per_deg"] = found.gain_ua_per_deg
            _listing(name, found, PHASES)

        if label == "0v75":
            # CURVATURE AT THE STATIC PHASE
            beta = curvature_per_rad(CURVE_PHASES, result["tail"], LOCK_PHASE, CURVE_HALF_WIDTH)
            pairs = " ".join(f"{p:g}: {i * 1e6:.4f}" for p, i in zip(CURVE_PHASES, result["tail"]))
            print(f"fine curvature run (degrees: uA) {pairs}", file=sys.stderr)

            # RIPPLE IN LOCK
            table = result["table"]
            start = window_start(list(PHASES).index(LOCK_PHASE)) + (WINDOW - 1) * PERIOD
            ripple_f = fundamental(table["time"], table["v(vtune_f)"], start, PERIOD)
            ripple_c = fundamental(table["time"], table["v(vtune_c)"], start, PERIOD)

    # REFERENCE SPUR
    # Narrowband FM on each path, the two sidebands added in phase as the worst case.
    # Oscillator gains of this corner, at the band nearest the middle of the range
    k_vf, k_vc = (abs(gain) for gain in blocks.gains())
    spur_f = spur_dbc(ripple_f, k_vf, F_REF)
    spur_c = spur_dbc(ripple_c, k_vc, F_REF)
    spur = 20 * np.log10(10 ** (spur_f / 20) + 10 ** (spur_c / 20))

    spice.figure("linearity_pct", worst)
    for name, value in figures.items():
        spice.figure(name, value)
    spice.figure("ripple_fine_mv", ripple_f * 1e3)
    spice.figure("ripple_coarse_mv", ripple_c * 1e3)
    spice.figure("ref_spur_fine_dbc", spur_f)
    spice.figure("ref_spur_coarse_dbc", spur_c)
    spice.figure("ref_spur_dbc", spur)

    # FINE PUMP BESIDE KUCHARSKI AND HERZEL
    spice.figure("beta_per_rad", beta)
    fine = noise.fine_pump_figures()
    for name, value in fine.items():
        spice.figure(name, value)

    # The supply bench's pulsed run measures the rejection at ss alone, so this small-signal
    # figure at 1 MHz stands beside the paper's at every corner.
    import supply

    spice.figure("psrr_1mhz_db", supply.held_rejection_db(fine["fine_duty"]))


if __name__ == "__main__":
    spice.bench_main(main, "pump")
