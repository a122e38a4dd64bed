import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice
from measure import crossings, cycle_means

# RUN SETTINGS
STEP = 5e-12            # 80 steps a cycle at 2.5 GHz
SETTLE = 10e-9          # start-up, then the varactor gates back at their taps
WINDOW = 5e-9           # about 12 cycles
STATE_SETTLE = 40e-9    # runs whose node voltages seed later runs
PARALLEL = 4

FINE_MID = 0.75
COARSE_LOW, COARSE_MID, COARSE_HIGH = 0.3, 0.75, 1.2
COARSE_VOLTS = (0.3, 0.525, 0.75, 0.975, 1.2)
FINE_STEP = 0.1
TARGET_HZ = 2.40e9
WINDOW_LOW_HZ, WINDOW_HIGH_HZ = 2.34e9, 2.46e9

# Loads standing in for blocks that have no transistors yet
OUTBUF_INPUT = "20f"    # estimate of the output buffer input
CLOCK_WIRE = "25f"      # wire load estimate, vco_buf to divider and output buffer


def nodesets(prefix):
    """.nodeset line for the varactor gates of a vco instance, prefix being for example "xvco."."""
    taps = {}
    for side in "pn":
        taps.update({f"fine{side}{k}": 0.45 + 0.15 * k for k in range(1, 8)})
        taps.update({f"coarse{side}{k}": 0.45 + 0.3 * k for k in range(1, 4)})
    return ".nodeset " + " ".join(f"v({prefix}{name})={volts:.3g}" for name, volts in sorted(taps.items()))


def _bench(band, fine, coarse, temperature=None):
    level = spice.vdd()
    lines = [spice.preamble()]
    if temperature is not None:
        lines.append(f".temp {temperature}")

    # SUPPLIES AND CONTROLS
    lines += ["vvco vdd_vco 0 {vdd}", "vbuf vdd_buf 0 {vdd}", "vdiv vdd_div 0 {vdd}",
              f"vtf vtune_f 0 {fine:g}", f"vtc vtune_c 0 {coarse:g}"]
    lines += [f"vb{bit} band{bit} 0 {level * ((band >> bit) & 1):g}" for bit in (3, 2, 1, 0)]

    # REGULATOR AND BIAS
    lines += ["vldo vdd_ldo 0 {vdd}", "vbg vbg 0 {vbg}", "xldo vdd_ldo vbg vcp 0 ldo",
              "xbias vcp vbg iref_f iref_c iref_s ibias 0 bias"]

    # The pump and sensor references end in diodes on vcp, as in their own blocks.
    lines += [f"xd{name} {name} {name} vcp vcp sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
              for name in ("iref_f", "iref_c", "iref_s")]

    # OSCILLATOR AND LOADS
    lines += ["xvco vtune_f vtune_c band3 band2 band1 band0 outp outn ct vcp vdd_vco 0 ibias vco",
              "xcoil outp outn ct coil",
              "xvbuf outp outn clk vdd_buf 0 vco_buf",
              f"cwire clk 0 {CLOCK_WIRE}",
              f"cout clk 0 {OUTBUF_INPUT}",
              "xdiv clk 0 vdd_div modout divout vdd_div 0 div23_tspc"]
    lines.append("ikick outn outp pulse(0 2m 0.1n 20p 20p 200p 1)")

    # The first Newton search can try varactor gates at hundreds of volts, where the kit varactor
    # overflows cosh() and ngspice prints an error although it converges. Starting the gates at
    # their taps and stepping the sources instead of gmin avoids it. rshunt is no cure, because
    # it changes the charge of the kit varactor.
    lines += [nodesets("xvco."), ".option gminsteps=0"]
    return lines


def _deck(point, name):
    """One deck for one point (band, fine, coarse) or (band, fine, coarse, temperature), writing name.dat."""
    lines = ["* vco bench " + name] + _bench(*point)
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"tran {STEP:g} {SETTLE + WINDOW:g} {SETTLE:g} {STEP:g}",
              f"wrdata {name}.dat v(clk) v(outp) v(outn) v(ct) i(vvco) i(vbuf)",
              ".endc", ".end"]
    return "\n".join(lines)


# MEASUREMENT

