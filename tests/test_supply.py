import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import supply  # noqa: E402
from spice import SimulationFailed  # noqa: E402

# OPERATING POINT

LOG = """Circuit: small-signal supply rejection through the fine path

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
vcp_v_dn = 1.200000e+00
vcp_v = 1.498765e+00
supply_a = 2.034000e-03
"""


def test_operating_point_reads_its_own_line():
    assert supply.operating_point(LOG, "vcp_v") == 1.498765
    assert supply.operating_point(LOG, "supply_a") == 2.034e-3


@pytest.mark.parametrize("log", ["", "No. of Data Rows : 1\nvcp_v_dn = 1.2\n", "print vcp_v\n"])
def test_operating_point_missing(log):
    with pytest.raises(SimulationFailed, match="vcp_v is missing"):
        supply.operating_point(log, "vcp_v")


def test_operating_point_garbled_value():
    with pytest.raises(ValueError, match="1.49e"):
        supply.operating_point("vcp_v = 1.49e+0x\n", "vcp_v")


# DROPOUT

def dc_sweep(low=1.4, bump=False):
    swept = np.linspace(low, 1.9, int(round((1.9 - low) / 0.002)) + 1)

    # Regulates with 10 mV/V line sensitivity, then follows vdd with a gain of 0.5 below 1.596 V
    vcp = np.minimum(1.5 + 0.01 * (swept - 1.8), 1.5 + 0.5 * (swept - 1.6))
    if bump:
        vcp[swept < 1.45] = 1.6
    return {"v-sweep": swept, "vcp_alone": vcp}


@pytest.mark.parametrize("corner, expected", [(1.8, 85.0), (1.71, 84.109)])
def test_dropout_at_one_percent_down(corner, expected):
    assert supply.dropout_mv(dc_sweep(), corner) == pytest.approx(expected, abs=1e-3)


def test_dropout_is_read_from_the_top():
    assert supply.dropout_mv(dc_sweep(bump=True), 1.8) == pytest.approx(85.0, abs=1e-3)


def test_dropout_outside_the_sweep():
    with pytest.raises(ValueError, match="never changes sign"):
        supply.dropout_mv(dc_sweep(low=1.7), 1.8)


# LOAD STEP

def step_trace(down, up, ring=0.0, stop=supply.STOP):
    """vcp after each step, a jump of amplitude volts that decays with its own time constant."""
    t = np.linspace(0, stop, int(round(stop / 10e-12)) + 1)
    v = np.full_like(t, 1.5)
    for start, (amplitude, tau) in ((supply.STEP_DOWN, down), (supply.STEP_UP, up)):
        after = t >= start + 0.1e-9
        v[after] += amplitude * np.exp(-(t[after] - start - 0.1e-9) / tau)
    late = t >= supply.STEP_UP
    v[late] += ring * np.sin(2 * np.pi * 50e6 * (t[late] - supply.STEP_UP))
    return {"time": t, "vcp_alone": v}


def settle_ns(amplitude, tau):
    return 0.1 + 1e9 * tau * np.log(abs(amplitude) / supply.SETTLED)


def test_load_step_deviation_and_settling():
    step_mv, settle = supply.load_step(step_trace((12e-3, 4e-9), (-5e-3, 3e-9)))
    assert step_mv == pytest.approx(12.0, rel=0.01)
    assert settle == pytest.approx(settle_ns(12e-3, 4e-9), abs=0.02)


@pytest.mark.parametrize("down, up", [
    ((20e-3, 2e-9), (-8e-3, 10e-9)),
    ((8e-3, 10e-9), (-20e-3, 2e-9)),
])
def test_load_step_takes_each_worst_in_both_orders(down, up):
    step_mv, settle = supply.load_step(step_trace(down, up))
    assert step_mv == pytest.approx(20.0, rel=0.01)
    assert settle == pytest.approx(settle_ns(8e-3, 10e-9), abs=0.02)


def test_load_step_fails_while_ringing():
    with pytest.raises(SimulationFailed, match="still moves"):
        supply.load_step(step_trace((10e-3, 2e-9), (-10e-3, 2e-9), ring=5e-3))


