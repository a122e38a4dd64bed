import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import pump  # noqa: E402
import sensor  # noqa: E402
import trim  # noqa: E402
from spice import SimulationFailed  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TRIPS = {"low": 48.0, "search": 54.0, "high": 60.0}


def line(untrimmed, slope=1.7):
    """Two measured codes of a die with the given phase at code 8."""
    return {0: untrimmed - 8 * slope, 15: untrimmed + 7 * slope}


# TRIM LOGIC ON A BEHAVIOURAL DIE

@pytest.mark.parametrize("zero, expected", [
    ({0: 40.0, 15: 66.0}, (8, 0)),
    ({15: 66.0, 0: 40.0}, (8, 0)),
    ({0: 46.0, 15: 72.0}, (4, 0)),
    (line(42.0), (15, 0)),       # trims to 53.9 at the top code
    (line(36.0), (15, 1)),       # 47.9 at the top code
    (line(69.0), (0, 0)),        # 55.4 at code 0
    (line(80.0), (0, 1)),        # 66.4 at code 0
])
def test_choose_code_known_dies(tmp_path, zero, expected):
    assert trim.choose_code(zero, TRIPS, where=tmp_path) == expected


def test_choose_code_follows_the_measured_trips(tmp_path):
    # A die at 56 deg with code 8 stays at 8 against a search trip of 57, but goes down against 54.
    zero = line(56.0)
    assert trim.choose_code(zero, {"low": 51.0, "search": 57.0, "high": 63.0}, where=tmp_path) == (8, 0)
    assert trim.choose_code(zero, TRIPS, where=tmp_path)[0] == 6


def test_choose_code_two_codes_not_at_the_ends(tmp_path):
    assert trim.choose_code({4: 47.0, 12: 60.6}, TRIPS, where=tmp_path) == (8, 0)


@pytest.mark.parametrize("zero, trips, message", [
    ({0: 40.0}, TRIPS, "exactly two codes"),
    ({0: 40.0, 8: 54.0, 15: 66.0}, TRIPS, "exactly two codes"),
    ({0: 40.0, 16: 66.0}, TRIPS, "0 to 15"),
    ({0: 40.0, 15.0: 66.0}, TRIPS, "whole number"),
    ({0: np.nan, 15: 66.0}, TRIPS, "not finite"),
    ({0: "forty", 15: 66.0}, TRIPS, "not a number"),
    ({0: 40.0, 15: 66.0}, {"low": 48.0, "search": 54.0}, "exactly low"),
    ({0: 40.0, 15: 66.0}, {"low": 60.0, "search": 54.0, "high": 48.0}, "order"),
])
def test_choose_code_rejects_bad_figures(tmp_path, zero, trips, message):
    with pytest.raises(ValueError, match=message):
        trim.choose_code(zero, trips, where=tmp_path)


def test_choose_code_without_the_logic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "SOURCES", [tmp_path / "offset_trim.sv"] + trim.SOURCES[1:])
    with pytest.raises(SimulationFailed, match="missing"):
        trim.choose_code({0: 40.0, 15: 66.0}, TRIPS, where=tmp_path)


# RESULT LINES

def test_parse_result_of_a_run():
    assert trim.parse_result((CASES / "trim_die_output.txt").read_text()) == (8, 0)


@pytest.mark.parametrize("text, message", [
    ("trim_code = 8\n", "no cal_fail"),
    ("trim_code = 8\ncal_fail = 0\ntrim_code = 9\n", "twice"),
    ("trim_code = x\ncal_fail = 0\n", "no trim_code"),
    ("trim_code = 17\ncal_fail = 0\n", "code 17"),
    ("", "no cal_fail, trim_code"),
])
def test_parse_result_rejects_garbled_output(text, message):
    with pytest.raises(SimulationFailed, match=message):
        trim.parse_result(text)


# LINE THROUGH TWO CODES

def test_die_phase_on_the_line():
    assert trim.die_phase({0: 40.0, 15: 70.0}, 8) == pytest.approx(56.0)
    assert trim.die_phase({15: 70.0, 0: 40.0}, 3) == pytest.approx(46.0)
    assert trim.die_phase({4: 50.0, 12: 58.0}, 0) == pytest.approx(46.0)


def test_expected_phase():
    assert trim.expected_phase(8) == pytest.approx(54.0)
    assert trim.expected_phase(0) == pytest.approx(40.5)
    assert trim.expected_phase(15) == pytest.approx(65.8125)


# MISMATCH SAMPLE