def _cycle_mean(time, values, edges):
    """Mean of values over the whole cycles between the first and the last of edges."""
    cycles = len(edges) - 1
    return float(np.mean(cycle_means(time, values, edges[0], (edges[-1] - edges[0]) / cycles, cycles)))


def _point(path):
    table = spice.read_table(path)
    time, clock = table["time"], table["v(clk)"]
    level = spice.vdd()
    edges = crossings(time, clock, level / 2)
    if len(edges) < 8:
        raise spice.SimulationFailed(f"{Path(path).name}: {len(edges)} clock edges, the oscillator did not start")
    if clock.max() < 0.9 * level or clock.min() > 0.1 * level:
        raise spice.SimulationFailed(f"{Path(path).name}: clock swings {clock.min():.2f} to {clock.max():.2f} V only")

    inside = (time >= edges[0]) & (time <= edges[-1])
    differential = table["v(outp)"] - table["v(outn)"]
    return {
        "frequency_hz": float((len(edges) - 1) / (edges[-1] - edges[0])),
        "amplitude_v": float(differential[inside].max()),
        "current_a": -_cycle_mean(time, table["i(vvco)"], edges),
        "buffer_a": -_cycle_mean(time, table["i(vbuf)"], edges),
        "ct_v": _cycle_mean(time, table["v(ct)"], edges),
    }


def _sweep(points, tag):
    """Run points as _deck takes them, one process each and PARALLEL at a time. Returns one dict a point."""
    names = [f"{tag}{index}" for index in range(len(points))]
    seconds = 0.0

    # Each point gets its own process. ngspice, asked for a second operating point in one
    # session, can settle into a latched tank that has no DC meaning.
    for start in range(0, len(points), PARALLEL):
        jobs = [(name, _deck(point, name)) for name, point in zip(names[start:start + PARALLEL],
                                                                  points[start:start + PARALLEL])]
        seconds += sum(cpu for _, cpu in spice.run_many(jobs).values())
    print(f"{tag}: {len(points)} points, {seconds:.1f} CPU s", file=sys.stderr)
    _sweep.cpu_seconds = getattr(_sweep, "cpu_seconds", 0.0) + seconds
    return [_point(spice.folder() / f"{name}.dat") for name in names]


# FUNCTIONS FOR OTHER BENCHES

_mid_band = {}


def frequency(band, vtune_f, vtune_c):
    """Oscillation frequency in Hz at this corner."""
    return _sweep([(band, vtune_f, vtune_c)], "freq")[0]["frequency_hz"]


def tuning_grid(band, fine_volts, coarse_volts):
    """Frequency in Hz for every pair, as an array of len(fine_volts) rows by len(coarse_volts) columns."""
    points = [(band, fine, coarse) for fine in fine_volts for coarse in coarse_volts]
    found = _sweep(points, f"grid{band}_")
    return np.array([point["frequency_hz"] for point in found]).reshape(len(fine_volts), len(coarse_volts))


def band_for(f_hz):
    """Band code whose frequency at mid-range tuning is nearest f_hz.

    The bank adds capacitance in binary steps, so 1/f^2 is close to linear in the code. The end
    bands give a guess, and the guess and its neighbours are measured."""
    if not _mid_band:
        ends = _sweep([(0, FINE_MID, COARSE_MID), (15, FINE_MID, COARSE_MID)], "ends")
        _mid_band.update({0: ends[0]["frequency_hz"], 15: ends[1]["frequency_hz"]})
    inverse = np.interp(np.arange(16), [0, 15], [_mid_band[0] ** -2, _mid_band[15] ** -2])
    guess = int(np.argmin(np.abs(inverse ** -0.5 - f_hz)))
    codes = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 15 and code not in _mid_band]
    for code, point in zip(codes, _sweep([(code, FINE_MID, COARSE_MID) for code in codes], "near")):
        _mid_band[code] = point["frequency_hz"]
    measured = {code: hz for code, hz in _mid_band.items() if abs(code - guess) <= 1}
    return min(measured, key=lambda code: abs(measured[code] - f_hz))


def gains():
    """(K_vf, K_vc) in Hz/V at the band nearest 2.40 GHz, each over +-0.1 V about the middle of its range."""
    band = band_for(TARGET_HZ)
    found = _sweep([(band, FINE_MID - FINE_STEP, COARSE_MID), (band, FINE_MID + FINE_STEP, COARSE_MID),
                    (band, FINE_MID, COARSE_MID - 0.1), (band, FINE_MID, COARSE_MID + 0.1)], "gain")
    hz = [point["frequency_hz"] for point in found]
    return (hz[1] - hz[0]) / (2 * FINE_STEP), (hz[3] - hz[2]) / 0.2


