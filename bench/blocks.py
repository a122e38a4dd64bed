import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from measure import crossings, cycle_means, edge_counts  # noqa: E402
from spice import ROOT, SimulationFailed, corner, folder, preamble, run, vdd  # noqa: E402


# OSCILLATOR RUNS
STEP = 5e-12            # 80 steps a cycle at 2.5 GHz
SETTLE = 10e-9          # start-up, then the varactor gates back at their taps
WINDOW = 5e-9           # about 12 cycles

FINE_MID = 0.75
COARSE_LOW, COARSE_MID, COARSE_HIGH = 0.3, 0.75, 1.2
COARSE_VOLTS = (0.3, 0.525, 0.75, 0.975, 1.2)
FINE_STEP = 0.1
TARGET_HZ = 2.40e9

# Loads standing in for blocks that have no transistors yet
OUTBUF_INPUT = "20f"    # estimate of the output buffer input
CLOCK_WIRE = "25f"      # wire load estimate, vco_buf to divider and output buffer

OSCILLATOR_PROBES = ("v(clk)", "v(outp)", "v(outn)", "v(ct)", "i(vvco)", "i(vbuf)")

sweep_seconds = 0.0
_mid_band = {}
_measured = {}


LADDER_STEP = 0.15      # vcp / 10, one segment of the oscillator's bias ladder


def gate_taps():
    """Bias of every varactor gate in spice/vco.spice, read from the ladder tap that its resistor returns to."""
    _, devices = subcircuit("vco")
    taps = {}
    for words in devices:
        if re.fullmatch(r"xr[fc]\d+[pn]", words[0]):
            gate, tap = words[1], words[2]
            taps[gate] = 10 * LADDER_STEP if tap == "vcp" else LADDER_STEP * int(tap.removeprefix("tap"))
    return taps


def nodesets(prefix):
    """.nodeset line for the varactor gates of a vco instance, prefix being for example "xvco."."""
    return ".nodeset " + " ".join(f"v({prefix}{name})={volts:.3g}" for name, volts in sorted(gate_taps().items()))


def oscillator_lines(band, fine, coarse, temperature=None, tail_a=0.0, coil_q=0.0, parents=()):
    level = vdd()
    lines = [preamble(*parents)]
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
    # preset low, as after the band search, so the gate filter's switch is open.
    lines += ["vpreset preset 0 0",
              "xvco vtune_f vtune_c band3 band2 band1 band0 outp outn ct vcp vdd_vco 0 ibias preset vco",
              "xcoil outp outn ct coil" + (f" q={coil_q:g}" if coil_q else ""),
              "xvbuf outp outn clk vdd_buf 0 vco_buf",
              f"cwire clk 0 {CLOCK_WIRE}",
              f"cout clk 0 {OUTBUF_INPUT}",
              "xdiv clk 0 vdd_div modout divout vdd_div 0 div23_tspc"]
    lines.append("ikick outn outp pulse(0 2m 0.1n 20p 20p 200p 1)")
    if tail_a:
        lines.append(f"iextra 0 ct dc {tail_a:g}")

    # The first Newton search can try varactor gates at hundreds of volts, where the kit varactor
    # overflows cosh() and ngspice prints an error although it converges. Starting the gates at
    # their taps and stepping the sources instead of gmin avoids it. rshunt is no cure, because
    # it changes the charge of the kit varactor.
    lines += [nodesets("xvco."), ".option gminsteps=0"]
    return lines


def oscillator_deck(point, name, parents=()):
    """One deck for one point (band, fine, coarse[, temperature, tail_a, coil_q]), writing name.dat.

    parents names the project's subcircuits that the bench includes from spice/ because its
    configuration does not list them as cells.
    """
    lines = ["* vco bench " + name] + oscillator_lines(*point, parents=parents)
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"tran {STEP:g} {SETTLE + WINDOW:g} {SETTLE:g} {STEP:g}",
              f"wrdata {name}.dat {' '.join(OSCILLATOR_PROBES)}",
              ".endc", ".end"]
    return "\n".join(lines)


