import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import pump  # noqa: E402

PHASES = np.arange(18.0, 91.0, 9.0)


@pytest.fixture
def cells(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def lines_of(deck, start):
    return [line for line in deck.split("\n") if line.startswith(start)]


# LABELS

@pytest.mark.parametrize("hold, label", [(0.3, "0v3"), (0.75, "0v75"), (1.2, "1v2"), (1.0, "1")])
def test_hold_label(hold, label):
    assert pump.hold_label(hold) == label


# DECK

def test_trim_bits_most_significant_first(cells):
    deck = pump._deck("p", 0.75, code=5)
    assert lines_of(deck, "vtrim") == ["vtrim3 trim3 0 0.0", "vtrim2 trim2 0 1.5",
                                       "vtrim1 trim1 0 0.0", "vtrim0 trim0 0 1.5"]


@pytest.mark.parametrize("code, scale", [(8, 1.0), (0, 0.75), (15, 0.75 + 15 / 32)])
def test_feed_follows_the_trimmed_offset(cells, code, scale):
    feed = lines_of(pump._deck("p", 0.75, code=code), "ifeed_c")[0]
    assert f"0.6n {pump.COARSE_OS * scale:.6e}" in feed


def test_sensor_comes_first_on_the_flip_flop_outputs(cells):
    plain = pump._deck("p", 0.75)
    with_sensor = pump._deck("p", 0.75, sensor=True)
    assert not lines_of(plain, "xsensor") and lines_of(plain, "vload_s")
    order = [line.split()[0] for line in with_sensor.split("\n") if line.startswith("x")]
    assert order[0] == "xsensor"
    assert lines_of(with_sensor, "xsensor")[0].startswith("xsensor qu qd ref ")
    assert "v(xsensor.upb_drive) v(xsensor.dnb_drive) v(vcp)" in with_sensor and "xsensor." not in plain
    assert not lines_of(with_sensor, "vload_s")


def rises(deck, source):
    text = deck[deck.index(source):]
    words = [word for word in text[text.index("pwl(") + 4:text.index(")")].split() if word != "+"]
    return np.array(words[2::8], dtype=float)


@pytest.mark.parametrize("phases", [[30.0, 60.0], [60.0, 30.0]])
def test_ref_lags_fb_by_the_phase(cells, phases):
    deck = pump._deck("p", 0.75, phases=phases)
    lag = rises(deck, "vref_src") - rises(deck, "vfb_src")
    for step, phase in enumerate(phases):
        window = pump.WARMUP + step * (pump.SETTLE + pump.WINDOW) + pump.SETTLE
        assert lag[window] == pytest.approx(phase / 360 * pump.PERIOD, rel=1e-4)


@pytest.mark.parametrize("sensor", [False, True])
def test_deck_saves_only_what_it_writes(cells, sensor):
    deck = pump._deck("p", 0.75, sensor=sensor)
    saved = lines_of(deck, ".save ")[0].split()[1:]
    written = lines_of(deck, "wrdata ")[0].split()[2:]
    assert saved == written and len(written) == (9 if sensor else 6)


# MEASUREMENT

def pump_current(phases, offset=15e-6, cp=100e-6):
    return offset - cp * np.asarray(phases) / 360


def test_analyse_known_pump():
    found = pump.analyse(PHASES, pump_current(PHASES))
    assert found.zero_deg == pytest.approx(54.0)
    assert found.gain_ua_per_deg == pytest.approx(100 / 360)
    assert found.linearity_pct == pytest.approx(0.0, abs=1e-9)


def test_analyse_catches_a_larger_offset_and_a_swapped_sign():
    assert pump.analyse(PHASES, pump_current(PHASES, offset=22.5e-6)).zero_deg == pytest.approx(81.0)
    assert pump.analyse(PHASES, pump_current(PHASES, cp=200e-6)).zero_deg == pytest.approx(27.0)
    assert pump.analyse(PHASES, -pump_current(PHASES)).gain_ua_per_deg == pytest.approx(-100 / 360)


def test_analyse_without_a_zero_fails():
    with pytest.raises(ValueError, match="never changes sign"):
        pump.analyse(PHASES, pump_current(PHASES, offset=40e-6))


def synthetic_table(phases, currents, step=20e-12):
    stop = pump.START + pump.cycle_count(phases) * pump.PERIOD
    time = np.arange(0, stop + step / 2, step)
    cycle = np.floor((time - pump.START) / pump.PERIOD).astype(int)
    index = np.clip((cycle - pump.WARMUP) // (pump.SETTLE + pump.WINDOW), 0, len(phases) - 1)
    return {"time": time, "i(vmeter_c)": np.asarray(currents)[index]}


def test_means_read_each_window():
    phases = [40.0, 50.0, 60.0]
    currents = [2e-6, 1e-6, -1.5e-6]
    means = pump._means(synthetic_table(phases, currents), "i(vmeter_c)", phases)
    assert means == pytest.approx(currents, rel=0.02)


def test_means_of_a_short_run_fail():
    phases = [40.0, 50.0, 60.0]
    table = synthetic_table(phases, [2e-6, 1e-6, -1.5e-6])
    short = {name: values[: len(values) // 2] for name, values in table.items()}
    with pytest.raises(ValueError, match="outside the waveform"):
        pump._means(short, "i(vmeter_c)", phases)


def test_means_of_a_nan_fail():
    phases = [40.0, 50.0]
    table = synthetic_table(phases, [2e-6, 1e-6])
    table["i(vmeter_c)"] = table["i(vmeter_c)"].copy()
    table["i(vmeter_c)"][len(table["time"]) // 2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        pump._means(table, "i(vmeter_c)", phases)


def test_sweep_rejects_bad_requests():
    with pytest.raises(ValueError, match="code 16"):
        pump.sweep(16, PHASES, 0.75)
    with pytest.raises(ValueError, match="fewer than two"):
        pump.sweep(8, [54.0], 0.75)
    with pytest.raises(ValueError, match=r"tails for holds \[0.5\]"):
        pump.sweep(8, PHASES, 0.75, tails={0.5: pump.CURVE_PHASES})


# CURVATURE POINTS

def test_tail_leaves_the_sweep_alone(cells):
    plain = pump._deck("p", 0.75, phases=PHASES)
    tailed = pump._deck("p", 0.75, phases=np.concatenate((PHASES, pump.CURVE_PHASES)))
    count = pump.cycle_count(PHASES)
    for source in ("vref_src", "vfb_src"):
        assert np.array_equal(rises(plain, source)[:count], rises(tailed, source)[:count])
    lag = rises(tailed, "vref_src") - rises(tailed, "vfb_src")
    for step, phase in enumerate(pump.CURVE_PHASES, start=len(PHASES)):
        window = pump.WARMUP + step * (pump.SETTLE + pump.WINDOW) + pump.SETTLE
        assert lag[window] == pytest.approx(phase / 360 * pump.PERIOD, rel=1e-4)


def test_curvature_run_steps_evenly_through_its_window():
    steps = np.diff(pump.CURVE_PHASES)
    assert np.all(steps == steps[0]) and pump.CURVE_PHASES[0] == PHASES[-1] + steps[0]
    near = [phase for phase in pump.CURVE_PHASES if abs(phase - pump.LOCK_PHASE) <= pump.CURVE_HALF_WIDTH]
    assert len(near) >= 4 and pump.CURVE_PHASES.index(near[0]) >= 2


# TIME STEP

def test_step_cap_changes_only_the_bench_runs(cells):
    stop = pump.START + pump.cycle_count(PHASES) * pump.PERIOD
    assert lines_of(pump._deck("p", 0.75), "tran ") == [f"tran 2.000e-11 {stop:.6e}"]
    assert lines_of(pump._deck("p", 0.75, max_step=30e-12), "tran ") == [f"tran 2.000e-11 {stop:.6e} 0 3.000e-11"]


class Captured(Exception):
    pass


def test_sweep_caps_the_step_of_the_named_hold_only(cells, monkeypatch):
    decks = {}

    def capture(jobs):
        decks.update(jobs)
        raise Captured

    monkeypatch.setattr(pump.spice, "run_many", capture)
    with pytest.raises(Captured):
        pump.sweep(8, PHASES, (0.3, 0.75, 1.2), max_steps={0.75: 30e-12})
    capped = {name: lines_of(deck, "tran ")[0].endswith(" 0 3.000e-11") for name, deck in decks.items()}
    assert capped == {"pump_0v3": False, "pump_0v75": True, "pump_1v2": False}


def test_sweep_rejects_a_step_for_a_hold_not_swept():
    with pytest.raises(ValueError, match=r"time steps for holds \[0.5\]"):
        pump.sweep(8, PHASES, 0.75, max_steps={0.5: 30e-12})