def _raw(path):
    """Columns of an ASCII raw file as {name: array}."""
    text = Path(path).read_text()
    head, _, body = text.partition("Values:")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", head.partition("Variables:")[2], re.M)
    numbers = np.array(body.split(), dtype=float)
    width = len(names) + 1
    if len(names) < 2 or not len(numbers) or len(numbers) % width:
        raise spice.SimulationFailed(f"{Path(path).name}: unreadable raw file")
    rows = numbers.reshape(-1, width)[:, 1:]
    return {name: rows[:, index] for index, name in enumerate(names)}


def tank_state(band, vtune_f, vtune_c):
    """Tank, vco and vco_buf after a long settle, for runs that start already oscillating.

    nodes holds every node of xvco, xcoil and xvbuf (named as in this bench) and the nets outp,
    outn, ct and clk at a positive peak of outp, and averages holds their means over whole
    cycles. coil_ia and coil_ib are the coil currents at that peak, for the coil's ia and ib.
    """
    stop = STATE_SETTLE + WINDOW
    lines = ["* vco bench tank state"] + _bench(band, vtune_f, vtune_c)
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              f"tran {STEP:g} {stop:g} {stop - 3e-9:g} {STEP:g}", "write state.raw", ".endc", ".end"]
    _, seconds = spice.run("state", "\n".join(lines))
    print(f"state: {seconds:.1f} CPU s", file=sys.stderr)
    columns = _raw(spice.folder() / "state.raw")
    time = columns["time"]
    voltages = {match.group(1): column for name, column in columns.items()
                if (match := re.match(r"^v\((outp|outn|ct|clk|(?:xvco|xcoil|xvbuf)\.[^#)]+)\)$", name))}
    differential = voltages["outp"] - voltages["outn"]
    edges = crossings(time, differential, 0.0)
    if len(edges) < 3:
        raise spice.SimulationFailed("tank state: the tank is not oscillating")

    # The last positive peak of outp before the last whole cycle ends. The step is 1/80 of a
    # cycle, so the sample lies within 0.1 % of the true peak.
    inside = (time >= edges[-2]) & (time <= edges[-1])
    peak = int(np.flatnonzero(inside)[np.argmax(voltages["outp"][inside])])
    whole = (time >= edges[0]) & (time <= edges[-1])
    currents = {winding: columns.get(f"i(l.xcoil.{winding})") for winding in ("lhalfa", "lhalfb")}
    if any(column is None for column in currents.values()):
        raise spice.SimulationFailed("tank state: the coil currents were not saved")
    return {
        "frequency_hz": float((len(edges) - 1) / (edges[-1] - edges[0])),
        "amplitude_v": float(differential[whole].max()),
        "nodes": {name: float(column[peak]) for name, column in voltages.items()},
        "averages": {name: _cycle_mean(time, column, edges) for name, column in voltages.items()},
        "coil_ia": float(currents["lhalfa"][peak]),
        "coil_ib": float(currents["lhalfb"][peak]),
    }


def ic_lines(state, prefix="", key="nodes"):
    """.ic lines from tank_state(), with prefix put in front of every name.

    Note that uic needs every node, and ngspice cannot set the body nodes of the kit MOSFETs, so a
    uic start fails at the first step. Without uic the coil shorts the tank during the operating
    point. A short current pulse across the tank (about C * amplitude of charge) with the
    averages as .ic starts the tank within 2 ns of its settled frequency.
    """
    return [f".ic v({prefix}{node})={volts:.6g}" for node, volts in sorted(state[key].items())]


# FIGURES

