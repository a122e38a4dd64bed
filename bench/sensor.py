import sys

import numpy as np

import pump
import spice
from measure import cycle_means
from spice import SimulationFailed, figure, folder, preamble, read_table, run

PERIOD = 10e-9
RESET = 200e-12    # PFD reset pulse, the width of UP in lock
EDGE = 50e-12
SPAN = 4.0         # deg either side of the expected threshold
RATE = 4.0         # deg per us
LEAD = 60          # cycles at the low end before each ramp
LATENCY = 4e-9     # trip is read this long after the reference edge that decided it

# name, (tap1, tap0), expected threshold in deg
TAPS = (("low", (0, 1), 50.25), ("search", (0, 0), 56.25), ("high", (1, 0), 62.25))


def phase_plan(centres=None, span=SPAN, rate=RATE):
    """Phase of every reference cycle, and the first cycle of each tap's up and down ramps.

    centres maps tap names to the middle of their ramps, the expected thresholds by default.
    """
    centres = {name: expected for name, _, expected in TAPS} | dict(centres or {})
    ramp = int(round(2 * span / (rate * 1e6 * PERIOD)))
    if ramp < 2:
        raise ValueError(f"a ramp of {2 * span} deg at {rate} deg/us lasts under two cycles")
    phases, marks = [], []
    for name, _, _ in TAPS:
        low, high = centres[name] - span, centres[name] + span
        start = len(phases) + LEAD
        phases += [low] * LEAD
        phases += list(np.linspace(low, high, ramp, endpoint=False))
        phases += list(np.linspace(high, low, ramp, endpoint=False))
        marks.append((start, start + ramp, start + 2 * ramp))
    return np.array(phases), marks


def pwl(points):
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


def dn_source(phases):
    """DN rises phase/360 of a period before each reference edge and falls with UP after the reset."""
    points = [(0.0, 0.0)]
    for cycle, phase in enumerate(phases):
        edge = (cycle + 1) * PERIOD
        rise = edge - phase / 360 * PERIOD - EDGE / 2
        fall = edge + RESET - EDGE / 2
        points += [(rise, 0.0), (rise + EDGE, 1.5), (fall, 1.5), (fall + EDGE, 0.0)]
    return pwl(points)


def tap_sources(marks, cycles):
    """tap1 and tap0 change half a period after the last cycle of the previous tap."""
    levels = {"tap1": [(0.0, 1.5 * TAPS[0][1][0])], "tap0": [(0.0, 1.5 * TAPS[0][1][1])]}
    for index in range(1, len(TAPS)):
        change = (marks[index][0] - LEAD + 0.5) * PERIOD
        for bit, name in enumerate(("tap1", "tap0")):
            levels[name] += [(change, levels[name][-1][1]), (change + EDGE, 1.5 * TAPS[index][1][bit])]
    return {name: pwl(points + [((cycles + 2) * PERIOD, points[-1][1])]) for name, points in levels.items()}


def deck(phases, marks, name="sensor", die=False):
    stop = (len(phases) + 1) * PERIOD
    taps = tap_sources(marks, len(phases))
    instance = "xsensor up dn clk tap1 tap0 trip iref_s vcp 0 sensor"

    # The kit draws mismatch in instance order, so the trim bench puts the sensor ahead of the
    # regulator and bias here and in its pump decks to give it the same devices in both.
    first, last = (instance + "\n", "") if die else ("", "\n" + instance)
    return f"""static-phase sensor thresholds
{preamble()}
{first}
* SUPPLY AND BIAS
vsupply vdd 0 {{vdd}}
vbg vbg 0 {{vbg}}
xldo vdd vbg vcp 0 ldo
xbias vcp vbg vcp vcp iref_s vdd 0 bias

* DRIVERS
* Sources with 50 ps edges drive kit cells on vcp, as the PFD outputs and the logic do.
vref ref_source 0 pulse(0 1.5 {PERIOD - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.3e})
vup up_source 0 pulse(0 1.5 {PERIOD - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {RESET - EDGE:.6e} {PERIOD:.3e})
vdn dn_source 0 pwl({dn_source(phases)})
vtap1 tap1_source 0 pwl({taps['tap1']})
vtap0 tap0_source 0 pwl({taps['tap0']})
xbref ref_source 0 0 vcp vcp clk sky130_fd_sc_hd__buf_4
xbup up_source 0 0 vcp vcp up sky130_fd_sc_hd__buf_4
xbdn dn_source 0 0 vcp vcp dn sky130_fd_sc_hd__buf_4
xbt1 tap1_source 0 0 vcp vcp tap1 sky130_fd_sc_hd__buf_1
xbt0 tap0_source 0 0 vcp vcp tap0 sky130_fd_sc_hd__buf_1
{last}
ctrip trip 0 10f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.1n {stop:.6e} 0 0.5n
let trip_v = v(trip)
let vcp_v = v(vcp)
let upb_v = v(xsensor.upb_drive)
let dnb_v = v(xsensor.dnb_drive)
wrdata {folder() / (name + '_tran.txt')} trip_v vcp_v upb_v dnb_v
.endc
.end
"""