def test_sample_seed_from_the_header():
    assert trim.sample_seed((CASES / "trim_header_sample.spice").read_text(), "3") == 3


def test_sample_seed_must_match_the_header():
    with pytest.raises(SimulationFailed, match="seed is 3"):
        trim.sample_seed((CASES / "trim_header_sample.spice").read_text(), "4")


def test_sample_seed_needs_mismatch_switched_on():
    text = (CASES / "trim_header_sample.spice").read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    with pytest.raises(SimulationFailed, match="does not switch"):
        trim.sample_seed(text, "3")
    assert trim.sample_seed(text, None) is None
    assert trim.sample_seed(text, "") is None


def test_sample_seed_needs_the_seed_with_mismatch():
    with pytest.raises(SimulationFailed, match="SIGNOFF_SEED is not set"):
        trim.sample_seed((CASES / "trim_header_sample.spice").read_text(), None)


# SAME DEVICES IN EVERY DECK

def _instances(deck):
    return [line.split()[0] + " " + line.split()[-1] for line in deck.split("\n") if line[:1].lower() == "x"]


def test_sensor_deck_shares_the_pump_deck_prefix(monkeypatch):
    # The kit draws mismatch in instance order, so both decks must open with the same instances.
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    phases, marks = sensor.phase_plan(None, trim.SENSOR_SPAN, trim.SENSOR_RATE)
    sensing = _instances(sensor.deck(phases, marks, die=True))
    pumping = _instances(pump._deck("p", 0.75, 3, [50.0, 54.0], sensor=True))
    shared = ["xsensor sensor", "xldo ldo", "xbias bias"]
    assert sensing[:3] == shared
    assert pumping[:3] == shared


# PFD SKEW