def main():
    # End bands, then every band that can reach 2.34 to 2.46 GHz
    ends = _sweep([(0, FINE_MID, COARSE_MID), (15, FINE_MID, COARSE_MID),
                   (0, FINE_MID, COARSE_HIGH), (15, FINE_MID, COARSE_LOW)], "end")
    mid = {0: ends[0]["frequency_hz"], 15: ends[1]["frequency_hz"]}
    centres = {0: ends[0], 15: ends[1]}
    high, low = {0: ends[2]["frequency_hz"]}, {15: ends[3]["frequency_hz"]}
    spice.figure("band_low_ghz", low[15] / 1e9)
    spice.figure("band_high_ghz", high[0] / 1e9)

    # The bank adds capacitance in binary steps, so 1/f^2 is close to linear in the code.
    # Bands within two steps of the window are measured.
    inverse = np.interp(np.arange(16), [0, 15], [mid[0] ** -2, mid[15] ** -2])
    predicted = inverse ** -0.5
    step = (mid[0] - mid[15]) / 15
    near = [band for band in range(16)
            if WINDOW_LOW_HZ - 2 * step <= predicted[band] <= WINDOW_HIGH_HZ + 2 * step]
    points, slots = [], []
    for band in near:
        for table, coarse in ((low, COARSE_LOW), (mid, COARSE_MID), (high, COARSE_HIGH)):
            if band not in table:
                points.append((band, FINE_MID, coarse))
                slots.append((table, band))
    for (table, band), point in zip(slots, _sweep(points, "band")):
        table[band] = point["frequency_hz"]
        if table is mid:
            centres[band] = point
    _mid_band.update(mid)

    # Overlap of each pair of neighbours that reaches into the window
    order = sorted(near, key=mid.get)
    if low[order[0]] > WINDOW_LOW_HZ or high[order[-1]] < WINDOW_HIGH_HZ:
        raise spice.SimulationFailed("the measured bands do not cover 2.34 to 2.46 GHz")
    overlaps = [100 * (high[lower] - low[upper]) / (mid[upper] - mid[lower])
                for lower, upper in zip(order, order[1:])
                if high[upper] >= WINDOW_LOW_HZ and low[lower] <= WINDOW_HIGH_HZ]
    spice.figure("overlap_pct", min(overlaps))

    # Gains and temperature drift at the band nearest 2.40 GHz
    band = min(near, key=lambda code: abs(mid[code] - TARGET_HZ))
    inner = [volts for volts in COARSE_VOLTS if volts not in (COARSE_LOW, COARSE_MID, COARSE_HIGH)]
    extra = [(band, FINE_MID - FINE_STEP, COARSE_MID), (band, FINE_MID + FINE_STEP, COARSE_MID)]
    extra += [(band, FINE_MID, volts) for volts in inner]
    extra += [(band, FINE_MID, COARSE_MID, -40), (band, FINE_MID, COARSE_MID, 125)]
    found = [point["frequency_hz"] for point in _sweep(extra, "gain")]
    coarse_hz = {COARSE_LOW: low[band], COARSE_MID: mid[band], COARSE_HIGH: high[band]}
    coarse_hz.update(zip(inner, found[2:2 + len(inner)]))
    slopes = np.diff([coarse_hz[volts] for volts in COARSE_VOLTS]) / np.diff(COARSE_VOLTS)
    spice.figure("centre_band", band)
    spice.figure("kvf_mhz_v", (found[1] - found[0]) / (2 * FINE_STEP) / 1e6)
    spice.figure("kvc_mhz_v_low", slopes.min() / 1e6)
    spice.figure("kvc_mhz_v_high", slopes.max() / 1e6)

    # Tank and supply at the centre band, vtune at mid-range
    rank = order.index(band)
    centre = centres[band]
    spice.figure("amplitude_v", centre["amplitude_v"])
    spice.figure("current_ma", centre["current_a"] * 1e3)
    spice.figure("buffer_ma", centre["buffer_a"] * 1e3)

    # Either side of the preset, the coarse range must hold 0.6 step plus the drift over temperature.
    neighbours = [mid[order[index]] for index in (rank - 1, rank + 1) if 0 <= index < len(order)]
    local_step = np.mean([abs(mid[band] - hz) for hz in neighbours])
    drift = abs(found[-1] - found[-2])
    side = min(mid[band] - low[band], high[band] - mid[band])
    spice.figure("band_step_mhz", local_step / 1e6)
    spice.figure("drift_mhz", drift / 1e6)
    spice.figure("coarse_margin_mhz", (side - 0.6 * local_step - drift) / 1e6)
    print(f"total: {_sweep.cpu_seconds:.1f} CPU s", file=sys.stderr)


if __name__ == "__main__":
    spice.bench_main(main, "vco")
