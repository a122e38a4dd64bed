import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from divider import arrivals, bits, edge_time, internal_nodes, pwl, read_raw  # noqa: E402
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


# RAW FILES

def raw_bytes(names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype=float).tobytes()


def test_read_raw_returns_each_vector(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(["time", "v(fb)", "v(clk)"], [[0, 0.1, 1.8], [1e-9, 1.7, 0.2]]))
    vectors = read_raw(path)
    assert list(vectors["v(fb)"]) == [0.1, 1.7]
    assert list(vectors["v(clk)"]) == [1.8, 0.2]


def test_read_raw_cut_short_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(["time", "v(fb)"], [[0, 0.1], [1e-9, 1.7]])[:-8])
    with pytest.raises(SimulationFailed):
        read_raw(path)


def test_read_raw_missing_file_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        read_raw(tmp_path / "none.raw")


# CHAIN NODES

def test_internal_nodes_cover_every_cell_and_no_port():
    nodes = internal_nodes("divider")
    assert {"c1", "mod1", "x0.an", "x1.ma1", "x3.m"} <= set(nodes)
    assert not {"clk", "fb", "p0", "vdd", "vss"} & set(nodes)
    assert all(not node.startswith("x0.") or node.split(".")[1] not in ("clk", "p", "modin") for node in nodes)