def oscillator_point(path):
    """Frequency, tank swing, supply currents and centre-tap level of one oscillator run."""
    table = spice.read_table(path)
    time, clock = table["time"], table["v(clk)"]
    level = vdd()
    edges = crossings(time, clock, level / 2)
    if len(edges) < 8:
        raise SimulationFailed(f"{Path(path).name}: {len(edges)} clock edges, the oscillator did not start")
    if clock.max() < 0.9 * level or clock.min() > 0.1 * level:
        raise SimulationFailed(f"{Path(path).name}: clock swings {clock.min():.2f} to {clock.max():.2f} V only")

    inside = (time >= edges[0]) & (time <= edges[-1])
    differential = table["v(outp)"] - table["v(outn)"]
    span = edges[-1] - edges[0]

    def mean(name):
        return float(cycle_means(time, table[name], edges[0], span, 1)[0])

    return {
        "frequency_hz": float((len(edges) - 1) / span),
        "amplitude_v": float(differential[inside].max()),
        "current_a": -mean("i(vvco)"),
        "buffer_a": -mean("i(vbuf)"),
        "ct_v": mean("v(ct)"),
    }


def sweep(points, tag, parents=()):
    """Run points as oscillator_deck takes them, one process a point. Returns one dict a point.

    A point already run in this bench is not run again, because its deck would be the same.
    """
    global sweep_seconds
    seconds, found = 0.0, []

    # Each point gets its own process. ngspice, asked for a second operating point in one
    # session, can settle into a latched tank that has no DC meaning.
    for index, point in enumerate(points):
        key = (tuple(parents), *(float(value) for value in point))
        if key not in _measured:
            name = f"{tag}{index}"
            seconds += spice.run(name, oscillator_deck(point, name, parents))[1]
            _measured[key] = oscillator_point(folder() / f"{name}.dat")
        found.append(dict(_measured[key]))
    print(f"{tag}: {len(points)} points, {seconds:.1f} CPU s", file=sys.stderr)
    sweep_seconds += seconds
    return found


# GATE FILTER RUN
PRESET_OPEN = 3.0e-6    # preset falls here, once the gate and ct have settled from vdd
SETTLE_BY = PRESET_OPEN - 0.5e-6    # the gate must be settled this early, well inside the start-up wait
PRESET_END = 3.2e-6
BEFORE_OPEN = (-50e-9, -1e-9)
AFTER_OPEN = (20e-9, 100e-9)
SETTLED_V = 1e-3        # on the gate, about 0.7 % of the tail current
TAIL_STEP_A = 300e-6    # 5 % of the tail, into ct, for the frequency's slope against tail current


def preset_deck(band, name):
    """The oscillator with its tail gate starting at vdd and preset high, then preset falling.

    preset comes through a kit buffer on its own supply, as in pll_core. The tank is held still,
    so the run can take nanosecond steps.
    """
    level = vdd()
    edge = PRESET_OPEN + 50e-12
    lines = [f"* vco bench {name}"]
    for line in oscillator_lines(band, FINE_MID, COARSE_MID):
        if line.startswith("ikick"):
            continue
        if line == "vpreset preset 0 0":
            line = "\n".join([f"vpreset preset_logic 0 pwl(0 {level:g} {PRESET_OPEN:g} {level:g} {edge:g} 0)",
                              "vpre vdd_pre 0 {vdd}",
                              "xbpv preset_logic 0 0 vdd_pre vdd_pre preset sky130_fd_sc_hd__buf_2"])
        lines.append(line)

    # 20 ohm across the tank is far below the pair's negative resistance. The coil shorts it at DC.
    lines += ["rdamp outp outn 20", f".ic v(xvco.pgate)={level:g}"]
    probes = "v(xvco.pgate) i(vvco) v(outp) v(outn)"
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"tran 1n {PRESET_END:g} 0 2n", f"wrdata {name}.dat {probes}", ".endc", ".end"]
    return "\n".join(lines)


def _mean(time, values, start, stop):
    grid = np.linspace(start, stop, 401)
    return float(np.mean(np.interp(grid, time, values)))


