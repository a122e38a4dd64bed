import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from measure import crossings, cycle_means, edge_counts  # noqa: E402
from spice import ROOT, SimulationFailed, corner, figure, folder, preamble, run, vdd  # noqa: E402

# RATIO SEQUENCE
# The count run starts from the state sampled after a START_WORD cycle, so WORDS begins with it.
# The rest cover every ratio of 20 to 28, both ends of the chain, the largest modulator steps
# and the change from 23 to 24 twice.
START_WORD = 24
WORDS = [24, 23, 24, 16, 31, 20, 28, 21, 22, 23, 24, 25, 26, 27, 28, 20]

# RATIO BIT TIMING
# The bits change this long after the fb rising edge, early and late in turn. LATEST_P_NS is the
# latest arrival that the chain accepts with margin at every corner up to 2.7 GHz.
EARLY_P_NS = 0.2
LATEST_P_NS = 2.0

STEPS_PER_CYCLE = 50
SOURCES = ("vdd_div", "vdd_out", "vdd_drv", "vdd_pfd", "vss", "src")
CHAIN = ("divider", "div23_tspc", "div23")


def clock_hz():
    """2.4 GHz at tt. The slow and fast corners run at 2.7 GHz to show the toggle margin."""
    return 2.4e9 if corner() == "tt" else 2.7e9


def bits(word):
    offset = word - 16
    if not 0 <= offset <= 15:
        raise ValueError(f"ratio {word} lies outside 16 to 31")
    return [(offset >> bit) & 1 for bit in (3, 2, 1, 0)]


# RAW FILES

def read_raw(path):
    """Every vector of an ngspice binary raw file of one real transient: {name: array}."""
    path = Path(path)
    if not path.exists():
        raise SimulationFailed(f"{path.name} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationFailed(f"{path.name} is not a binary raw file")
    header = data[:marker].decode().split("\n")
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
    first = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[first:first + count]]
    values = np.frombuffer(data[marker + 8:marker + 8 + 8 * count * points], dtype=float)
    if len(values) != count * points:
        raise SimulationFailed(f"{path.name} is cut short")
    values = values.reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def state_at(vectors, time, names):
    """Node voltages at one instant, for the given node names."""
    missing = [name for name in names if f"v({name})" not in vectors]
    if missing:
        raise SimulationFailed(f"no waveform for {len(missing)} nodes, first {missing[0]}")
    return {name: float(np.interp(time, vectors["time"], vectors[f"v({name})"])) for name in names}


def bench_nodes(vectors):
    """Every node of a bench run that no source drives."""
    return [name[2:-1] for name in vectors
            if name.startswith("v(") and "#" not in name
            and name[2:-1] not in SOURCES and not name.endswith("_src)")]


# CHAIN NODES

def subcircuit(name):
    text = (ROOT / "spice" / f"{name}.spice").read_text()
    body = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not body:
        raise SimulationFailed(f"spice/{name}.spice holds no subcircuit {name}")
    lines = [line.split("$")[0].split() for line in body.group(2).split("\n")]
    return body.group(1).split(), [words for words in lines if words and words[0][0] in "xXcC"]


def internal_nodes(name):
    """Nodes inside one of the chain subcircuits, as paths below its instance."""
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


def ic_nodes(prefix="xdiv"):
    """Nodes that initial_state sets: every node inside the divider, as paths under prefix.

    Right after an fb rising edge all four cell outputs (c1, c2, c3, c4) have just risen, the
    end-of-cycle flip-flop of the last cell (fb) is set and the other three are clear. The ratio
    bits of the coming cycle are not sampled yet, so the same state serves for every word.
    """
    return [f"{prefix}.{node}" for node in internal_nodes("divider")]


# DECK

