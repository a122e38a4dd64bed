import re

import numpy as np

import measure
import pump
import spice
from spice import SimulationFailed, figure, folder, preamble, read_table, run, vdd
from measure import crossings, fundamental, worst, zero_crossing

F_LOW, F_HIGH = 100.0, 1e6
CP_LOCKED = 0.75
CPC_LOCKED = 0.75  # the coarse output is held by a source; its pump loads the regulator as in the loop
DN_ON = 0.17       # DN duty in lock, 54 deg and the 200 ps reset

# PULSED RUN
TONE = 40e-3       # peak on vdd at F_HIGH, where the small-signal sweep is worst
SETTLE, WINDOW = 1.5e-6, 3e-6
PERIOD = pump.PERIOD
FB_RISE = pump.START

# REGULATOR ALONE
LOAD = 2e-3
DROP = 0.01        # dropout is read where vcp has fallen 1 % below its value at the corner supply
LIGHT = 1e-3
STEP_DOWN, STEP_UP, STOP = 50e-9, 250e-9, 450e-9
SETTLED = 3e-3


def clock_source(name, rise):
    """A square clock at the pump bench's level and edges, first rising at rise."""
    high = PERIOD / 2 - pump.EDGE
    return (f"v{name}_src {name}_src 0 pulse(0 {pump.LEVEL} {rise:.4e} {pump.EDGE:.3e} {pump.EDGE:.3e} "
            f"{high:.4e} {PERIOD:.3e})")


def pulsed_deck():
    ref_rise = FB_RISE + pump.LOCK_PHASE / 360 * PERIOD
    # The tone's response is a fraction of a millivolt on a switching node, and merging the PFD's
    # kit-cell fingers moved it by 0.6 dB at ss, so this run keeps them as drawn.
    return f"""supply rejection at the fine node with the pump pulsing
{preamble(kit_fingers=True)}

* The PFD makes the pump's pulses from ref and fb as in the pump bench, with fb leading by the
* lock phase. cp finds its own level.
vbg vbg 0 {{vbg}}
vsupply vdd 0 dc {{vdd}} sin({{vdd}} {TONE} {F_HIGH:.6g})
xldo vdd vbg vcp 0 ldo
xbias vcp vbg iref_f iref_c vcp vdd 0 bias

* en rises after the operating point, so the PFD starts in reset.
ven en 0 pwl(0 0 0.5n 0 0.6n {pump.LEVEL})
{clock_source("fb", FB_RISE)}
{clock_source("ref", ref_rise)}
rfb fb_src fb_in {pump.SOURCE_OHMS}
rref ref_src ref_in {pump.SOURCE_OHMS}
xbuf_fb fb_in 0 0 vcp vcp fb sky130_fd_sc_hd__buf_2
xbuf_ref ref_in 0 0 vcp vcp ref sky130_fd_sc_hd__buf_2
xpfd ref fb en up upb dn dnb qu qd vcp 0 pfd
xpump up upb dn dnb en vcp 0 0 0 iref_f iref_c cp cpc vcp 0 cp_pair
vcpc cpc 0 {CPC_LOCKED}
xfilter cp vtune_f vcp 0 filter_fine

* At the default reltol the charge error of the switching pump moves the mean of vtune_f by
* 0.1 to 1 mV whenever the step pattern changes, which is the size of the response to the tone.
.options reltol=1e-4

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.1n {SETTLE + WINDOW:.4e} 0 0.2n
let vtune_f_v = v(vtune_f)
let vcp_v = v(vcp)
let vdd_v = v(vdd)
let cp_v = v(cp)
let up_v = v(up)
let dn_v = v(dn)
wrdata {folder() / 'supply_pulsed.txt'} vtune_f_v cp_v vcp_v vdd_v up_v dn_v
.endc
.end
"""


def held_deck():
    return f"""small-signal supply rejection through the fine path
{preamble()}

* Two copies of the locked pump, one between pulses (up and dn low) and one with dn high.
* Each bench inductor holds cp at its locked level and is open from 100 Hz up.
vbg vbg 0 {{vbg}}

* BETWEEN PULSES
vsupply vdd 0 dc {{vdd}} ac 1
xldo vdd vbg vcp 0 ldo
xbias vcp vbg iref_f iref_c vcp vdd 0 bias
xpump 0 vcp 0 vcp vcp vcp 0 0 0 iref_f iref_c cp cpc vcp 0 cp_pair
vcpc cpc 0 {CPC_LOCKED}
xfilter cp vtune_f vcp 0 filter_fine
lhold cp hold 1e6
vhold hold 0 {CP_LOCKED}

* DN HIGH
vsupply_dn vdd_dn 0 dc {{vdd}} ac 1
xldo_dn vdd_dn vbg vcp_dn 0 ldo
xbias_dn vcp_dn vbg iref_f_dn iref_c_dn vcp_dn vdd_dn 0 bias
xpump_dn 0 vcp_dn vcp_dn 0 vcp_dn vcp_dn 0 0 0 iref_f_dn iref_c_dn cp_dn cpc_dn vcp_dn 0 cp_pair
vcpc_dn cpc_dn 0 {CPC_LOCKED}
xfilter_dn cp_dn vtune_f_dn vcp_dn 0 filter_fine
lhold_dn cp_dn hold 1e6

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let vcp_v = v(vcp)
print vcp_v
ac dec 20 {F_LOW} {F_HIGH}
let ldo_re = real(v(vcp))
let ldo_im = imag(v(vcp))
let off_re = real(v(vtune_f))
let off_im = imag(v(vtune_f))
let on_re = real(v(vtune_f_dn))
let on_im = imag(v(vtune_f_dn))
wrdata {folder() / 'supply_ac.txt'} ldo_re ldo_im off_re off_im on_re on_im
.endc
.end
"""


