import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import sensor  # noqa: E402
from spice import SimulationFailed  # noqa: E402

T = sensor.PERIOD


# DECISIONS

def trip_table(bits, supply=1.5, stop=None, between=None):
    """trip takes the decision of ref edge k 2 ns after that edge, (k + 1) T."""
    stop = (len(bits) + 1) * T if stop is None else stop
    t = np.arange(0, stop + 1e-15, 0.1e-9)
    cycle = np.floor((t - 2e-9) / T).astype(int) - 1
    trip = np.where(cycle >= 0, supply * np.asarray(bits)[cycle.clip(0, len(bits) - 1)], 0.0)
    if between is not None:
        trip[cycle == between] = 0.45 * supply
    return {"time": t, "trip_v": trip, "vcp_v": np.full_like(t, supply)}


BITS = [0, 1, 1, 0, 1, 0, 0, 1]


@pytest.mark.parametrize("supply", [1.5, 1.2])
def test_decisions_after_each_edge(supply):
    assert list(sensor.decisions(trip_table(BITS, supply), len(BITS))) == BITS


def test_decisions_trip_between_levels():
    with pytest.raises(SimulationFailed, match="after edge 4"):
        sensor.decisions(trip_table(BITS, between=3), len(BITS))


def test_decisions_short_run():
    with pytest.raises(SimulationFailed, match="run stopped"):
        sensor.decisions(trip_table(BITS, stop=7.5 * T), len(BITS))


def test_decisions_reject_nan():
    table = trip_table(BITS)
    table["trip_v"][table["time"] > 3.2 * T] = np.nan
    with pytest.raises(SimulationFailed, match="after edge 3"):
        sensor.decisions(table, len(BITS))


# FLIP PHASE

LEAD, RAMP = 10, 200


def ramp_phases():
    up = np.linspace(44.0, 52.0, RAMP, endpoint=False)
    down = np.linspace(52.0, 44.0, RAMP, endpoint=False)
    return np.concatenate(([44.0] * LEAD, up, down))


def hysteresis(phases, rise_at=48.01, fall_at=47.01):
    decided, state = [], 0
    for phase in phases:
        state = 1 if phase > rise_at else 0 if phase < fall_at else state
        decided.append(state)
    return np.array(decided)


def test_flip_phase_up_and_down():
    phases = ramp_phases()
    decided = hysteresis(phases)
    assert sensor.flip_phase(phases, decided, LEAD, LEAD + RAMP, True) == pytest.approx(48.04)
    assert sensor.flip_phase(phases, decided, LEAD + RAMP, LEAD + 2 * RAMP, False) == pytest.approx(47.0)


def test_flip_phase_centres_chatter():
    phases = ramp_phases()
    decided = hysteresis(phases)
    decided[LEAD + 70] = 1       # 46.8 deg
    decided[LEAD + 120:LEAD + 125] = [0, 1, 0, 0, 1]
    assert sensor.flip_phase(phases, decided, LEAD, LEAD + RAMP, True) == pytest.approx((46.8 + 48.96) / 2)


def test_flip_phase_counts_a_flip_on_the_first_cycle_only():
    phases = np.arange(10.0)
    decided = np.array([0, 0, 0, 1, 1, 1, 0, 0, 0, 1])
    assert sensor.flip_phase(phases, decided, 3, 6, True) == 3.0
    with pytest.raises(SimulationFailed, match="never fell"):
        sensor.flip_phase(phases, decided, 3, 6, False)
    with pytest.raises(SimulationFailed, match="never rose"):
        sensor.flip_phase(phases, decided, 4, 9, True)


def test_flip_phase_direction_matters():
    phases = ramp_phases()
    decided = hysteresis(phases)
    with pytest.raises(SimulationFailed, match="never rose between 52.0 and 44.0"):
        sensor.flip_phase(phases, decided, LEAD + RAMP, LEAD + 2 * RAMP, True)


# PHASE PLAN

def test_phase_plan_structure():
    phases, marks = sensor.phase_plan()
    assert len(phases) == 3 * (60 + 2 * 200)
    assert marks == [(60, 260, 460), (520, 720, 920), (980, 1180, 1380)]
    for (_, _, expected), (start, turn, end) in zip(sensor.TAPS, marks):
        low, high = expected - 4, expected + 4
        assert np.all(phases[start - 60:start] == low)
        assert np.allclose(np.diff(phases[start:turn]), 0.04)
        assert np.allclose(np.diff(phases[turn:end]), -0.04)
        assert phases[start] == low and phases[turn] == high
        assert phases[end - 1] == pytest.approx(low + 0.04)
        assert phases[start + 100] == pytest.approx(expected)


@pytest.mark.parametrize("span, rate, step", [(4.0, 4.0, 0.04), (8.0, 8.0, 0.08)])
def test_phase_plan_ramps_cover_the_span_both_ways(span, rate, step):
    phases, marks = sensor.phase_plan(None, span, rate)
    for (_, _, expected), (start, turn, end) in zip(sensor.TAPS, marks):
        up, down = phases[start:turn + 1], phases[turn:end]
        assert up[0] == pytest.approx(expected - span) and up[-1] == pytest.approx(expected + span)
        assert down[-1] == pytest.approx(expected - span + step)
        assert np.allclose(np.diff(up), step) and np.allclose(np.diff(down), -step)