def decisions(table, cycles):
    """trip after each reference edge, as 0 or 1."""
    times = (np.arange(cycles) + 1) * PERIOD + LATENCY
    if table["time"][-1] < times[-1]:
        raise SimulationFailed(f"run stopped at {table['time'][-1]:.4g} s")
    trip = np.interp(times, table["time"], table["trip_v"])
    supply = np.interp(times, table["time"], table["vcp_v"])
    # Written as not-settled so that a NaN in trip or vcp is caught here too.
    unsettled = np.flatnonzero(~(np.abs(trip - supply / 2) >= 0.3 * supply))
    if len(unsettled):
        raise SimulationFailed(f"trip sits between levels after edge {unsettled[0] + 1}")
    return (trip > supply / 2).astype(int)


def flip_phase(phases, decided, first, last, rising):
    """Mean phase of the flips of trip in cycles first..last-1. Chatter widens the spread, not the mean."""
    steps = np.flatnonzero(np.diff(decided[first - 1:last]) == (1 if rising else -1))
    if not len(steps):
        raise SimulationFailed(f"trip never {'rose' if rising else 'fell'} between "
                               f"{phases[first]:.1f} and {phases[last - 1]:.1f} deg")
    flips = phases[first + steps]
    return (flips.min() + flips.max()) / 2


def seen_skew(table, phases, marks, cycles=20):
    """Phase at the averager's inputs less the phase set, over the last cycles of each tap's lead (deg)."""
    skews = {}
    for (tap, _, _), (start, _, _) in zip(TAPS, marks):
        first = (start - cycles + 1) * PERIOD
        difference = cycle_means(table["time"], table["upb_v"] - table["dnb_v"], first, PERIOD, cycles)
        supply = cycle_means(table["time"], table["vcp_v"], first, PERIOD, cycles)
        skews[tap] = 360 * float(np.mean(difference) / np.mean(supply)) - phases[start - 1]
    return skews


def ramp_trips(centres=None, span=SPAN, rate=RATE, name="sensor", die=False):
    """ramp_trips(centres=None, span=4.0, rate=4.0, name="sensor", die=False) -> (trip_deg, lag_deg, skew_deg, cpu_s)

    trip_deg and lag_deg map "low", "search" and "high" to the DN phase of the ideal sources (DN
    less UP) at which trip flips with that tap and to the averager's lag on the ramp. skew_deg is
    what the sources' buffers and the sensor's input inverters add at the averager for each tap.
    """
    phases, marks = phase_plan(centres, span, rate)
    _, seconds = run(name, deck(phases, marks, name, die))
    table = read_table(folder() / f"{name}_tran.txt")
    decided = decisions(table, len(phases))
    skews = seen_skew(table, phases, marks)

    trips, lags = {}, {}
    for (tap, _, _), (start, turn, end) in zip(TAPS, marks):
        if decided[start - 1]:
            raise SimulationFailed(f"{tap} tap: trip is high at the low end of the ramp, {phases[start - 1]:.1f} deg")
        rising = flip_phase(phases, decided, start, turn, True)
        falling = flip_phase(phases, decided, turn, end, False)

        # The averager lags the ramp by the same amount both ways, so the mean of the two flips drops it.
        trips[tap] = (rising + falling) / 2
        lags[tap] = (rising - falling) / 2
    return trips, lags, skews, seconds


def trip_phases(centres=None, span=SPAN, rate=RATE, name="sensor", die=False):
    """trip_phases(centres=None, span=4.0, rate=4.0, name="sensor", die=False) -> (trip_deg, lag_deg, cpu_s)

    trip_deg and lag_deg map "low", "search" and "high" to the DN phase (DN less UP) at which trip
    flips with that tap and to the averager's lag on the ramp. Each tap's ramp runs span either side
    of its centre, the expected threshold unless centres gives another. die=True puts the sensor
    ahead of every other device, as the trim bench's pump decks do, and reads trip_deg at the
    averager's inputs (DN less UP after the sensor's own input inverters) instead of at the sources.
    """
    trips, lags, skews, seconds = ramp_trips(centres, span, rate, name, die)
    if die:
        print("skew of this deck's drivers at the averager (deg): "
              + ", ".join(f"{tap} {skew:.3f}" for tap, skew in skews.items()), file=sys.stderr)
        trips = {tap: trips[tap] + skews[tap] for tap in trips}
    return trips, lags, seconds