def test_load_step_rejects_a_short_run():
    with pytest.raises(SimulationFailed, match="stopped"):
        supply.load_step(step_trace((10e-3, 2e-9), (-10e-3, 2e-9), stop=300e-9))


# RIPPLE ON VCP

def pulsed_vcp(dips, tone=2e-3, period=10e-9, width=1.5e-9, step=20e-12):
    """vcp at 1.5 V with a dip of dips[k] volts in cycle k and a 1 MHz tone of tone volts peak."""
    t = np.arange(0, len(dips) * period + step / 2, step)
    cycle = np.minimum((t // period).astype(int), len(dips) - 1)
    into = t - cycle * period - 2e-9
    dip = np.where((into >= 0) & (into < width), np.sin(np.pi * np.clip(into, 0, width) / width), 0.0)
    return t, 1.5 - np.asarray(dips)[cycle] * dip + tone * np.sin(2 * np.pi * 1e6 * t)


def test_ripple_reads_the_dip_not_the_tone():
    t, v = pulsed_vcp([0.06] * 20)
    assert supply.ripple_mv(t, v, 0, 10e-9, 20) == pytest.approx(60.0, abs=0.5)


def test_ripple_of_the_tone_alone_is_small():
    t, v = pulsed_vcp([0.0] * 20, tone=40e-3)
    assert supply.ripple_mv(t, v, 0, 10e-9, 20) < 0.5


def test_ripple_sign_does_not_matter():
    t, v = pulsed_vcp([-0.03] * 10)
    assert supply.ripple_mv(t, v, 0, 10e-9, 10) == pytest.approx(30.0, abs=0.5)


@pytest.mark.parametrize("dips", [[0.02] * 5 + [0.05] * 5, [0.05] * 5 + [0.02] * 5])
def test_ripple_takes_the_worst_cycle_in_both_orders(dips):
    t, v = pulsed_vcp(dips)
    assert supply.ripple_mv(t, v, 0, 10e-9, 10) == pytest.approx(50.0, abs=0.5)


def test_ripple_window_outside_the_run():
    t, v = pulsed_vcp([0.05] * 10)
    with pytest.raises(ValueError, match="outside the waveform"):
        supply.ripple_mv(t, v, 50e-9, 10e-9, 10)


@pytest.mark.parametrize("t, v, message", [
    (None, [1.5, 1.5], "t is missing"),
    ([0, 1e-9, 2e-9], [1.5, float("nan"), 1.5], "NaN"),
    ([0, 1e-9, 2e-9], [1.5, 1.5], "samples"),
    ([0, 2e-9, 1e-9], [1.5, 1.5, 1.5], "backwards"),
    ([0, 1e-9, 2e-9], ["1.5", "x", "1.5"], "not a list of numbers"),
])
def test_ripple_rejects_bad_input(t, v, message):
    with pytest.raises(ValueError, match=message):
        supply.ripple_mv(t, v, 0, 1e-9, 1)


def test_ripple_needs_a_cycle():
    t, v = pulsed_vcp([0.05] * 2)
    with pytest.raises(ValueError, match="whole number"):
        supply.ripple_mv(t, v, 0, 10e-9, 0)


# PFD DRIVE

@pytest.fixture
def cells(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* models\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def rise_of(deck, source):
    line = next(line for line in deck.split("\n") if line.startswith(source))
    words = line[line.index("pulse(") + 6:line.index(")")].split()
    return float(words[2])


def test_pfd_drives_the_pair(cells):
    deck = supply.pulsed_deck()
    assert "spice/pfd.spice" not in deck    # the bench lists pfd, so its cells file holds it
    assert "xpfd ref fb en up upb dn dnb qu qd vcp 0 pfd" in deck
    assert "xpump up upb dn dnb en " in deck
    assert "buf_4" not in deck and "up_source" not in deck


def test_fb_leads_ref_by_the_lock_phase(cells):
    deck = supply.pulsed_deck()
    lead = rise_of(deck, "vref_src") - rise_of(deck, "vfb_src")
    assert lead == pytest.approx(54 / 360 * 10e-9, rel=1e-3)


def test_clocks_pass_through_the_source_resistance(cells):
    deck = supply.pulsed_deck()
    assert "rfb fb_src fb_in 50" in deck and "rref ref_src ref_in 50" in deck
    assert "xbuf_ref ref_in 0 0 vcp vcp ref sky130_fd_sc_hd__buf_2" in deck


def pulse_train(widths, period=10e-9, start=2e-9, edge=50e-12, step=10e-12, high=1.5):
    """Trapezoid pulses of the given widths at mid-level, one a period."""
    t = np.arange(0, start + len(widths) * period + step / 2, step)
    v = np.zeros_like(t)
    for k, width in enumerate(widths):
        rise = start + k * period
        v = np.maximum(v, np.clip(np.minimum((t - rise) / edge + 0.5, (rise + width - t) / edge + 0.5), 0, 1) * high)
    return t, v


@pytest.mark.parametrize("widths", [[1.5e-9, 0.4e-9, 2e-9], [2e-9, 0.4e-9, 1.5e-9]])
def test_pulse_widths_at_mid_level(widths):
    t, v = pulse_train(widths)
    assert supply.pulse_widths(t, v, 0.75, 0, t[-1]) == pytest.approx(widths, abs=1e-12)


def test_pulse_cut_by_the_window_is_left_out():
    t, v = pulse_train([1e-9, 1e-9, 3e-9])
    assert supply.pulse_widths(t, v, 0.75, 0, 23e-9) == pytest.approx([1e-9, 1e-9], abs=1e-12)
    assert supply.pulse_widths(t, v, 0.75, 3e-9, t[-1]) == pytest.approx([1e-9, 3e-9], abs=1e-12)


def test_pulse_below_the_level_fails():
    t, v = pulse_train([1e-9, 1e-9], high=0.71)
    with pytest.raises(SimulationFailed, match="no complete pulse"):
        supply.pulse_widths(t, v, 0.75, 0, t[-1])


def test_pulse_widths_reject_garbled_input():
    t, v = pulse_train([1e-9, 1e-9])
    v[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        supply.pulse_widths(t, v, 0.75, 0, t[-1])
    t, v = pulse_train([1e-9, 1e-9])
    with pytest.raises(ValueError, match="samples"):
        supply.pulse_widths(t, v[:-1], 0.75, 0, t[-1])


# REJECTION AT 1 MHZ

def held_sweep(monkeypatch, tmp_path, frequencies, off, on):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(supply, "run", lambda name, deck: ("", 0.0))
    monkeypatch.setattr(supply, "held_deck", lambda: "")
    rows = ["frequency ldo_re ldo_im off_re off_im on_re on_im"]
    rows += [f"{f:g} 0.1 0 {off:g} 0 {on:g} 0" for f in frequencies]
    (tmp_path / "supply_ac.txt").write_text("\n".join(rows) + "\n")


def test_held_rejection_weights_the_states_by_the_duty(monkeypatch, tmp_path):
    held_sweep(monkeypatch, tmp_path, [1e5, 1e6], off=0.01, on=0.03)
    assert supply.held_rejection_db(0.25) == pytest.approx(-20 * np.log10(0.75 * 0.01 + 0.25 * 0.03))
    assert supply.held_rejection_db(0.75) == pytest.approx(-20 * np.log10(0.25 * 0.01 + 0.75 * 0.03))
    assert supply.held_rejection_db(0.25) - supply.held_rejection_db(0.75) == pytest.approx(4.437, abs=1e-3)


@pytest.mark.parametrize("duty", [0, 1, -0.2, float("nan"), None])
def test_held_rejection_needs_a_duty_inside_the_period(monkeypatch, tmp_path, duty):
    held_sweep(monkeypatch, tmp_path, [1e5, 1e6], off=0.01, on=0.03)
    with pytest.raises(ValueError):
        supply.held_rejection_db(duty)


def test_held_rejection_needs_its_frequency_in_the_sweep(monkeypatch, tmp_path):
    held_sweep(monkeypatch, tmp_path, [1e4, 1e5], off=0.01, on=0.03)
    with pytest.raises(SimulationFailed):
        supply.held_rejection_db(0.2)
