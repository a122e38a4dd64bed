import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import blocks  # noqa: E402
import crossings  # noqa: E402
import vco  # noqa: E402
from spice import SimulationFailed  # noqa: E402

F = 2.4e9
COLUMNS = ("time", *blocks.OSCILLATOR_PROBES)


@pytest.fixture(autouse=True)
def nominal_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def write_table(path, columns):
    rows = np.column_stack([columns[name] for name in COLUMNS])
    lines = [" ".join(f"{name:<16}" for name in COLUMNS)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def oscillator(frequency=F, low=0.0, high=1.8, stop=5e-9):
    t = np.arange(0, stop + 1e-15, 5e-12)
    turn = 2 * np.pi * frequency * t + 1.0
    middle, swing = (low + high) / 2, (high - low) / 2
    return {
        "time": t,
        "v(clk)": np.clip(middle + 1.3 * swing * np.sin(turn), low, high),
        "v(outp)": 1.1 + 0.45 * np.sin(turn),
        "v(outn)": 1.1 - 0.45 * np.sin(turn),
        "v(ct)": 0.6 + 0.1 * np.cos(2 * turn),
        "i(vvco)": -(4e-3 + 1e-3 * np.sin(2 * turn)),
        "i(vbuf)": -(2e-3 + 0.5e-3 * np.cos(turn)),
    }


# POINT

def test_point_from_a_written_table(tmp_path):
    point = blocks.oscillator_point(write_table(tmp_path / "freq0.dat", oscillator()))
    assert point["frequency_hz"] == pytest.approx(F, rel=1e-5)
    assert point["amplitude_v"] == pytest.approx(0.9, rel=1e-3)
    assert point["current_a"] == pytest.approx(4e-3, rel=1e-3)
    assert point["buffer_a"] == pytest.approx(2e-3, rel=1e-3)
    assert point["ct_v"] == pytest.approx(0.6, rel=1e-3)


def test_point_at_another_frequency(tmp_path):
    point = blocks.oscillator_point(write_table(tmp_path / "freq1.dat", oscillator(frequency=2.35e9)))
    assert point["frequency_hz"] == pytest.approx(2.35e9, rel=1e-5)


@pytest.mark.parametrize("low, high", [(0.0, 1.2), (0.6, 1.8)])
def test_point_clock_must_swing_rail_to_rail(tmp_path, low, high):
    path = write_table(tmp_path / "weak.dat", oscillator(low=low, high=high))
    with pytest.raises(SimulationFailed, match="weak.dat: clock swings"):
        blocks.oscillator_point(path)


@pytest.mark.parametrize("frequency, edges", [(1.0e9, 5), (1e3, 0)])
def test_point_needs_eight_edges(tmp_path, frequency, edges):
    path = write_table(tmp_path / "slow.dat", oscillator(frequency=frequency))
    with pytest.raises(SimulationFailed, match=f"slow.dat: {edges} clock edges"):
        blocks.oscillator_point(path)


def test_point_missing_or_garbled_table(tmp_path):
    with pytest.raises(SimulationFailed, match="was not written"):
        blocks.oscillator_point(tmp_path / "none.dat")
    path = write_table(tmp_path / "bad.dat", oscillator())
    path.write_text(path.read_text().replace("e-09", "e-0x", 1))
    with pytest.raises(SimulationFailed, match="unreadable number"):
        blocks.oscillator_point(path)


def test_point_means_cover_whole_cycles_only(tmp_path):
    columns = oscillator()

    # A current that doubles after the last rising edge (4.934 ns) must not move the mean
    late = columns["time"] > 4.95e-9
    columns["i(vvco)"] = np.where(late, 2, 1) * columns["i(vvco)"]
    point = blocks.oscillator_point(write_table(tmp_path / "late.dat", columns))
    assert point["current_a"] == pytest.approx(4e-3, rel=1e-3)


# DECKS

def test_deck_writes_the_probes_the_point_reads(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = blocks.oscillator_deck((3, 0.75, 0.3), "freq0")
    written = next(line for line in deck.split("\n") if line.startswith("wrdata"))
    assert written.split()[1:] == ["freq0.dat", *blocks.OSCILLATOR_PROBES]
    assert "vb1 band1 0 1.8" in deck and "vb2 band2 0 0" in deck
    assert "vtc vtune_c 0 0.3" in deck


def test_oscillator_decks_hold_preset_low(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = blocks.oscillator_deck((3, 0.75, 0.3), "freq0").split("\n")
    assert "vpreset preset 0 0" in lines
    assert next(line for line in lines if line.startswith("xvco ")).split()[-3:] == ["ibias", "preset", "vco"]
    assert not any(line.startswith("iextra") for line in lines)
    pushed = blocks.oscillator_deck((3, 0.75, 0.75, 27.0, blocks.TAIL_STEP_A), "tail0")
    assert "iextra 0 ct dc 0.0003" in pushed.split("\n")


def test_preset_deck_opens_the_switch_through_a_kit_buffer(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = blocks.preset_deck(7, "preset").split("\n")
    assert "vpreset preset_logic 0 pwl(0 1.8 3e-06 1.8 3.00005e-06 0)" in lines
    assert "xbpv preset_logic 0 0 vdd_pre vdd_pre preset sky130_fd_sc_hd__buf_2" in lines
    assert ".ic v(xvco.pgate)=1.8" in lines and "rdamp outp outn 20" in lines
    assert not any(line.startswith(("ikick", "vpreset preset 0")) for line in lines)


def test_gate_filter_settles_inside_the_start_up_wait():
    # Preset is high from reset through the sequencer's start-up wait and the band search.
    # The search's first count needs the tail settled, so the run's deadline must lie inside the wait.
    text = (Path(__file__).resolve().parent.parent / "rtl" / "pll_ctrl.sv").read_text()
    wait_cycles = int(re.search(r"WAIT_CYCLES\s*=\s*(\d+)", text).group(1))
    assert blocks.SETTLE_BY < wait_cycles * 10e-9


def test_nodesets_cover_both_sides():
    line = blocks.nodesets("xcore.xvco.")
    assert "v(xcore.xvco.finep1)=0.6" in line and "v(xcore.xvco.finen7)=1.5" in line
    assert "v(xcore.xvco.coarsen3)=1.35" in line
    gates = [word for word in line.split()[1:] if word.startswith("v(xcore.xvco.coarse")]
    assert len(gates) % 2 == 0 and line.count("=") == 14 + len(gates)


# HOT COIL

def test_oscillator_deck_sets_the_coil_q_only_when_asked(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    assert "xcoil outp outn ct coil" in blocks.oscillator_deck((7, 0.75, 0.75, 125), "gain0").split("\n")
    hot = blocks.oscillator_deck((7, 0.75, 0.75, 125, 0.0, 7.5), "gain1").split("\n")
    assert "xcoil outp outn ct coil q=7.5" in hot and ".temp 125" in hot


def test_coil_q_rewrites_the_default_only():
    netlist = (Path(__file__).resolve().parent.parent / "spice" / "coil.spice").read_text()
    changed = crossings.with_coil_q(netlist, 7.5)
    assert changed.split("\n")[0] == ".subckt coil a b ct ia=0 ib=0 q=7.5"
    assert changed.count("{15.08/q}") == 2
    with pytest.raises(SystemExit, match="no coil subcircuit"):
        crossings.with_coil_q(changed, 7.5)


# COARSE MARGIN
# Centre band at vtune_c of 0.3, 0.75 and 1.2 V, then -40 C, 125 C and 125 C at Q = 7.5 (MHz)
SS = (2380.0, 2405.0, 2431.0, 29.3, 2412.4, 2409.2, 2399.9)


def mhz(margins):
    return {name: round(value / 1e6, 6) for name, value in margins.items()}


def test_margin_known_answer():
    found = mhz(vco.coarse_margins(*(value * 1e6 for value in SS)))
    assert found == {"side": 25.0, "drift": 3.2, "drift_hot_coil": 12.5,
                     "margin": round(25 - 17.58 - 3.2, 6), "margin_hot_coil": round(25 - 17.58 - 12.5, 6)}


@pytest.mark.parametrize("low, high, side", [(2385.0, 2440.0, 20.0), (2370.0, 2425.0, 20.0)])
def test_margin_takes_the_shorter_side(low, high, side):
    found = mhz(vco.coarse_margins(low * 1e6, 2405e6, high * 1e6, 20e6, 2405e6, 2404e6, 2403e6))
    assert found["side"] == side
    assert found["margin"] == side - 12 - 1 and found["margin_hot_coil"] == side - 12 - 2


@pytest.mark.parametrize("hot_coil", [2399.9, 2424.9])
def test_margin_hot_coil_drift_either_way(hot_coil):
    found = mhz(vco.coarse_margins(*(value * 1e6 for value in SS[:-1] + (hot_coil,))))
    assert found["drift_hot_coil"] == 12.5


@pytest.mark.parametrize("values", [
    (2405.0, 2380.0, 2431.0, 29.3, 2412.4, 2409.2, 2399.9),
    (2380.0, 2405.0, 2405.0, 29.3, 2412.4, 2409.2, 2399.9),
    (2380.0, 2405.0, 2431.0, 0.0, 2412.4, 2409.2, 2399.9),
    (2380.0, 2405.0, 2431.0, 29.3, float("nan"), 2409.2, 2399.9),
    (2380.0, 2405.0, 2431.0, 29.3, 2412.4, 2409.2, -2399.9),
])
def test_margin_garbled_input_raises(values):
    with pytest.raises(ValueError):
        vco.coarse_margins(*(value * 1e6 for value in values))