# OFFSET FROM THE INPUT PHASE
# The die's sensor reads DN and UP at the PFD's flip-flops, qu and qd. This run sets the phase
# between ref and fb ahead of the receivers as the pump and trim benches do, and reads what reaches
# the averager. The pump pair is left out because nothing of it loads qu or qd.

OFFSET_PHASES = np.array([48.0, 54.0, 60.0])


def offset_deck(phases=OFFSET_PHASES, name="sensor_offset"):
    stop = pump.START + pump.cycle_count(phases) * pump.PERIOD
    written = "v(xsensor.upb_drive) v(xsensor.dnb_drive) v(vcp)"
    return f"""sensor offset from the input phase
{preamble()}
xsensor qu qd ref 0 0 trip iref_s vcp 0 sensor

* SUPPLY AND BIAS
vsupply vdd 0 {{vdd}}
vbg vbg 0 {{vbg}}
xldo vdd vbg vcp 0 ldo
xbias vcp vbg vcp vcp iref_s vdd 0 bias

* CLOCKS AND PFD
ven en 0 pwl(0 0 0.5n 0 0.6n {pump.LEVEL})
vfb_src fb_src 0 {pump._clock(phases, lambda cycle: 0)}
vref_src ref_src 0 {pump._clock(phases, lambda cycle: pump.phase_at(phases, cycle))}
rfb fb_src fb_in {pump.SOURCE_OHMS}
rref ref_src ref_in {pump.SOURCE_OHMS}
xbuf_fb fb_in 0 0 vcp vcp fb sky130_fd_sc_hd__buf_2
xbuf_ref ref_in 0 0 vcp vcp ref sky130_fd_sc_hd__buf_2
xpfd ref fb en up upb dn dnb qu qd vcp 0 pfd
ctrip trip 0 10f

.save {written}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {pump.STEP:.3e} {stop:.6e}
wrdata {folder() / (name + '.dat')} {written}
.endc
.end
"""


def input_offset(phases=OFFSET_PHASES, name="sensor_offset"):
    """input_offset(phases) -> (offset at 0 deg, slope, offset at each phase, cpu_s)

    The offset is the phase that the averager sees less the phase between ref and fb (deg).
    """
    phases = np.asarray(phases, dtype=float)
    _, seconds = run(name, offset_deck(phases, name))
    table = read_table(folder() / f"{name}.dat")
    seen = table["v(xsensor.upb_drive)"] - table["v(xsensor.dnb_drive)"]
    offsets = []
    for step, phase in enumerate(phases):
        start = pump.window_start(step)
        difference = cycle_means(table["time"], seen, start, pump.PERIOD, pump.WINDOW)
        supply = cycle_means(table["time"], table["v(vcp)"], start, pump.PERIOD, pump.WINDOW)
        offsets.append(360 * np.mean(difference) / np.mean(supply) - phase)
    offsets = np.array(offsets)
    if not np.all(np.isfinite(offsets)):
        raise SimulationFailed(f"offset run gave {offsets}")
    slope, intercept = np.polyfit(phases, offsets, 1)
    return float(intercept), float(slope), offsets, seconds


def die_trips(trips, skews, offset, slope):
    """Phase between ref and fb at which the die's sensor trips, from the bench's trips at the sources.

    The averager trips at the source trip plus the source skew, and the die puts the phase plus
    the PFD's offset, a line in the phase, on the averager.
    """
    return {tap: (trips[tap] + skews[tap] - offset) / (1 + slope) for tap in trips}


def main():
    trips, lags, skews, seconds = ramp_trips()
    offset, slope, offsets, offset_seconds = input_offset()
    on_die = die_trips(trips, skews, offset, slope)
    for tap, _, _ in TAPS:
        figure(f"trip_{tap}_deg", trips[tap])
        figure(f"trip_{tap}_lag_deg", lags[tap])
        figure(f"source_skew_{tap}_deg", skews[tap])
        figure(f"die_trip_{tap}_deg", on_die[tap])
    for phase, value in zip(OFFSET_PHASES, offsets):
        figure(f"offset_{phase:.0f}_deg", value)
    figure("offset_slope", slope)
    figure("cpu_s", seconds + offset_seconds, 3)


if __name__ == "__main__":
    spice.bench_main(main, "sensor")