# PWL

def test_pwl_writes_time_then_value():
    assert sensor.pwl([(0.0, 0.0), (1.025e-9, 1.5), (2e-9, 1.5)]) == \
        "0.000000e+00 0 1.025000e-09 1.5 2.000000e-09 1.5"


def test_pwl_times_stay_in_order_over_the_whole_run():
    words = sensor.dn_source(sensor.phase_plan()[0]).split()
    times = np.array(words[0::2], dtype=float)
    assert len(words) == 2 + 4 * 2 * 1380
    assert np.all(np.diff(times) > 0)


def test_pwl_rejects_text():
    with pytest.raises(ValueError):
        sensor.pwl([("1n", 0.0)])


def test_phase_plan_moves_each_ramp_to_its_centre():
    phases, marks = sensor.phase_plan({"search": 56.5, "high": 58.0}, span=6.0, rate=6.0)
    assert marks[0] == (60, 260, 460)
    for (start, turn, _), centre in zip(marks, (sensor.TAPS[0][2], 56.5, 58.0)):
        assert phases[start] == pytest.approx(centre - 6.0)
        assert phases[turn] == pytest.approx(centre + 6.0)


def test_phase_plan_rejects_a_ramp_under_two_cycles():
    with pytest.raises(ValueError, match="under two cycles"):
        sensor.phase_plan(span=0.01, rate=4.0)


# DEVICE ORDER

def test_die_order_puts_the_sensor_ahead_of_every_instance(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    phases, marks = sensor.phase_plan()
    for first in (False, True):
        names = [line.split()[0] for line in sensor.deck(phases, marks, die=first).split("\n")
                 if line.startswith("x")]
        assert (names[0] == "xsensor") == first
        assert names.count("xsensor") == 1 and "xldo" in names


# SKEW AT THE AVERAGER

def seen_table(phases, extra_deg, supply=1.5, step=5e-12, edge=40e-12):
    """Inverted dn and up as the sensor's input cells give them, dn extra_deg wider than phase plus up."""
    time = np.arange(0, (len(phases) + 1) * T, step)
    nearest = np.round(time / T).astype(int)
    phase = np.asarray(phases)[np.clip(nearest - 1, 0, len(phases) - 1)]
    edges = nearest * T

    def pulse(rise, fall):
        return np.clip((time - rise) / edge, 0, 1) * np.clip((fall - time) / edge, 0, 1)

    up = pulse(edges, edges + sensor.RESET)
    dn = pulse(edges - phase / 360 * T, edges + sensor.RESET + extra_deg / 360 * T)
    up[nearest == 0] = dn[nearest == 0] = 0
    return {"time": time, "upb_v": supply * (1 - up), "dnb_v": supply * (1 - dn),
            "vcp_v": np.full_like(time, supply)}


@pytest.mark.parametrize("extra", [0.0, 4.5, -2.0])
def test_seen_skew_reads_the_extra_dn_width(extra):
    phases, marks = sensor.phase_plan(span=0.4, rate=4.0)
    skews = sensor.seen_skew(seen_table(phases, extra), phases, marks)
    assert list(skews) == ["low", "search", "high"]
    assert list(skews.values()) == pytest.approx([extra] * 3, abs=0.05)


def test_seen_skew_is_a_share_of_the_supply():
    phases, marks = sensor.phase_plan(span=0.4, rate=4.0)
    skews = sensor.seen_skew(seen_table(phases, 2.0, supply=1.2), phases, marks)
    assert list(skews.values()) == pytest.approx([2.0] * 3, abs=0.05)


def test_seen_skew_of_a_short_run_fails():
    phases, marks = sensor.phase_plan(span=0.4, rate=4.0)
    table = seen_table(phases, 0.0)
    short = {name: values[: len(values) // 4] for name, values in table.items()}
    with pytest.raises(ValueError, match="outside the waveform"):
        sensor.seen_skew(short, phases, marks)


# OFFSET FROM THE INPUT PHASE

def test_offset_deck_feeds_the_sensor_from_the_flip_flops(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lines = [line for line in sensor.offset_deck().split("\n") if line.startswith("x")]
    assert lines[0] == "xsensor qu qd ref 0 0 trip iref_s vcp 0 sensor"
    assert "xpfd ref fb en up upb dn dnb qu qd vcp 0 pfd" in lines


def test_die_trips_take_the_skew_and_the_offset_line():
    trips = {"low": 55.7, "search": 61.7, "high": 67.4}
    skews = {"low": 0.1, "search": 0.2, "high": 0.3}
    found = sensor.die_trips(trips, skews, 5.0, 0.0)
    assert found == pytest.approx({"low": 50.8, "search": 56.9, "high": 62.7})
    # with a slope s the die trips where x + 5 + s x reaches the averager's trip
    sloped = sensor.die_trips(trips, skews, 5.0, 0.01)
    assert sloped["search"] * 1.01 + 5.0 == pytest.approx(61.9)