def skew_table(phases, extra_deg, supply=1.5, step=2e-12):
    """up is a 0.3 ns pulse at each ref edge, dn rises phase earlier and ends extra_deg later than up."""
    stop = pump.START + pump.cycle_count(phases) * pump.PERIOD
    time = np.arange(0, stop + step / 2, step)
    cycle = np.floor((time - pump.START) / pump.PERIOD).astype(int)
    index = np.clip((cycle - pump.WARMUP) // (pump.SETTLE + pump.WINDOW), 0, len(phases) - 1)
    phase = np.asarray(phases)[index]
    into = (time - pump.START) / pump.PERIOD - cycle              # fraction of the cycle from the fb edge
    up = (into >= phase / 360) & (into < phase / 360 + 0.03)
    dn = (into < phase / 360 + 0.03 + extra_deg / 360)
    return {"time": time, "v(xsensor.upb_drive)": supply * (1 - up), "v(xsensor.dnb_drive)": supply * (1 - dn),
            "v(vcp)": np.full_like(time, supply)}


@pytest.mark.parametrize("extra", [0.0, 0.9, -0.9])
def test_pfd_skew_reads_the_extra_dn_width(extra):
    phases = [45.0, 54.0, 63.0]
    assert trim.pfd_skew(skew_table(phases, extra), phases) == pytest.approx([extra] * 3, abs=0.1)


def test_pfd_skew_is_a_share_of_the_supply():
    phases = [54.0, 45.0]
    assert trim.pfd_skew(skew_table(phases, 0.5, supply=1.2), phases) == pytest.approx([0.5, 0.5], abs=0.1)


def test_pfd_skew_without_the_pfd_columns_fails():
    phases = [45.0, 54.0]
    table = skew_table(phases, 0.0)
    del table["v(xsensor.dnb_drive)"]
    with pytest.raises(KeyError):
        trim.pfd_skew(table, phases)


def test_closed_deck_shares_the_pump_deck_devices(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    closing = _instances(trim.closed_deck({0: 40.0, 15: 66.0}, settle=5, step=10))
    pumping = _instances(pump._deck("p", 0.75, 3, [50.0, 54.0], sensor=True))
    assert closing == pumping


def test_closed_deck_maps_the_logic_word_in_order(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = trim.closed_deck({0: 40.0, 15: 66.0}, settle=5, step=10)
    assert "aout [ref_d fb_d c3_d c2_d c1_d c0_d t1_d t0_d] [ref_src fb_src trim3 trim2 trim1 trim0 tap1 tap0]" in deck
    assert '"+phase_a:40.000000" "+phase_b:66.000000"' in deck


# BENCH LOG

def test_figures_of_a_log():
    text = "seed = 3\nsensor: 1 runs\nzero_phase_code0_deg = 39.41\ntrim_code = 7\n"
    assert trim.figures_of(text) == {"seed": 3.0, "zero_phase_code0_deg": 39.41, "trim_code": 7.0}


def test_figures_of_a_garbled_log_fail():
    with pytest.raises(ValueError, match="not a number"):
        trim.figures_of("trim_code = seven\n")


# TRIPS ON THE DIE

def test_die_trips_take_out_a_constant_skew():
    trips, offset, slope = trim.die_trips(TRIPS, [40.0, 50.0, 60.0], [4.0, 4.0, 4.0])
    assert trips == pytest.approx({"low": 44.0, "search": 50.0, "high": 56.0})
    assert (offset, slope) == pytest.approx((4.0, 0.0), abs=1e-9)


def test_die_trips_solve_a_skew_that_moves_with_phase():
    phases = np.array([30.0, 50.0, 70.0])
    trips, _, _ = trim.die_trips({"low": 44.0, "search": 55.0, "high": 66.0}, phases, 0.1 * phases)
    assert trips == pytest.approx({"low": 40.0, "search": 50.0, "high": 60.0})


def test_die_trips_of_a_negative_skew():
    trips, _, _ = trim.die_trips(TRIPS, [40.0, 60.0], [-2.0, -2.0])
    assert trips["search"] == pytest.approx(56.0)


def test_die_trips_reject_missing_skews():
    with pytest.raises(ValueError, match="1 skews for 2 phases"):
        trim.die_trips(TRIPS, [40.0, 60.0], [4.0])
    with pytest.raises(ValueError, match="not finite"):
        trim.die_trips(TRIPS, [40.0, 60.0], [4.0, np.nan])


def test_die_figures_join_the_runs(monkeypatch):
    names = []

    def fake_trips(centres, span, rate, name, die):
        names.append(name)
        assert die and (span, rate) == (trim.SENSOR_SPAN, trim.SENSOR_RATE)
        return {"low": 52.5, "search": 58.5, "high": 64.5}, {"low": 3.3, "search": 3.3, "high": 3.3}, 100.0

    def fake_zero(code, phases, name):
        names.append(name)
        found = pump.Sweep(np.zeros(len(phases)), 40.0 + 2.0 * code, 0.25, 0.1)
        return found, np.full(len(phases), 4.5), phases

    monkeypatch.setattr(sensor, "trip_phases", fake_trips)
    monkeypatch.setattr(trim, "zero_phase", fake_zero)
    die = trim.die_figures("loop_")
    assert names == ["loop_sensor", "loop_code0", "loop_code15"]
    assert die["zero_by_code"] == {0: 40.0, 15: 70.0}
    assert die["trips"] == pytest.approx({"low": 48.0, "search": 54.0, "high": 60.0})
    assert die["skew_deg"] == pytest.approx(4.5)


def test_closed_deck_saves_only_what_it_writes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = trim.closed_deck({0: 40.0, 15: 66.0}, settle=5, step=10)
    assert ".save v(trip) v(vcp) i(vmeter_c)" in deck
    assert "wrdata closed.dat v(trip) v(vcp) i(vmeter_c)" in deck


def test_moved_window_centres_on_the_line_zero():
    phases = np.array([56.8, 62.8, 68.8, 74.8])
    current = -0.26e-6 * (phases - 51.0)
    moved = trim.moved_window(phases, current)
    assert moved == pytest.approx(51.0 + np.array(trim.CODE_OFFSETS), abs=1e-6)


def test_moved_window_refuses_a_rising_current():
    with pytest.raises(ValueError):
        trim.moved_window([40, 46, 52, 58], [-1e-6, 0.5e-6, 2e-6, 3.5e-6])


# PUMP RUNS

def test_trim_pump_runs_take_the_longer_step(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    plain = pump._deck("p", trim.COARSE_HOLD, 3, [50.0, 54.0], sensor=True).split("\n")
    longer = pump._deck("p", trim.COARSE_HOLD, 3, [50.0, 54.0], sensor=True, max_step=trim.PUMP_MAX_STEP).split("\n")
    changed = [(old, new) for old, new in zip(plain, longer) if old != new]
    assert len(plain) == len(longer) and len(changed) == 1
    old, new = changed[0]
    assert old.startswith(f"tran {pump.STEP:.3e} ") and new == old + " 0 4.000e-11"


def pump_table(phases, zero, gain=0.26e-6, step=10e-12):
    """Coarse current of gain per degree through zero in each phase's cycles, flat between edges."""
    stop = pump.START + pump.cycle_count(phases) * pump.PERIOD
    time = np.arange(0, stop + step / 2, step)
    cycle = np.floor((time - pump.START + pump.QUIET) / pump.PERIOD).astype(int)
    phase = np.array([pump.phase_at(phases, max(index, 0)) for index in cycle])
    return {"time": time, "i(vmeter_c)": -gain * (phase - zero), "v(xsensor.upb_drive)": np.full_like(time, 1.5),
            "v(xsensor.dnb_drive)": np.full_like(time, 1.5), "v(vcp)": np.full_like(time, 1.5)}


def fake_runs(monkeypatch, tmp_path, zero, phases_of):
    """spice.run replaced by one that writes pump_table for phases_of(run name). Returns the decks by name."""
    decks = {}

    def run(name, deck):
        decks[name] = deck
        table = pump_table(phases_of(name), zero)
        rows = np.column_stack(list(table.values()))
        np.savetxt(tmp_path / f"{name}.dat", rows, header=" ".join(table), comments="")
        return "", 1.0

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(trim.spice, "run", run)
    return decks


SWEPT = [45.0, 48.0, 51.0, 54.0]


@pytest.mark.parametrize("zero", [51.2, 49.1])
def test_coarse_sweep_finds_the_zero(monkeypatch, tmp_path, zero):
    decks = fake_runs(monkeypatch, tmp_path, zero, lambda name: SWEPT)
    found, _ = trim.coarse_sweep(3, SWEPT, "code3")
    assert found.zero_deg == pytest.approx(zero, abs=1e-3)
    assert found.gain_ua_per_deg == pytest.approx(0.26, rel=1e-3)
    assert list(decks) == ["code3_0v75"]
    assert f" 0 {trim.PUMP_MAX_STEP:.3e}\n" in decks["code3_0v75"]
    assert "vtrim1 trim1 0 1.5" in decks["code3_0v75"] and "vtrim2 trim2 0 0.0" in decks["code3_0v75"]


def test_coarse_sweep_without_a_zero_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, 60.0, lambda name: SWEPT)
    with pytest.raises(ValueError, match="never changes sign"):
        trim.coarse_sweep(3, SWEPT, "code3")


def test_coarse_sweep_rejects_a_code_out_of_range(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, 46.0, lambda name: SWEPT)
    with pytest.raises(ValueError, match="code 16"):
        trim.coarse_sweep(16, SWEPT, "code16")


def test_zero_phase_moves_a_window_that_missed(monkeypatch, tmp_path):
    first = trim.expected_phase(8) + np.array(trim.FINE_OFFSETS)
    moved = 58.0 + np.array(trim.CODE_OFFSETS)
    decks = fake_runs(monkeypatch, tmp_path, 58.0, lambda name: first if name == "trimmed_0v75" else moved)
    found, skews, phases = trim.zero_phase(8, first, "trimmed")
    assert list(decks) == ["trimmed_0v75", "trimmed_moved1_0v75"]
    assert phases == pytest.approx(moved)
    assert found.zero_deg == pytest.approx(58.0, abs=1e-3)
    assert skews == pytest.approx(-phases)


def test_coarse_sweep_without_its_table_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, 50.0, lambda name: SWEPT)
    monkeypatch.setattr(trim.spice, "run", lambda name, deck: ("", 1.0))
    with pytest.raises(SimulationFailed, match="code3_0v75.dat was not written"):
        trim.coarse_sweep(3, SWEPT, "code3")


def test_a_run_that_stops_on_its_step_runs_again_at_the_pump_bench_step(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, 51.2, lambda name: SWEPT)
    quick = trim.spice.run

    def stopping(name, deck):
        if " 0 4.000e-11" in deck:
            raise SimulationFailed(f"{name}: ngspice exit 1: doAnalyses: TRAN:  Timestep too small; time = 1e-07")
        return quick(name, deck)

    monkeypatch.setattr(trim.spice, "run", stopping)
    coarse, _ = trim.coarse_sweep(8, SWEPT, "again")
    assert coarse.zero_deg == pytest.approx(51.2, abs=0.01)
    assert " 0 4.000e-11" not in decks["again_0v75"]


def test_other_failures_of_a_run_still_fail(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, 51.2, lambda name: SWEPT)
    monkeypatch.setattr(trim.spice, "run", lambda name, deck: (_ for _ in ()).throw(SimulationFailed("no such command")))
    with pytest.raises(SimulationFailed, match="no such command"):
        trim.coarse_sweep(8, SWEPT, "again")
