import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from blocks import bench_nodes, bits, chain_nodes, divider_deck, internal_nodes, pwl, state_at  # noqa: E402
from divider import arrivals, chain_excursion, edge_time  # noqa: E402
from spice import SimulationFailed  # noqa: E402

SUPPLY = 1.8


def trapezoid(rise, fall, period=1e-9, cycles=4, step=1e-12):
    time = np.arange(0, cycles * period, step)
    phase = time % period
    high = period / 2
    wave = np.clip(np.minimum(phase / rise, (high + fall - phase) / fall), 0, 1)
    return time, SUPPLY * wave


# RATIO BITS

def test_bits_of_the_chain_ends_and_the_hazard_pair():
    assert bits(16) == [0, 0, 0, 0]
    assert bits(31) == [1, 1, 1, 1]
    assert bits(23) == [0, 1, 1, 1]
    assert bits(24) == [1, 0, 0, 0]


@pytest.mark.parametrize("word", [15, 32])
def test_bits_outside_the_chain_fail(word):
    with pytest.raises(ValueError):
        bits(word)


def test_pwl_changes_each_bit_after_its_fb_edge():
    period = 0.4e-9
    first = 10e-9
    text = pwl([24, 23, 16], 0, first, [1.0, 2.0], period, SUPPLY)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]

    # p3 falls at 24 to 23 only, 1 ns after fb edge 0, and stays low for 16
    assert levels[0] == SUPPLY and levels[-1] == 0
    assert np.isclose(np.mean(times[1:3]), first + 1e-9)
    assert len(times) == 3


def test_pwl_times_the_second_change_from_the_ratio_before_it():
    period = 0.4e-9
    first = 10e-9
    text = pwl([24, 23, 16], 3, first, [1.0, 2.0], period, SUPPLY)
    values = [float(word) for word in text.split()]
    times = values[0::2]

    # p0 rises at 23 and falls at 16, which comes 23 periods after fb edge 0
    assert np.isclose(np.mean(times[1:3]), first + 1e-9)
    assert np.isclose(np.mean(times[3:5]), first + 23 * period + 2e-9)


# EDGES

def test_edge_time_reads_rise_and_fall_apart():
    time, wave = trapezoid(rise=100e-12, fall=50e-12)
    assert edge_time(time, wave, SUPPLY, rising=True) == pytest.approx(60e-12, rel=0.03)
    assert edge_time(time, wave, SUPPLY, rising=False) == pytest.approx(30e-12, rel=0.03)


def test_edge_time_without_an_edge_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(SimulationFailed):
        edge_time(time, np.full(100, 0.5 * SUPPLY), SUPPLY)


def test_arrivals_measure_from_the_fb_edge_before_each_change():
    time = np.linspace(0, 30e-9, 30001)
    fb = np.array([5e-9, 15e-9, 25e-9])
    late = np.where(time > 17.5e-9, SUPPLY, 0.0)
    early = np.where(time > 6e-9, 0.0, SUPPLY)
    vectors = {"time": time, "v(p3)": late, "v(p2)": early, "v(p1)": np.zeros_like(time), "v(p0)": np.zeros_like(time)}
    measured = sorted(arrivals(vectors, fb, SUPPLY))
    assert measured == pytest.approx([1e-9, 2.5e-9], abs=2e-12)


def test_arrivals_without_a_change_fail():
    time = np.linspace(0, 10e-9, 101)
    vectors = {"time": time, **{f"v(p{bit})": np.zeros_like(time) for bit in range(4)}}
    with pytest.raises(SimulationFailed):
        arrivals(vectors, np.array([1e-9]), SUPPLY)


# CHAIN NODES

def test_internal_nodes_cover_every_cell_and_no_port():
    nodes = internal_nodes("divider")
    assert {"c1", "mod1", "x0.an", "x1.ma1", "x3.m"} <= set(nodes)
    assert not {"clk", "fb", "p0", "vdd", "vss"} & set(nodes)
    assert all(not node.startswith("x0.") or node.split(".")[1] not in ("clk", "p", "modin") for node in nodes)


def test_bench_nodes_hold_the_chain_the_buffer_and_the_bits():
    nodes = bench_nodes()
    assert set(chain_nodes()) <= set(nodes)
    assert {"clk", "fb", "p3_b", "xout.n3", "far"} <= set(nodes)
    assert not {"src", "p0_src", "vdd_div", "vss"} & set(nodes)
    assert len(nodes) == len(set(nodes))


def test_state_at_interpolates_each_node():
    table = {"time": np.array([0, 1e-9, 2e-9]), "v(fb)": np.array([0, 1.8, 1.8]), "v(c1)": np.array([1.8, 0.6, 0])}
    assert state_at(table, 0.25e-9, ["fb", "c1"]) == pytest.approx({"fb": 0.45, "c1": 1.5})
    with pytest.raises(SimulationFailed, match="first c2"):
        state_at(table, 0.25e-9, ["fb", "c2"])


# DECK

def test_deck_saves_and_writes_the_probes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = divider_deck("divider_count", 0.4e-9, [24, 23], 5e-9, [2.0], 20e-9, ["clk", "xdiv.x0.xa"])
    lines = deck.split("\n")
    written = ["v(clk)", "v(xdiv.x0.xa)", "i(vdiv)", "i(vout)"]
    assert next(line for line in lines if line.startswith(".save")).split()[1:] == written
    assert next(line for line in lines if line.startswith("wrdata")).split()[1:] == ["divider_count.txt", *written]


# RAIL EXCURSION

def chain_table(high, low, begin=1e-9):
    """Every chain node at mid-rail, one node above vdd and one below vss after begin, and a spike before it."""
    time = np.linspace(0, 4e-9, 401)
    table = {"time": time, **{f"v({node})": np.full_like(time, SUPPLY / 2) for node in chain_nodes()}}
    table["v(xdiv.x0.xa_1)"] = np.where(time > 2e-9, SUPPLY + high, SUPPLY)
    table["v(xdiv.x1.ma1)"] = np.where(time > 3e-9, -low, 0.0)
    table["v(xdiv.x2.a)"] = np.where(time < begin / 2, SUPPLY + 1.0, SUPPLY / 2)
    return table


@pytest.mark.parametrize("high, low, node", [(0.25, 0.1, "xdiv.x0.xa_1"), (0.1, 0.25, "xdiv.x1.ma1")])
def test_chain_excursion_takes_the_worst_side(high, low, node):
    name, volts = chain_excursion({"run": (chain_table(high, low), 1e-9)}, SUPPLY)
    assert name == f"{node} in run"
    assert volts == pytest.approx(0.25, abs=1e-9)


def test_chain_excursion_skips_the_power_up_and_reads_every_run():
    runs = {"start": (chain_table(0.05, 0.02), 1e-9), "count": (chain_table(0.0, 0.12, begin=0.0), 0.0)}
    name, volts = chain_excursion(runs, SUPPLY)
    assert name == "xdiv.x1.ma1 in count"
    assert volts == pytest.approx(0.12, abs=1e-9)


def test_chain_excursion_without_a_node_fails():
    table = chain_table(0.1, 0.1)
    del table["v(xdiv.x3.m)"]
    with pytest.raises(SimulationFailed, match="xdiv.x3.m"):
        chain_excursion({"run": (table, 0.0)}, SUPPLY)