def preset_step(band, centre_hz):
    """Settling of the tail gate with the switch closed, and the frequency step when preset falls.

    The step is the tail current's step at the opening times the slope of the frequency against
    tail current, from a run with TAIL_STEP_A more current into ct.
    """
    name = "preset"
    seconds = spice.run(name, preset_deck(band, name))[1]
    table = spice.read_table(folder() / f"{name}.dat")
    time, gate, current = table["time"], table["v(xvco.pgate)"], -table["i(vvco)"]
    still = np.abs(table["v(outp)"] - table["v(outn)"])[time > 0.1e-6].max()
    if still > 0.01:
        raise SimulationFailed(f"{name}: the damped tank swings {still:.3f} V")

    def around(values, window):
        return _mean(time, values, PRESET_OPEN + window[0], PRESET_OPEN + window[1])

    closed = around(gate, BEFORE_OPEN)
    away = (time < PRESET_OPEN) & (np.abs(gate - closed) > SETTLED_V)
    settle = float(time[away].max()) if away.any() else 0.0
    if settle > SETTLE_BY:
        raise SimulationFailed(f"{name}: the tail gate is still {1e3 * abs(gate[away][-1] - closed):.1f} mV "
                               f"away from its level at {1e6 * settle:.2f} us")
    gate_step = around(gate, AFTER_OPEN) - closed
    tail_step = around(current, AFTER_OPEN) - around(current, BEFORE_OPEN)

    pushed = sweep([(band, FINE_MID, COARSE_MID, spice.temperature(), TAIL_STEP_A)], "tail")[0]["frequency_hz"]
    slope = (pushed - centre_hz) / TAIL_STEP_A
    print(f"{name}: {seconds:.1f} CPU s", file=sys.stderr)
    return {"settle_s": settle, "gate_step_v": gate_step, "tail_step_a": tail_step, "hz_per_a": slope,
            "step_hz": slope * tail_step, "current_a": around(current, BEFORE_OPEN)}


def frequency(band, vtune_f, vtune_c):
    """Oscillation frequency in Hz at this corner."""
    return sweep([(band, vtune_f, vtune_c)], "freq")[0]["frequency_hz"]


def tuning_grid(band, fine_volts, coarse_volts):
    """Frequency in Hz for every pair, as an array of len(fine_volts) rows by len(coarse_volts) columns."""
    points = [(band, fine, coarse) for fine in fine_volts for coarse in coarse_volts]
    found = sweep(points, f"grid{band}_")
    return np.array([point["frequency_hz"] for point in found]).reshape(len(fine_volts), len(coarse_volts))


def band_for(f_hz):
    """Band code whose frequency at mid-range tuning is nearest f_hz.

    The bank adds capacitance in binary steps, so 1/f^2 is close to linear in the code. The end
    bands give a guess, and the guess and its neighbours are measured.
    """
    if not _mid_band:
        ends = sweep([(0, FINE_MID, COARSE_MID), (15, FINE_MID, COARSE_MID)], "ends")
        _mid_band.update({0: ends[0]["frequency_hz"], 15: ends[1]["frequency_hz"]})
    inverse = np.interp(np.arange(16), [0, 15], [_mid_band[0] ** -2, _mid_band[15] ** -2])
    guess = int(np.argmin(np.abs(inverse ** -0.5 - f_hz)))
    codes = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 15 and code not in _mid_band]
    for code, point in zip(codes, sweep([(code, FINE_MID, COARSE_MID) for code in codes], "near")):
        _mid_band[code] = point["frequency_hz"]
    measured = {code: hz for code, hz in _mid_band.items() if abs(code - guess) <= 1}
    return min(measured, key=lambda code: abs(measured[code] - f_hz))


def gains():
    """(K_vf, K_vc) in Hz/V at the band nearest 2.40 GHz, each over +-0.1 V about the middle of its range."""
    band = band_for(TARGET_HZ)
    found = sweep([(band, FINE_MID - FINE_STEP, COARSE_MID), (band, FINE_MID + FINE_STEP, COARSE_MID),
                   (band, FINE_MID, COARSE_MID - 0.1), (band, FINE_MID, COARSE_MID + 0.1)], "gain")
    hz = [point["frequency_hz"] for point in found]
    return (hz[1] - hz[0]) / (2 * FINE_STEP), (hz[3] - hz[2]) / 0.2


