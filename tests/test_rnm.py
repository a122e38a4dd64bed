import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import logic  # noqa: E402
import rnm  # noqa: E402
from rnm import RnmFailed  # noqa: E402
from spice import SimulationFailed  # noqa: E402

LOG = (ROOT / "tests" / "cases" / "rnm_run.log").read_text()


# LOG

def test_log_reads_levels_and_times():
    run = rnm.Run("case", LOG)
    assert run.release_us() == pytest.approx(0.1)
    assert run.changes("lock", 1) == [6.515, 8.615]
    assert run.changes("lock", 0, 7.0) == [8.115]
    assert run.level("en", 4.0) == 0 and run.level("en", 4.02) == 1
    assert run.level("band", 0.0) is None
    assert run.high_spans("lock", 7.0) == [(7.0, 8.115), (8.615, 10.01)]
    assert run.written_us("divide") == pytest.approx(0.12)
    assert run.register("status") == 0x15


def test_frequency_from_phase():
    run = rnm.Run("case", LOG)
    assert run.frequency_hz(1.0, 9.0) == pytest.approx(2.4e9, rel=1e-9)
    with pytest.raises(RnmFailed):
        run.frequency_hz(0.0, 9.0)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("END 10.010000\n", ""),
    lambda text: text + "S 10.2 1 2 3 4 5 6\n",
    lambda text: text.replace("W 0.120000", "Q 0.120000"),
    lambda text: text.replace("S 1.000000 2400.000000000", "S 1.000000 2400.0.0"),
    lambda text: text.replace("S 1.000000 2400.000000000", "S 1.000000 nan"),
    lambda text: text.replace("S 1.000000", "S 0.100000"),
    lambda text: text.replace("E 6.515000 1 0 0 1 0 8 8 0 1", "E 6.515000 1 0 0 1 0 8 8 0"),
    lambda text: "",
])
def test_garbled_log_fails(change):
    with pytest.raises(RnmFailed):
        rnm.Run("case", change(LOG))


def test_short_run_reads_back(tmp_path):
    params = rnm.defaults()
    run = rnm.run(rnm.make_case("short", ["wait 0.1", "reset 0", "wait 2"]), params, tmp_path)
    assert 0.1 <= run.release_us() <= 0.111
    assert run.level("band", run.end_us) == 8 and run.level("en", run.end_us) == 0
    low, high = rnm.reach_hz(params, 8)
    assert low < run.frequency_hz(1.5, 2.0) < high


def test_failed_script_fails(tmp_path):
    with pytest.raises(RnmFailed, match="unknown command"):
        rnm.run(rnm.make_case("bogus", ["wait 0.1", "jump 3"]), rnm.defaults(), tmp_path)


# PARAMETERS

def test_parameters_are_checked():
    params = rnm.defaults()
    assert rnm.checked(params) == params
    for key in ("k_vf_hz_per_v", "band_hz", "sensor_trip_deg"):
        broken = dict(params)
        del broken[key]
        with pytest.raises(ValueError):
            rnm.checked(broken)
    with pytest.raises(ValueError):
        rnm.checked(dict(params, band_hz=params["band_hz"][::-1]))
    with pytest.raises(ValueError):
        rnm.checked(dict(params, band_hz=params["band_hz"][:15]))
    with pytest.raises(ValueError):
        rnm.checked(dict(params, sensor_trip_deg={"search": 54.2, "low": 48.2}))
    with pytest.raises(ValueError):
        rnm.checked(dict(params, c1_f="6 pF"))
    with pytest.raises(ValueError):
        rnm.checked(dict(params, cc_f=-150e-12))


def test_plusargs_carry_every_value():
    args = rnm.plusargs(rnm.defaults())
    assert "+band_hz_15=2220000000.0" in args
    assert "+sensor_trip_low_deg=48.2" in args
    assert "+i_os_coarse_a=1.5e-05" in args
    assert len(args) == 13 + 16 + 3


def test_word_bits():
    assert rnm.word_bits(23.4) == (23 << 20) | 0x66666
    assert rnm.word_bits(24.6) == (24 << 20) | 0x9999A
    assert rnm.word_bits(24 + 1 / 64) == (24 << 20) | 0x04000
    with pytest.raises(ValueError):
        rnm.word_bits(32.5)
    with pytest.raises(ValueError):
        rnm.word_bits(float("nan"))


def test_loop_figures():
    params = rnm.defaults()
    assert rnm.static_phase_deg(params, 8) == pytest.approx(54.0)
    assert rnm.static_phase_deg(params, 15) - rnm.static_phase_deg(params, 14) == pytest.approx(1.6875)
    assert rnm.static_phase_deg(dict(params, static_phase_offset_deg=-12), 8) == pytest.approx(42.0)
    low, high = rnm.reach_hz(params, 9)
    assert high == pytest.approx(2.376e9 + 32.4e6 * 0.75 + 70e6 * 0.45)
    assert low == pytest.approx(2.376e9 - 32.4e6 * 0.75 - 70e6 * 0.45)
    assert rnm.band_step_hz(params, 15) == pytest.approx(26e6)


