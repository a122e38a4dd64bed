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