# DIVIDER RUNS
# The start run settles at START_WORD, so a count run that starts from its state begins with it.
START_WORD = 24
STEPS_PER_CYCLE = 50
CHAIN = ("divider", "div23_tspc", "div23")
BITS = ("p3", "p2", "p1", "p0")


def clock_hz():
    """2.4 GHz at tt. The slow and fast corners run at 2.7 GHz to show the toggle margin."""
    return 2.4e9 if corner() == "tt" else 2.7e9


def bits(word):
    offset = word - 16
    if not 0 <= offset <= 15:
        raise ValueError(f"ratio {word} lies outside 16 to 31")
    return [(offset >> bit) & 1 for bit in (3, 2, 1, 0)]


def subcircuit(name):
    """Ports and device lines of spice/NAME.spice, each line split into words."""
    text = (ROOT / "spice" / f"{name}.spice").read_text()
    body = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not body:
        raise SimulationFailed(f"spice/{name}.spice holds no subcircuit {name}")
    lines = [line.split("$")[0].split() for line in body.group(2).split("\n")]
    return body.group(1).split(), [words for words in lines if words and words[0][0] in "xXcC"]


def internal_nodes(name):
    """Nodes inside one of the divider or output buffer subcircuits, as paths below its instance."""
    ports, devices = subcircuit(name)
    nodes = set()
    for words in devices:
        if words[0][0] in "cC":
            nodes.update(words[1:3])
        elif words[-1] in CHAIN:
            nodes.update(words[1:-1])
            nodes.update(f"{words[0]}.{inner}" for inner in internal_nodes(words[-1]))
        else:
            nodes.update(words[1:5])
    return sorted(node for node in nodes if node not in ports and node not in ("0", "vss", "vdd"))


def chain_nodes():
    """Every node inside the divider of the divider deck."""
    return [f"xdiv.{node}" for node in internal_nodes("divider")]


def bench_nodes():
    """Every node of the divider deck that no source drives."""
    nets = ["clk", "clkb", "fb", "fbn", "out", "far"] + [net for name in BITS for net in (name, f"{name}_b")]
    return nets + [f"xout.{node}" for node in internal_nodes("outbuf")] + chain_nodes()


def pwl(words, bit, first_edge, delays, period, supply):
    """One ratio bit: words[0] from the start, then words[k] from delays[k - 1] ns after fb edge k - 1.

    Fb edge 0 lies at first_edge, and each later edge words[k] clock periods after the one before.
    """
    ramp = 50e-12
    level = bits(words[0])[bit] * supply
    points = [(0.0, level)]
    edge = first_edge
    for word, delay in zip(words[1:], delays):
        change = edge + delay * 1e-9
        new = bits(word)[bit] * supply
        if new != level:
            points += [(change - ramp / 2, level), (change + ramp / 2, new)]
            level = new
        edge += word * period
    return " ".join(f"{time:.6g} {value:.4g}" for time, value in points)