def test_expected_trim_codes():
    params = rnm.defaults()
    assert logic.expected_code(params) == 8
    assert logic.expected_code(dict(params, static_phase_offset_deg=-12)) == 15
    assert logic.expected_code(dict(params, static_phase_offset_deg=22)) == 0
    assert logic.expected_code(dict(params, static_phase_offset_deg=8)) == 3


# SPURS

def tones(amplitudes, word=24 + 1 / 64, count=4096, drift=0.0):
    cycles = np.arange(count)
    phase = word * cycles + drift * cycles
    for frequency, amplitude in amplitudes:
        phase = phase + amplitude * np.sin(2 * np.pi * frequency / rnm.REF_HZ * cycles + 0.3)
    return phase


def test_spur_level_and_frequency():
    level, frequency = rnm.spur_dbc(tones([(1.5625e6, 1e-3)]), 24 + 1 / 64, 512)
    assert level == pytest.approx(20 * np.log10(np.pi * 1e-3), abs=0.01)
    assert frequency == pytest.approx(1.5625e6)


@pytest.mark.parametrize("order", [1, -1])
def test_spur_takes_the_largest(order):
    pair = [(1.5625e6, 2e-4), (7.8125e6, 8e-4)][::order]
    level, frequency = rnm.spur_dbc(tones(pair), 24 + 1 / 64, 512)
    assert level == pytest.approx(20 * np.log10(np.pi * 8e-4), abs=0.01)
    assert frequency == pytest.approx(7.8125e6)


def test_spur_ignores_a_frequency_offset():
    plain = rnm.spur_dbc(tones([(3.125e6, 5e-4)]), 24 + 1 / 64, 512)[0]
    offset = rnm.spur_dbc(tones([(3.125e6, 5e-4)], drift=1e-6), 24 + 1 / 64, 512)[0]
    assert offset == pytest.approx(plain, abs=0.01)


@pytest.mark.parametrize("phase", [
    tones([(1.5625e6, 1e-3)], count=4000),
    tones([(1.5625e6, 1e-3)], count=512),
    np.where(np.arange(4096) == 7, np.nan, tones([(1.5625e6, 1e-3)])),
])
def test_bad_phase_record_fails(phase):
    with pytest.raises(ValueError):
        rnm.spur_dbc(phase, 24 + 1 / 64, 512)


# RESET TEST LINE

def test_reset_line():
    assert logic.unknowns_from("starting\nreset_unknowns = 3\n", 0) == 3
    for text, code in (("reset_unknowns = 0\nreset_unknowns = 0\n", 0), ("nothing\n", 0),
                       ("reset_unknowns = two\n", 0), ("reset_unknowns = 0\n", 1)):
        with pytest.raises(SimulationFailed):
            logic.unknowns_from(text, code)


# LOGIC BENCH CASES

def test_channels_sit_inside_band_ends():
    assert logic.channels(rnm.defaults()) == pytest.approx(
        [23.4, 23.617, 23.643, 23.877, 23.903, 24.137, 24.163, 24.397, 24.423, 24.6])


@pytest.mark.parametrize("band, offset", [(0, 11.7e6), (15, -11.7e6)])
def test_shifted_bands_place_the_target(band, offset):
    moved = logic.shifted(rnm.defaults(), band, 24.6, offset)
    assert 24.6 * rnm.REF_HZ - moved["band_hz"][band] == pytest.approx(offset)
    assert np.diff(moved["band_hz"]) == pytest.approx(np.diff(rnm.defaults()["band_hz"]))


def fb_record(lines):
    return LOG.replace("END 10.010000\n", "".join(line + "\n" for line in lines) + "END 10.010000\n")


def test_fb_record_reads_back():
    run = rnm.Run("case", fb_record(["F 9.000000 7 23 66666 1", "F 9.010000 8 24 00000 0"]))
    assert run.ratios == [(9.0, 7, 23, 0x66666, 1), (9.01, 8, 24, 0, 0)]
    for line in ("F 9.000000 x 23 66666 1", "F 9.000000 7 23 66666", "F 9.000000 7 23 66666 z"):
        with pytest.raises(RnmFailed):
            rnm.Run("case", fb_record([line]))


def test_integer_entry_skips_the_edge_that_loads():
    ratios = [(1.0, 7, 23, 0x66666, 1), (1.01, 9, 24, 0, 1), (1.02, 6, 24, 0, 0), (1.03, 8, 24, 0, 0),
              (1.04, 8, 24, 0, 0)]
    assert logic.integer_entry(ratios, 24) == (2, [(1.03, 8), (1.04, 8)])
    assert logic.integer_entry(ratios[:2], 24) == (None, [])
