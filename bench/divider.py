import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from blocks import BITS, START_WORD, bench_nodes, chain_nodes, clock_hz, divider_deck, start_run, state_at  # noqa: E402
from measure import crossings, cycle_means, edge_counts, rail_excursion  # noqa: E402
from spice import SimulationFailed, figure, folder, run, vdd  # noqa: E402

# RATIO SEQUENCE
# The count run starts from the state sampled after a START_WORD cycle, so WORDS begins with it.
# The rest cover every ratio of 20 to 28, both ends of the chain, the largest modulator steps
# and the change from 23 to 24 twice.
WORDS = [START_WORD, 23, 24, 16, 31, 20, 28, 21, 22, 23, 24, 25, 26, 27, 28, 20]

# RATIO BIT TIMING
# The bits change this long after the fb rising edge, early and late in turn. LATEST_P_NS is the
# latest arrival that the chain accepts with margin at every corner up to 2.7 GHz.
EARLY_P_NS = 0.2
LATEST_P_NS = 2.0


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


def arrivals(table, fb, supply):
    """Time from each ratio-bit change at the divider pins back to the fb rising edge before it."""
    late = []
    for name in BITS:
        for rising in (True, False):
            for moment in crossings(table["time"], table[f"v({name})"], supply / 2, rising):
                before = fb[fb < moment]
                if len(before):
                    late.append(moment - before[-1])
    if not late:
        raise SimulationFailed("the ratio bits never changed")
    return late


def chain_excursion(runs, supply):
    """(node and run, volts) of the chain node that goes furthest beyond the rails.

    runs maps each run name to its table and the time from which the chain divides in it.
    """
    waves = {}
    for name, (table, begin) in runs.items():
        dividing = table["time"] >= begin
        for node in chain_nodes():
            if f"v({node})" not in table:
                raise SimulationFailed(f"{name}: no waveform for chain node {node}")
            waves[f"{node} in {name}"] = table[f"v({node})"][dividing]
    return rail_excursion(waves, 0.0, supply)


# BENCH

def main():
    period = 1 / clock_hz()
    supply = vdd()

    # POWER AND EDGES AT START_WORD
    start = start_run(period)
    table, fb = start["table"], start["fb"]
    time = table["time"]
    divider_ma = -1e3 * cycle_means(time, table["i(vdiv)"], fb[1], fb[2] - fb[1], 1)[0]
    outbuf_ma = -1e3 * cycle_means(time, table["i(vout)"], fb[1], fb[2] - fb[1], 1)[0]

    falling = crossings(time, table["v(fb)"], supply / 2, rising=False)
    fb_width = falling[falling > fb[1]][0] - fb[1]
    cycle = (time > fb[1]) & (time < fb[2])
    settled = time > fb[0] + period
    fb_rise = edge_time(time[settled], table["v(fb)"][settled], supply)
    rise = edge_time(time[cycle], table["v(out)"][cycle], supply, rising=True)
    fall = edge_time(time[cycle], table["v(out)"][cycle], supply, rising=False)
    far = table["v(far)"][cycle]

    # COUNT RUN
    # Starts from every bench node at the sample instant, so fb edge 0 falls at a known time.
    state = state_at(table, start["sample"], bench_nodes())
    ic = "\n".join(f".ic v({name})={value:.5g}" for name, value in sorted(state.items()))
    first = start["to_fb"]
    delays = [LATEST_P_NS if index % 2 == 0 else EARLY_P_NS for index in range(len(WORDS) - 1)]
    stop = first + period * sum(WORDS[1:]) + 2e-9
    probes = ["clk", "fb", *BITS, *chain_nodes()]
    text = divider_deck("divider_count", period, WORDS, first, delays, stop, probes, clock_shift=start["sample"], ic=ic)
    _, seconds = run("divider_count", text)
    count = spice.read_table(folder() / "divider_count.txt")
    clk = crossings(count["time"], count["v(clk)"], supply / 2)
    edges = crossings(count["time"], count["v(fb)"], supply / 2)
    counts = [int(value) for value in edge_counts(clk, edges)]
    sys.stderr.write(f"counts {start['counts'] + counts}\nexpected {[START_WORD] * 2 + WORDS[1:]}\n")
    matched = (start["counts"] == [START_WORD] * 2 and counts == WORDS[1:]
               and abs(edges[0] - first) < period / 4)

    # RAIL EXCURSION
    # The start run counts from its first fb edge, before which the chain is still powering up.
    runs = {"divider_start": (table, fb[0]), "divider_count": (count, count["time"][0])}
    node, excursion = chain_excursion(runs, supply)
    sys.stderr.write(f"largest excursion beyond the rails: {node}\n")

    figure("count_ok", 1 if matched else 0)
    figure("first_edge_error_ps", 1e12 * abs(edges[0] - first))
    figure("p_latest_ns", 1e9 * max(arrivals(count, edges, supply)))
    figure("overshoot_v", excursion)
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