def divider_deck(title, period, words, first_edge, delays, stop, probes, clock_shift=0.0, ic=""):
    """Bench around the divider and the output buffer, writing the probes to title.txt.

    Times are in seconds and delays in ns. The supply currents i(vdiv) and i(vout) are written too.
    """
    supply = vdd()
    edge = 0.06 * period
    lines = [f"* {title}", preamble("divider")]

    # SUPPLIES
    # One source for each block, so each reads its own current.
    lines += [
        f"vdiv vdd_div 0 {supply}",
        f"vout vdd_out 0 {supply}",
        f"vdrv vdd_drv 0 {supply}",
        "vpfd vdd_pfd 0 1.5",
        "vss vss 0 0",
    ]

    # CLOCK DRIVER
    # Two inverters as strong as the last stages of the oscillator buffer.
    lines += [
        f"vclk src 0 pulse(0 {supply} {-clock_shift:.6g} {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})",
        "xd1p clkb src vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        "xd1n clkb src vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
        "xd2p clk clkb vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16",
        "xd2n clk clkb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16",
        "cw_clk clk vss 25f",
    ]

    # RATIO BITS
    # Each bit comes from a PWL source through two inverters, like a kit buffer after the logic.
    for index, name in enumerate(BITS):
        lines += [
            f"v{name} {name}_src 0 pwl({pwl(words, index, first_edge, delays, period, supply)})",
            f"x{name}a {name}_b {name}_src vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"x{name}b {name}_b {name}_src vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58",
            f"x{name}c {name} {name}_b vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"x{name}d {name} {name}_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        ]

    # BLOCKS AND LOADS
    # fb drives a PFD input on the 1.5 V rail, the logic buffer (3 fF) and 30 fF of wire.
    written = [f"v({name})" for name in probes] + ["i(vdiv)", "i(vout)"]
    lines += [
        "xdiv clk p3 p2 p1 p0 fb vdd_div vss divider",
        "xpfdp fbn fb vdd_pfd vdd_pfd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xpfdn fbn fb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58",
        "cw_fb fb vss 33f",
        "xout clk out vdd_out vss outbuf",
        "cspine_near out vss 0.2p",
        "rspine out far 150",
        "cspine_far far vss 0.8p",
        ic,
        f".save {' '.join(written)}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "option method=trap",
        f"tran {period / STEPS_PER_CYCLE:.4g} {stop:.6g}",
        f"wrdata {title}.txt {' '.join(written)}",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def state_at(table, time, names):
    """Node voltages at one instant, for the given node names."""
    missing = [name for name in names if f"v({name})" not in table]
    if missing:
        raise SimulationFailed(f"no waveform for {len(missing)} nodes, first {missing[0]}")
    return {name: float(np.interp(time, table["time"], table[f"v({name})"])) for name in names}


def start_run(period, phase=0.25):
    """Power-up run at START_WORD, sampled one clock phase after the first clk edge past fb edge 1."""
    stop = 5e-9 + 3.2 * START_WORD * period
    title = "divider_start"
    _, seconds = run(title, divider_deck(title, period, [START_WORD], 0.0, [], stop, bench_nodes()))
    table = spice.read_table(folder() / f"{title}.txt")
    time, supply = table["time"], vdd()

    fb = crossings(time, table["v(fb)"], supply / 2)
    clk = crossings(time, table["v(clk)"], supply / 2)
    if len(fb) < 3:
        raise SimulationFailed(f"{title}: {len(fb)} fb edges, 3 expected")

    sample = clk[clk > fb[1]][0] + phase * period
    return {
        "table": table,
        "fb": fb,
        "counts": [int(value) for value in edge_counts(clk, fb[:3])],
        "sample": sample,
        "cycles_to_fb": int(np.sum((clk > sample) & (clk < fb[2]))),
        "to_fb": fb[2] - sample,
        "seconds": seconds,
    }


def initial_state(prefix="xdiv", phase=0.25, vco_hz=None, fb_node=None):
    """.ic lines that start the chain right after an fb rising edge, with clk at the given phase.

    phase is the fraction of a clock period after the clk rising edge at the divider input (0.25 is
    the middle of the high half). fb_node, when given, is the parent net on the fb port, set too.
    Returns (lines, cycles, seconds): the .ic text, then the clk rising edges and the time from the
    start to the next fb rising edge while the ratio is START_WORD.
    """
    start = start_run(1 / (vco_hz or clock_hz()), phase)
    if start["counts"] != [START_WORD, START_WORD]:
        raise SimulationFailed(f"divider_start: counts {start['counts']} after power-up, {START_WORD} expected")
    nodes = internal_nodes("divider")
    state = state_at(start["table"], start["sample"], [f"xdiv.{node}" for node in nodes] + ["fb"])
    lines = [f".ic v({prefix}.{node})={state['xdiv.' + node]:.5g}" for node in nodes]
    if fb_node:
        lines.append(f".ic v({fb_node})={state['fb']:.5g}")
    return "\n".join(lines), start["cycles_to_fb"], start["to_fb"]