def regulator_deck():
    return f"""regulator alone at full load
{preamble()}

vsupply vdd 0 dc {{vdd}}
vbg vbg 0 {{vbg}}
xldo vdd vbg vcp 0 ldo
iload vcp 0 dc {LOAD} pulse({LOAD} {LIGHT} {STEP_DOWN} 100p 100p {STEP_UP - STEP_DOWN} 1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let supply_a = -i(vsupply)
print supply_a
dc vsupply 1.4 1.9 0.002
let vcp_alone = v(vcp)
wrdata {folder() / 'supply_dc.txt'} vcp_alone
tran 20p {STOP}
let vcp_alone = v(vcp)
wrdata {folder() / 'supply_step.txt'} vcp_alone
.endc
.end
"""


def operating_point(log, name):
    found = re.search(rf"^{name} = (\S+)", log, re.M)
    if not found:
        raise SimulationFailed(f"{name} is missing from the operating point")
    return float(found.group(1))


def dropout_mv(table, supply):
    """vdd - vcp at the supply where vcp first falls DROP below its value at the corner supply."""
    swept, out = table["v-sweep"], table["vcp_alone"]
    regulated = float(np.interp(supply, swept, out))
    edge = zero_crossing(swept[::-1], (out - regulated * (1 - DROP))[::-1])
    return 1e3 * (edge - regulated * (1 - DROP))


def ripple_mv(t, v, t0, period, cycles):
    """Largest peak-to-peak of v within one cycle, in mV, over whole cycles from t0.

    The chord from each cycle's start to its end is taken off first, so the slow supply tone does
    not count as ripple, while a ripple that repeats every cycle is left as it is.
    """
    t, v = measure._waveform(t, v)
    bounds, _ = measure._window(t, t0, period, measure._count("cycles", cycles, 1))
    spans = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.interp(times, t, v)
        chord = values[0] + (values[-1] - values[0]) * (times - start) / (stop - start)
        spans.append(np.ptp(values - chord))
    return 1e3 * worst(spans)[1]


def pulse_widths(t, v, level, start, stop):
    """Widths of the pulses of v above level that rise and fall between start and stop, in seconds."""
    rises = crossings(t, v, level, True)
    falls = crossings(t, v, level, False)
    rises = rises[(rises >= start) & (rises < stop)]
    ends = np.searchsorted(falls, rises)
    complete = ends < len(falls)
    widths = falls[ends[complete]] - rises[complete]
    widths = widths[rises[complete] + widths <= stop]
    if len(widths) == 0:
        raise SimulationFailed(f"no complete pulse above {level:.3g} V between {start:.4g} and {stop:.4g} s")
    return widths


def load_step(table):
    """(worst deviation in mV, longest settling time in ns) over the steps down and up."""
    t, v = table["time"], table["vcp_alone"]
    if t[-1] < STOP * (1 - 1e-6):
        raise SimulationFailed(f"step run stopped at {t[-1] * 1e9:.4g} ns, not {STOP * 1e9:.0f} ns")
    deviation, settle = 0.0, 0.0
    for start, stop in ((STEP_DOWN, STEP_UP), (STEP_UP, STOP)):
        inside = (t >= start) & (t <= stop)
        final = v[inside][-1]
        error = np.abs(v[inside] - final)
        deviation = max(deviation, error.max())
        outside = np.flatnonzero(error > SETTLED)
        if len(outside) and t[inside][outside[-1]] > stop - 20e-9:
            raise SimulationFailed(f"vcp still moves by {1e3 * error[-50:].max():.3g} mV at {stop * 1e9:.0f} ns")
        settle = max(settle, (t[inside][outside[-1]] - start) if len(outside) else 0.0)
    return 1e3 * deviation, 1e9 * settle


