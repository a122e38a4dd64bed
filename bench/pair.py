import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice
from measure import cycle_means
from pump import (CODE, COARSE_HOLDS, FINE_HOLD, LEVEL, PERIOD, PHASES, START, STEP, WINDOW, analyse, cycle_count,
                  hold_label, phase_at, window_start)

# PFD OUTPUTS
# Edges as the PFD's buf_8 and inv_8 drivers give them on the 1.5 V rail. dn rises at the fb edge
# and up at the ref edge, one clock-to-output delay later, and both fall one reset pulse after the
# later of the two. dnb comes one stage after dn, so the steering switches overlap.
CLOCK_TO_OUT = 250e-12
RESET = 400e-12
INVERTED_LAG = 40e-12
EDGE = 60e-12
DRIVER_OHMS = 100

# BIAS AND HOLD
VCP = 1.5
VCP_OHMS = 0.5                  # regulator output at 100 MHz
IREF = 20e-6


def pulses(phases):
    """Rise and fall times of the dn and up pulses of every cycle, fb leading ref by each phase."""
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 2 or np.any(phases <= 0) or np.any(phases >= 180):
        raise ValueError("phases must be two or more leads between 0 and 180 degrees")
    dn, up = [], []
    for cycle in range(cycle_count(phases) + 1):
        fb = START + cycle * PERIOD
        ref = fb + phase_at(phases, cycle) / 360 * PERIOD
        reset = ref + CLOCK_TO_OUT + RESET
        dn.append((fb + CLOCK_TO_OUT, reset))
        up.append((ref + CLOCK_TO_OUT, reset))
    return dn, up


def waveform(pulse_list, high, delay=0.0, inverted=False):
    """PWL points (time, volts) of a pulse train with ramps of EDGE centred on each edge."""
    low_level, high_level = (high, 0.0) if inverted else (0.0, high)
    points = [(0.0, low_level)]
    for rise, fall in pulse_list:
        for moment, before, after in ((rise + delay, low_level, high_level), (fall + delay, high_level, low_level)):
            points += [(moment - EDGE / 2, before), (moment + EDGE / 2, after)]
    return points


def _pwl(points):
    words = [f"{time:.5e} {volts:g}" for time, volts in points]
    rows = [" ".join(words[start:start + 8]) for start in range(0, len(words), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def deck(name, coarse_hold, code=CODE, phases=PHASES):
    dn, up = pulses(phases)
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    stop = START + (cycle_count(phases) + 0.5) * PERIOD
    sources = [("dn", dn, 0.0, False), ("dnb", dn, INVERTED_LAG, True),
               ("up", up, 0.0, False), ("upb", up, INVERTED_LAG, True)]
    lines = [f"pump pair alone, coarse output held at {coarse_hold} V",
             spice.preamble(),
             "",
             "* SUPPLY AND BIAS",
             f"vvcp vcp_source 0 {VCP}",
             f"rvcp vcp_source vcp {VCP_OHMS}",
             f"ibias_f iref_f 0 {IREF:g}",
             f"ibias_c iref_c 0 {IREF:g}",
             "",
             "* CONTROLS",
             f"ven en 0 pwl(0 0 0.5n 0 0.6n {LEVEL})"]
    lines += [f"vtrim{bit} trim{bit} 0 {LEVEL * value}" for bit, value in zip((3, 2, 1, 0), bits)]
    lines += ["", "* PFD OUTPUTS"]
    for node, pulse_list, delay, inverted in sources:
        lines += [f"v{node} {node}_source 0 {_pwl(waveform(pulse_list, LEVEL, delay, inverted))}",
                  f"r{node} {node}_source {node} {DRIVER_OHMS}"]
    lines += ["",
              "* PAIR",
              "xpair up upb dn dnb en trim3 trim2 trim1 trim0 iref_f iref_c cp cpc vcp 0 cp_pair",
              "",
              "* HOLDS",
              f"vhold_f cp 0 {FINE_HOLD}",
              f"vhold_c cpc 0 {coarse_hold}",
              "",
              ".control",
              "set num_threads=1",
              "set wr_vecnames",
              "set wr_singlescale",
              f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
              f"wrdata {name}.dat i(vhold_f) i(vhold_c)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def means(time, current, phases):
    """Cycle-mean current into each held node at each phase."""
    return np.array([cycle_means(time, current, window_start(step), PERIOD, WINDOW).mean()
                     for step in range(len(phases))])


def main():
    phases = np.asarray(PHASES, dtype=float)
    jobs = [(f"pair_{hold_label(hold)}", deck(f"pair_{hold_label(hold)}", hold, CODE, phases))
            for hold in COARSE_HOLDS.values()]
    runs = spice.run_many(jobs)

    figures, worst = {}, 0.0
    for (label, hold), (name, _) in zip(COARSE_HOLDS.items(), jobs):
        table = spice.read_table(spice.folder() / f"{name}.dat")
        sweeps = [(f"coarse_{label}", analyse(phases, means(table["time"], table["i(vhold_c)"], phases)))]
        if label == "0v75":
            sweeps.insert(0, ("fine", analyse(phases, means(table["time"], table["i(vhold_f)"], phases))))
        for sweep_name, found in sweeps:
            worst = max(worst, found.linearity_pct)
            figures[f"linearity_{sweep_name}_pct"] = found.linearity_pct
            figures[f"zero_phase_{sweep_name}_deg"] = found.zero_deg
            figures[f"gain_{sweep_name}_ua_per_deg"] = found.gain_ua_per_deg
            listing = " ".join(f"{p:g}: {i * 1e6:.2f}" for p, i in zip(phases, found.current))
            print(f"{sweep_name} (degrees: uA) {listing}", file=sys.stderr)

    spice.figure("linearity_pct", worst)
    for name, value in figures.items():
        spice.figure(name, value)
    spice.figure("cpu_s", sum(cpu for _, cpu in runs.values()))


if __name__ == "__main__":
    spice.bench_main(main, "pair")
