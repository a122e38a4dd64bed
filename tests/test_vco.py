import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import pump  # noqa: E402
import vco  # noqa: E402
from spice import SimulationFailed  # noqa: E402

F = 2.4e9
COLUMNS = ("time", "v(clk)", "v(outp)", "v(outn)", "v(ct)", "i(vvco)", "i(vbuf)")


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
    point = vco._point(write_table(tmp_path / "freq0.dat", oscillator()))
    assert point["frequency_hz"] == pytest.approx(F, rel=1e-5)
    assert point["amplitude_v"] == pytest.approx(0.9, rel=1e-3)
    assert point["current_a"] == pytest.approx(4e-3, rel=1e-3)
    assert point["buffer_a"] == pytest.approx(2e-3, rel=1e-3)
    assert point["ct_v"] == pytest.approx(0.6, rel=1e-3)


def test_point_at_another_frequency(tmp_path):
    point = vco._point(write_table(tmp_path / "freq1.dat", oscillator(frequency=2.35e9)))
    assert point["frequency_hz"] == pytest.approx(2.35e9, rel=1e-5)


@pytest.mark.parametrize("low, high", [(0.0, 1.2), (0.6, 1.8)])
def test_point_clock_must_swing_rail_to_rail(tmp_path, low, high):
    path = write_table(tmp_path / "weak.dat", oscillator(low=low, high=high))
    with pytest.raises(SimulationFailed, match="weak.dat: clock swings"):
        vco._point(path)


@pytest.mark.parametrize("frequency, edges", [(1.0e9, 5), (1e3, 0)])
def test_point_needs_eight_edges(tmp_path, frequency, edges):
    path = write_table(tmp_path / "slow.dat", oscillator(frequency=frequency))
    with pytest.raises(SimulationFailed, match=f"slow.dat: {edges} clock edges"):
        vco._point(path)


def test_point_missing_or_garbled_table(tmp_path):
    with pytest.raises(SimulationFailed, match="was not written"):
        vco._point(tmp_path / "none.dat")
    path = write_table(tmp_path / "bad.dat", oscillator())
    path.write_text(path.read_text().replace("e-09", "e-0x", 1))
    with pytest.raises(SimulationFailed, match="unreadable number"):
        vco._point(path)


# CYCLE MEAN

def test_cycle_mean_over_whole_cycles():
    t = np.linspace(0, 10e-9, 2001)
    edges = 1e-9 + np.arange(9) / F
    assert vco._cycle_mean(t, 0.7 + 0.3 * np.sin(2 * np.pi * F * t), edges) == pytest.approx(0.7, abs=1e-6)
    assert vco._cycle_mean(t, t, edges) == pytest.approx((edges[0] + edges[-1]) / 2, rel=1e-9)


def test_cycle_mean_needs_a_cycle():
    with pytest.raises(ValueError, match="cycles"), np.errstate(invalid="ignore"):
        vco._cycle_mean(np.linspace(0, 1, 11), np.ones(11), np.array([0.5]))


# RAW FILE

RAW_HEAD = """Title: * vco bench tank state
Date: Sun Dec 20 09:11:51  2026
Command: ngspice-45
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xvco.g1)\tvoltage
\t2\ti(l.xcoil.lhalfa)\tcurrent
"""
RAW_VALUES = """Values:
 0\t4.200000000000000e-08
\t1.800000000000000e+00
\t-2.500000000000000e-03
 1\t4.200500000000000e-08
\t1.750000000000000e+00
\t2.500000000000000e-03
"""


def test_raw_columns(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW_HEAD + RAW_VALUES)
    columns = vco._raw(path)
    assert list(columns) == ["time", "v(xvco.g1)", "i(l.xcoil.lhalfa)"]
    assert np.allclose(columns["time"], [42e-9, 42.005e-9])
    assert np.allclose(columns["v(xvco.g1)"], [1.8, 1.75])
    assert np.allclose(columns["i(l.xcoil.lhalfa)"], [-2.5e-3, 2.5e-3])


@pytest.mark.parametrize("text", [
    RAW_HEAD + RAW_VALUES.rsplit("\t", 1)[0],
    RAW_HEAD,
    RAW_HEAD.replace("\n\t", "\n") + RAW_VALUES,
    RAW_HEAD + "Binary:\n\x00\x01\x02",
], ids=["cut short", "no values", "no names", "binary"])
def test_raw_garbled(tmp_path, text):
    path = tmp_path / "state.raw"
    path.write_text(text)
    with pytest.raises(SimulationFailed, match="state.raw: unreadable raw file"):
        vco._raw(path)


def test_raw_text_in_values(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW_HEAD + RAW_VALUES.replace("1.75", "1.7x"))
    with pytest.raises(ValueError):
        vco._raw(path)


# PUMP WINDOWS

def test_pump_window_lies_inside_its_phase():
    assert pump._window_start(0) == pytest.approx(50e-9)
    assert pump._window_start(8) - pump._window_start(7) == pytest.approx(40e-9)
    for step, phase in enumerate(pump.PHASES):
        first = round((pump._window_start(step) + pump.QUIET - pump.START) / pump.PERIOD)
        assert pump._phase_at(first - pump.SETTLE) == phase
        assert pump._phase_at(first + pump.WINDOW - 1) == phase
        assert pump._phase_at(first - pump.SETTLE - 1) != phase or step == 0


def pump_current(stop=None, unsettled_step=None):
    """1 mA DN pulses as wide as the phase from each fb edge, on top of +150 uA."""
    stop = pump.START + pump._cycles() * pump.PERIOD if stop is None else stop
    corners, levels = [0.0], [150e-6]
    for cycle in range(pump._cycles()):
        edge = pump.START + cycle * pump.PERIOD
        width = pump._phase_at(cycle) / 360 * pump.PERIOD
        if unsettled_step is not None and cycle == pump.WARMUP + unsettled_step * 4 + 3:
            width += 0.01 * pump.PERIOD
        corners += [edge, edge + 10e-12, edge + width, edge + width + 10e-12]
        levels += [150e-6, -850e-6, -850e-6, 150e-6]
    t = np.unique(np.concatenate((np.arange(0, stop, 20e-12), corners, [stop])))
    t = t[t <= stop]
    return {"time": t, "i(vmeter_f)": np.interp(t, corners, levels)}


def test_pump_means_follow_the_phase(capsys):
    means = pump._means(pump_current(), "i(vmeter_f)")
    assert np.allclose(means, 150e-6 - 1e-3 * pump.PHASES / 360, atol=1e-9)
    assert capsys.readouterr().err == ""


def test_pump_means_report_an_unsettled_step(capsys):
    pump._means(pump_current(unsettled_step=4), "i(vmeter_f)")
    assert capsys.readouterr().err.startswith("i(vmeter_f) at 54 degrees not settled")


def test_pump_means_short_run():
    with pytest.raises(ValueError, match="outside the waveform"):
        pump._means(pump_current(stop=300e-9), "i(vmeter_f)")