def deck(title, period, words, first_edge, delays, stop, clock_shift=0.0, ic="", save=None):
    """Bench around the divider and the output buffer. Times in seconds, delays in ns.

    save lists the vectors to keep, all of them when it is None.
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
    for index, name in enumerate(("p3", "p2", "p1", "p0")):
        lines += [
            f"v{name} {name}_src 0 pwl({pwl(words, index, first_edge, delays, period, supply)})",
            f"x{name}a {name}_b {name}_src vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"x{name}b {name}_b {name}_src vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58",
            f"x{name}c {name} {name}_b vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"x{name}d {name} {name}_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        ]

    # BLOCKS AND LOADS
    # fb drives a PFD input on the 1.5 V rail, the logic buffer (3 fF) and 30 fF of wire.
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
        f".save {' '.join(save)}" if save else "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran {period / STEPS_PER_CYCLE:.4g} {stop:.6g}",
        "set filetype=binary",
        f"write {title}.raw",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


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


# START RUN

def start_run(period, phase=0.25):
    """Power-up run at START_WORD, sampled one clock phase after the first clk edge past fb edge 1."""
    stop = 5e-9 + 3.2 * START_WORD * period
    _, seconds = run("divider_start", deck("divider_start", period, [START_WORD], 0.0, [], stop))
    vectors = read_raw(folder() / "divider_start.raw")
    time, supply = vectors["time"], vdd()

    fb = crossings(time, vectors["v(fb)"], supply / 2)
    clk = crossings(time, vectors["v(clk)"], supply / 2)
    if len(fb) < 3:
        raise SimulationFailed(f"divider_start: {len(fb)} fb edges, 3 expected")

    sample = clk[clk > fb[1]][0] + phase * period
    return {
        "vectors": vectors,
        "fb": fb,
        "counts": [int(value) for value in edge_counts(clk, fb[:3])],
        "sample": sample,
        "cycles_to_fb": int(np.sum((clk > sample) & (clk < fb[2]))),
        "to_fb": fb[2] - sample,
        "seconds": seconds,
    }


# INITIAL STATE FOR LOOP RUNS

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
    state = state_at(start["vectors"], start["sample"], [f"xdiv.{node}" for node in nodes] + ["fb"])
    lines = [f".ic v({prefix}.{node})={state['xdiv.' + node]:.5g}" for node in nodes]
    if fb_node:
        lines.append(f".ic v({fb_node})={state['fb']:.5g}")
    return "\n".join(lines), start["cycles_to_fb"], start["to_fb"]


# MEASUREMENTS

def edge_time(time, wave, supply, rising=True):
    """Mean 20 to 80 % transition time over the edges of one sense."""
    low = crossings(time, wave, 0.2 * supply, rising)
    high = crossings(time, wave, 0.8 * supply, rising)
    starts, ends = (low, high) if rising else (high, low)
    spans = [ends[ends > begin][0] - begin for begin in starts if np.any(ends > begin)]
    if not spans:
        raise SimulationFailed("no complete edge to time")
    return float(np.mean(spans))


def arrivals(vectors, fb, supply):
    """Time from each ratio-bit change at the divider pins back to the fb rising edge before it."""
    late = []
    for name in ("p3", "p2", "p1", "p0"):
        for rising in (True, False):
            for moment in crossings(vectors["time"], vectors[f"v({name})"], supply / 2, rising):
                before = fb[fb < moment]
                if len(before):
                    late.append(moment - before[-1])
    if not late:
        raise SimulationFailed("the ratio bits never changed")
    return late


# BENCH

def main():
    period = 1 / clock_hz()
    supply = vdd()

    # POWER AND EDGES AT START_WORD
    start = start_run(period)
    vectors, fb = start["vectors"], start["fb"]
    time = vectors["time"]
    divider_ma = -1e3 * cycle_means(time, vectors["i(vdiv)"], fb[1], fb[2] - fb[1], 1)[0]
    outbuf_ma = -1e3 * cycle_means(time, vectors["i(vout)"], fb[1], fb[2] - fb[1], 1)[0]

    falling = crossings(time, vectors["v(fb)"], supply / 2, rising=False)
    fb_width = falling[falling > fb[1]][0] - fb[1]
    cycle = (time > fb[1]) & (time < fb[2])
    settled = time > fb[0] + period
    fb_rise = edge_time(time[settled], vectors["v(fb)"][settled], supply)
    rise = edge_time(time[cycle], vectors["v(out)"][cycle], supply, rising=True)
    fall = edge_time(time[cycle], vectors["v(out)"][cycle], supply, rising=False)
    far = vectors["v(far)"][cycle]

    # COUNT RUN
    # Starts from every bench node at the sample instant, so fb edge 0 falls at a known time.
    state = state_at(vectors, start["sample"], bench_nodes(vectors))
    ic = "\n".join(f".ic v({name})={value:.5g}" for name, value in sorted(state.items()))
    first = start["to_fb"]
    delays = [LATEST_P_NS if index % 2 == 0 else EARLY_P_NS for index in range(len(WORDS) - 1)]
    stop = first + period * sum(WORDS[1:]) + 2e-9
    probes = ["v(clk)", "v(fb)", "v(p3)", "v(p2)", "v(p1)", "v(p0)"]
    text = deck("divider_count", period, WORDS, first, delays, stop, clock_shift=start["sample"], ic=ic, save=probes)
    _, seconds = run("divider_count", text)
    count = read_raw(folder() / "divider_count.raw")
    clk = crossings(count["time"], count["v(clk)"], supply / 2)
    edges = crossings(count["time"], count["v(fb)"], supply / 2)
    counts = [int(value) for value in edge_counts(clk, edges)]
    sys.stderr.write(f"counts {start['counts'] + counts}\nexpected {[START_WORD] * 2 + WORDS[1:]}\n")
    matched = (start["counts"] == [START_WORD] * 2 and counts == WORDS[1:]
               and abs(edges[0] - first) < period / 4)

    figure("count_ok", 1 if matched else 0)
    figure("first_edge_error_ps", 1e12 * abs(edges[0] - first))
    figure("p_latest_ns", 1e9 * max(arrivals(count, edges, supply)))
    figure("fb_width_ns", 1e9 * fb_width)
    figure("fb_rise_ps", 1e12 * fb_rise)
    figure("divider_ma", divider_ma)
    figure("outbuf_ma", outbuf_ma)
    figure("outbuf_rise_ps", 1e12 * rise)
    figure("outbuf_fall_ps", 1e12 * fall)
    figure("outbuf_far_swing_pct", 100 * (far.max() - far.min()) / supply)
    figure("clock_ghz", 1e-9 / period)
    figure("cpu_s", start["seconds"] + seconds)


if __name__ == "__main__":
    spice.bench_main(main, "divider")