def held_rejection_db(duty, f_hz=F_HIGH):
    """Small-signal rejection at f_hz from vdd to vtune_f, the two held states weighted by the DN duty."""
    duty = measure._number("duty", duty)
    if not 0 < duty < 1:
        raise ValueError(f"a DN duty of {duty} is outside 0 to 1")
    run("supply_held", held_deck())
    sweep = read_table(folder() / "supply_ac.txt")
    at = int(np.argmin(np.abs(sweep["frequency"] - f_hz)))
    if abs(sweep["frequency"][at] / f_hz - 1) > 1e-3:
        raise SimulationFailed(f"the ac sweep has no point at {f_hz:.4g} Hz")
    locked = ((1 - duty) * (sweep["off_re"][at] + 1j * sweep["off_im"][at])
              + duty * (sweep["on_re"][at] + 1j * sweep["on_im"][at]))
    return float(-20 * np.log10(np.abs(locked)))


def main():
    held_log, held_seconds = run("supply_held", held_deck())
    alone_log, alone_seconds = run("supply_ldo", regulator_deck())
    _, pulsed_seconds = run("supply_pulsed", pulsed_deck())

    sweep = read_table(folder() / "supply_ac.txt")
    if sweep["frequency"][-1] < 0.99 * F_HIGH:
        raise SimulationFailed(f"ac sweep stopped at {sweep['frequency'][-1]:.4g} Hz")
    regulator = sweep["ldo_re"] + 1j * sweep["ldo_im"]
    between = sweep["off_re"] + 1j * sweep["off_im"]
    during = sweep["on_re"] + 1j * sweep["on_im"]

    # The two held states weighted by their time in a cycle miss the charge that the pump's
    # switched nodes take from vcp at every edge. The pulsed run has it and is the judged figure.
    locked = (1 - DN_ON) * between + DN_ON * during
    _, held_worst = worst(dict(enumerate(-20 * np.log10(np.abs(locked)))), key=min)
    _, ldo_worst = worst(dict(enumerate(-20 * np.log10(np.abs(regulator)))), key=min)

    # The tone is fitted with a quadratic drift, so that the slow settling of each node stays out of it.
    pulsed = read_table(folder() / "supply_pulsed.txt")
    window = (SETTLE, 1 / F_HIGH, round(WINDOW * F_HIGH), 2)
    supplied = fundamental(pulsed["time"], pulsed["vdd_v"], *window)
    if abs(supplied / TONE - 1) > 0.01:
        raise SimulationFailed(f"tone on vdd reads {supplied:.4g} V, not {TONE} V")
    pumped = fundamental(pulsed["time"], pulsed["vtune_f_v"], *window)
    at_pump = fundamental(pulsed["time"], pulsed["cp_v"], *window)
    regulated = fundamental(pulsed["time"], pulsed["vcp_v"], *window)
    vcp_ripple = ripple_mv(pulsed["time"], pulsed["vcp_v"], SETTLE, PERIOD, round(WINDOW / PERIOD))

    # PFD PULSES
    # Every cycle of the window must carry one pulse on each switch, at half the regulated level.
    cycles = round(WINDOW / PERIOD)
    middle = float(np.mean(pulsed["vcp_v"][pulsed["time"] >= SETTLE])) / 2
    widths = {}
    for net in ("up", "dn"):
        found = pulse_widths(pulsed["time"], pulsed[f"{net}_v"], middle, SETTLE, SETTLE + WINDOW)
        if abs(len(found) - cycles) > 1:
            raise SimulationFailed(f"{net} pulsed {len(found)} times in {cycles} cycles")
        widths[net] = float(np.mean(found))

    point = {"vcp_v": operating_point(held_log, "vcp_v"), "supply_a": operating_point(alone_log, "supply_a")}
    step_mv, settle_ns = load_step(read_table(folder() / "supply_step.txt"))

    figure("psrr_db", 20 * np.log10(TONE / pumped))
    figure("psrr_cp_db", 20 * np.log10(TONE / at_pump))
    figure("psrr_held_db", held_worst)
    figure("ldo_psrr_db", ldo_worst)
    figure("ldo_psrr_pulsed_db", 20 * np.log10(TONE / regulated))
    figure("vcp_ripple_mv", vcp_ripple)
    figure("up_width_ns", widths["up"] * 1e9)
    figure("dn_width_ns", widths["dn"] * 1e9)
    figure("dropout_mv", dropout_mv(read_table(folder() / "supply_dc.txt"), vdd()))
    figure("quiescent_ua", 1e6 * (point["supply_a"] - LOAD))
    figure("vcp_v", point["vcp_v"])
    figure("load_step_mv", step_mv)
    figure("settle_ns", settle_ns)
    figure("cpu_s", held_seconds + alone_seconds + pulsed_seconds, 3)


if __name__ == "__main__":
    spice.bench_main(main, "supply")
