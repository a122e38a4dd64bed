import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
from spice import SimulationFailed  # noqa: E402

T = loop.T_REF
T_VCO = 1 / loop.TARGET_HZ


def mash_like(count, seed=3):
    """Ratio offsets with the modulator's mean and a bounded running sum."""
    generator = np.random.default_rng(seed)
    offsets, error = [], 0.0
    for _ in range(count):
        error += loop.FRAC + generator.uniform(-0.4, 0.4)
        step = int(np.floor(error + 0.5))
        offsets.append(step)
        error -= step
    return np.array(offsets, float)


def edges_with_lead(offsets, lead_deg):
    """fb edges that lead ref edges at k T by lead_deg, moved by the modulator's own phase."""
    shift = 360 * T_VCO / T * np.cumsum(offsets - loop.FRAC)
    shift -= shift.mean()
    cycles = np.arange(len(offsets))
    ref = (cycles + 1) * T
    fb = ref - (lead_deg - shift) / 360 * T
    return ref, fb


# PAIRING

def test_pairs_each_ref_edge_with_the_nearest_fb_edge():
    ref = np.array([10e-9, 20e-9, 30e-9])
    fb = np.array([2e-9, 8.5e-9, 18.5e-9, 28.5e-9])
    kept, nearest = loop.paired(ref, fb)
    assert list(nearest) == [1, 2, 3]
    assert np.allclose(kept, ref)


def test_a_late_fb_edge_pairs_after_its_ref_edge():
    kept, nearest = loop.paired(np.array([10e-9, 20e-9]), np.array([11e-9, 21e-9]))
    assert list(nearest) == [0, 1]


# CORRECTED PHASE

def test_corrected_phase_removes_the_modulator_walk():
    offsets = mash_like(400)
    ref, fb = edges_with_lead(offsets, 54.0)
    _, _, corrected = loop.corrected(ref, fb, offsets, T_VCO)
    raw = 360 * (ref - fb) / T
    assert np.ptp(raw) > 5
    assert np.allclose(corrected, 54.0, atol=1e-6)


def test_corrected_phase_keeps_the_sign_of_the_lead():
    offsets = mash_like(200)
    for lead in (40.0, 70.0):
        ref, fb = edges_with_lead(offsets, lead)
        _, _, corrected = loop.corrected(ref, fb, offsets, T_VCO)
        assert abs(np.mean(corrected) - lead) < 1e-6


def test_offsets_shifted_by_one_cycle_leave_a_walk():
    offsets = mash_like(400)
    ref, fb = edges_with_lead(offsets, 54.0)
    _, _, corrected = loop.corrected(ref, fb, np.roll(offsets, 1), T_VCO)
    assert np.ptp(corrected) > 1


def test_a_slipped_cycle_fails():
    offsets = mash_like(50)
    ref, fb = edges_with_lead(offsets, 54.0)
    with pytest.raises(SimulationFailed):
        loop.corrected(ref, np.delete(fb, 20), offsets, T_VCO)


def test_offsets_follow_the_word_loaded_one_edge_earlier():
    offsets = loop.offsets_of(np.array([7, 8, 6, 9]))
    assert list(offsets) == [loop.RESET_P + 16 - loop.NINT, 0, 1, -1]


# MODEL

def test_model_counts_integrate_the_frequency():
    model = {(0, 0): 2.0e9, (1, 0): 100e6, (0, 1): 0.0}
    time = np.linspace(0, 40e-9, 4001)
    table = {"time": time, "v(vtune_f)": np.full_like(time, 0.5), "v(vtune_c)": np.zeros_like(time)}
    counts = loop.model_counts(model, table, np.array([0.0, 10e-9, 30e-9]))
    assert np.allclose(counts, [20.5, 41.0])


def test_coarse_voltage_for_a_target():
    model = {(0, 0): 2.2e9, (1, 0): 30e6, (0, 1): 60e6}
    volts = loop.solve_coarse(model, 0.75, 2.2e9 + 30e6 * 0.75 + 60e6 * 0.9)
    assert abs(volts - 0.9) < 1e-6


def test_a_target_out_of_the_coarse_range_fails():
    model = {(0, 0): 2.2e9, (1, 0): 30e6, (0, 1): 60e6}
    with pytest.raises(ValueError):
        loop.solve_coarse(model, 0.75, 3.0e9)


# TRACE

def test_trace_reads_times_and_words(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run_trace.txt").write_text("1.0e-08 7\n2.0e-08 8\n")
    times, words = loop.read_trace("run_trace.txt")
    assert list(words) == [7, 8]
    assert np.allclose(times, [1e-8, 2e-8])


@pytest.mark.parametrize("text", ["1.0e-08 seven\n", "1.0e-08\n", ""])
def test_garbled_trace_fails(tmp_path, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run_trace.txt").write_text(text)
    with pytest.raises(SimulationFailed):
        loop.read_trace("run_trace.txt")


def test_missing_trace_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationFailed):
        loop.read_trace("run_trace.txt")


# START IN LOCK

def lock_history(cycles=60, ripple=0.08, dn_width=2e-9):
    """Settling run whose cp is a sawtooth that falls during DN and rises until the next DN."""
    time = np.linspace(0, (cycles + 0.6) * T, int((cycles + 0.6) * 400) + 1)
    ref = (np.arange(cycles) + 0.5) * T
    since = (time - ref[0]) % T
    dn = np.where(since < dn_width, 1.5, 0.0)
    cp = 0.75 + ripple * (since / T - 0.5)
    table = {"time": time, "v(cp)": cp, "v(vtune_f)": np.full_like(time, 0.76),
             "v(vtune_c)": np.full_like(time, 0.9), "v(vcp)": np.full_like(time, 1.5), "v(dn)": dn}
    return {"table": table, "ref": ref}


def test_enable_waits_for_the_end_of_the_lock_cycle_dn_pulse():
    history = lock_history()
    first_fb, lead = 9e-9, 60.0
    shift = history["ref"][-1] + T - (first_fb + lead / 360 * T)
    rise, found = loop.start_timing(history, first_fb, lead)
    assert found == pytest.approx(shift)
    assert rise + shift == pytest.approx(history["ref"][-1] + 2e-9 + loop.DN_MARGIN, abs=30e-12)


def test_enable_never_rises_before_the_flops_are_cleared():
    history = lock_history(dn_width=0.2e-9)
    rise, _ = loop.start_timing(history, 9e-9, 60.0)
    assert rise == loop.ENABLE_AT


def test_enable_too_close_to_the_first_fb_edge_fails():
    with pytest.raises(SimulationFailed):
        loop.start_timing(lock_history(dn_width=8e-9), 4e-9, 60.0)


def test_lock_state_is_the_settling_run_at_that_moment():
    history = lock_history()
    moment = history["ref"][-1] + 3e-9
    state = loop.lock_state(history, moment)
    assert state["cp"] == pytest.approx(0.75 + 0.08 * (0.3 - 0.5), abs=1e-4)
    assert state["vtune_f"] == pytest.approx(0.76)


def test_lock_state_scales_the_sawtooth_for_another_code():
    history = lock_history()
    moment = history["ref"][-1] + 3e-9
    plain = loop.lock_state(history, moment)["cp"]
    scaled = loop.lock_state(history, moment, scale=1.25)["cp"]
    assert scaled - 0.75 == pytest.approx(1.25 * (plain - 0.75), abs=1e-4)


def test_lock_state_outside_the_last_cycle_fails():
    history = lock_history()
    with pytest.raises(SimulationFailed):
        loop.lock_state(history, history["ref"][-2])


@pytest.mark.parametrize("code, scale", [(8, 1.0), (0, 0.75), (15, 1.21875)])
def test_offset_scale_follows_the_trim_law(code, scale):
    assert loop.offset_scale(code) == pytest.approx(scale)


@pytest.mark.parametrize("code", [16, -1, 3.5, None])
def test_a_trim_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        loop.offset_scale(code)


# FREQUENCY IN THE CORE

def flat_table(fine=0.75, coarse=0.9, stop=20e-9):
    time = np.linspace(0, stop, 2001)
    return {"time": time, "v(vtune_f)": np.full_like(time, fine), "v(vtune_c)": np.full_like(time, coarse)}


@pytest.mark.parametrize("ratio", [500e-6, -300e-6])
def test_model_ratio_reads_the_core_against_the_model(ratio):
    model = {(0, 0): 2.34e9}
    edges = np.arange(0, 20e-9, 1 / (2.34e9 * (1 + ratio)))
    assert loop.model_ratio(model, flat_table(), edges, 5e-9) == pytest.approx(ratio, abs=2e-6)


@pytest.mark.parametrize("start", [5e-9, 5.3e-9])
def test_model_ratio_is_blind_to_alternating_periods(start):
    model = {(0, 0): 2.34e9}
    periods = np.tile([1 / 2.34e9 - 1e-12, 1 / 2.34e9 + 1e-12], 30)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert loop.model_ratio(model, flat_table(), edges, start, 18e-9) == pytest.approx(0, abs=2e-6)


def test_model_ratio_with_too_few_edges_fails():
    with pytest.raises(SimulationFailed):
        loop.model_ratio({(0, 0): 2.34e9}, flat_table(), np.array([1e-9, 2e-9, 19e-9]), 5e-9)


def test_coarse_correction_lands_on_the_target():
    model = {(0, 0): 2.2e9, (1, 0): 30e6, (0, 1): 60e6}
    coarse = loop.coarse_for(model, 0.75, 1e-3, 2.28e9)
    assert loop.model_frequency(model, 0.75, coarse) * 1.001 == pytest.approx(2.28e9, rel=1e-9)
    assert loop.ppm_error(model, 0.75, coarse, 1e-3, 2.28e9) == pytest.approx(0, abs=1e-3)
    assert coarse < loop.coarse_for(model, 0.75, 0.0, 2.28e9)


def test_ppm_error_has_the_sign_of_a_fast_vco():
    model = {(0, 0): 2.34e9}
    assert loop.ppm_error(model, 0.75, 0.9, 100e-6, 2.34e9) == pytest.approx(100, abs=1e-6)
    assert loop.ppm_error(model, 0.75, 0.9, -100e-6, 2.34e9) == pytest.approx(-100, abs=1e-6)


def test_window_frequency():
    edges = np.arange(0, 21) * 1e-9
    assert loop.window_frequency(edges, 5e-9, 15e-9) == pytest.approx(1e9)
    with pytest.raises(SimulationFailed):
        loop.window_frequency(edges, 5.5e-9, 6.5e-9)


def core_runs(k_vf=30e6, k_vc=70e6):
    early = {"window_hz": 2.34e9, "window_vtune_f": 0.72, "window_vtune_c": 0.900}
    late = {"window_vtune_f": 0.78, "window_vtune_c": 0.902}
    late["window_hz"] = 2.34e9 + k_vf * 0.06 + k_vc * 0.002
    return early, late


def test_core_fine_gain_takes_out_the_coarse_share():
    early, late = core_runs()
    assert loop.core_fine_gain(early, late, 70e6) == pytest.approx(30e6, rel=1e-9)
    assert loop.core_fine_gain(late, early, 70e6) == pytest.approx(30e6, rel=1e-9)


def test_core_fine_gain_without_a_fine_difference_fails():
    early, late = core_runs()
    late["window_vtune_f"] = early["window_vtune_f"]
    with pytest.raises(SimulationFailed):
        loop.core_fine_gain(early, late, 70e6)


def test_coarse_slope_is_the_model_derivative():
    model = {(0, 0): 2.2e9, (0, 1): 60e6, (0, 2): 10e6, (1, 1): 4e6}
    assert loop.coarse_slope(model, 0.5, 0.8) == pytest.approx(60e6 + 2 * 10e6 * 0.8 + 4e6 * 0.5)


# DRIFT

def test_drift_of_a_fast_vco_pulls_the_fine_node_down():
    half = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-3
    assert loop.predicted_drift(half, 10, 1e-3) == pytest.approx(-0.036 * 6e-3)
    assert loop.predicted_drift(half, 10, -1e-3) == pytest.approx(0.036 * 6e-3)


def test_drift_scales_with_the_step_that_made_the_response():
    half = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-3
    assert loop.predicted_drift(half, 5, 1e-3) == pytest.approx(2 * loop.predicted_drift(half, 10, 1e-3))


@pytest.mark.parametrize("half, step", [([1e-3, np.nan, 2e-3], 10), ([1e-3, 2e-3], 0), ([1e-3], 10), (None, 10)])
def test_garbled_drift_inputs_fail(half, step):
    with pytest.raises(ValueError):
        loop.predicted_drift(half, step, 1e-3)


# STATIC PHASE

STATIC = 54.3
GAIN = -1.2e-4          # coarse volts a degree of raw phase in one pulse
QUANTISATION = np.array([5.0, -12.0, 20.0, -3.0, 8.0, 14.0, -6.0, 9.0, 11.0, -2.0, 4.0])


def ten_cycle_run(corrected, quantisation=QUANTISATION):
    corrected = np.full(len(quantisation), float(corrected))
    raw = corrected + quantisation
    move = GAIN * np.sum(raw[1:10] - STATIC)
    return {"fine": np.zeros(10), "corrected": corrected, "raw": raw, "quantisation": quantisation,
            "coarse_move": move}


def test_static_phase_takes_out_the_modulator_charge():
    early, late = ten_cycle_run(STATIC + 10), ten_cycle_run(STATIC - 10)
    static, gain = loop.static_phase(early, late)
    assert static == pytest.approx(STATIC, abs=1e-9)
    assert gain == pytest.approx(GAIN)

    # Uncorrected moves would put it off by the mean quantisation of the pulses
    raw = loop.measure.zero_crossing([STATIC + 10, STATIC - 10], [early["coarse_move"], late["coarse_move"]])
    assert abs(raw - STATIC) == pytest.approx(abs(np.mean(QUANTISATION[1:10])), rel=1e-6)


def test_static_phase_in_either_order():
    early, late = ten_cycle_run(STATIC + 10), ten_cycle_run(STATIC - 10)
    assert loop.static_phase(late, early)[0] == pytest.approx(loop.static_phase(early, late)[0])


def test_static_phase_with_different_quantisation_in_each_run():
    early = ten_cycle_run(STATIC + 8)
    late = ten_cycle_run(STATIC - 12, QUANTISATION[::-1].copy())
    assert loop.static_phase(early, late)[0] == pytest.approx(STATIC, abs=1e-9)


def test_modulator_free_move_subtracts_the_charge_with_its_sign():
    run = ten_cycle_run(STATIC)
    assert loop.modulator_free_move(run, GAIN) == pytest.approx(0, abs=1e-12)
    assert run["coarse_move"] == pytest.approx(GAIN * np.sum(QUANTISATION[1:10]))


def test_runs_with_the_same_pulses_fail():
    with pytest.raises(SimulationFailed):
        loop.static_phase(ten_cycle_run(STATIC), ten_cycle_run(STATIC))


# MODEL AGREEMENT

def test_agreement_is_the_largest_difference_over_the_scale():
    assert loop.agreement_pct([1.0, 2.0, 3.0], [1.0, 2.5, 2.9], 5.0) == pytest.approx(10.0)
    assert loop.agreement_pct([1.0, 2.5, 2.9], [1.0, 2.0, 3.0], -5.0) == pytest.approx(10.0)


@pytest.mark.parametrize("measured, model, scale", [([1.0, 2.0], [1.0], 1.0), ([1.0, np.nan], [1.0, 2.0], 1.0),
                                                    ([1.0], [1.0], 0.0), ("abc", [1.0], 1.0)])
def test_garbled_agreement_inputs_fail(measured, model, scale):
    with pytest.raises(ValueError):
        loop.agreement_pct(measured, model, scale)


def rise(params, times, step, n):
    times = np.asarray(times, dtype=float)
    return np.where(times < 0, 0.0, 7.5e-3 * step * (1 - np.exp(-times / 50e-9)))


def test_ten_cycle_half_difference_against_the_model():
    model = loop.cycle_means_of(lambda times: rise({}, times, 10.0, 23.4), 10)
    early = {"fine": 0.7 - model, "first_phase": 64.0}
    late = {"fine": 0.7 + model, "first_phase": 44.0}
    error, half, step, _ = loop.ten_cycle_agreement(early, late, rise, {})
    assert step == pytest.approx(10.0)
    assert error < 1e-6

    # Swapped runs give the opposite half difference and a step of the other sign, so they agree too
    assert loop.ten_cycle_agreement(late, early, rise, {})[0] < 1e-6


def test_ten_cycle_runs_with_twice_the_move_disagree():
    model = loop.cycle_means_of(lambda times: rise({}, times, 10.0, 23.4), 10)
    early = {"fine": 0.7 - 2 * model, "first_phase": 64.0}
    late = {"fine": 0.7 + 2 * model, "first_phase": 44.0}
    assert loop.ten_cycle_agreement(early, late, rise, {})[0] == pytest.approx(100.0, rel=1e-6)


def test_cycle_means_of_a_ramp():
    means = loop.cycle_means_of(lambda times: times / T, 3)
    assert np.allclose(means, [0.5, 1.5, 2.5])


# TRIM

def test_trim_gain_in_either_order():
    assert loop.trim_gain({0: 40.5, 15: 66.0}) == pytest.approx(1.7)
    assert loop.trim_gain({15: 66.0, 0: 40.5}) == pytest.approx(1.7)


@pytest.mark.parametrize("zero", [{0: 40.5}, {0: 40.5, 15: "x"}, None, {0: 40.5, 15: 66.0, 8: 54.0}])
def test_garbled_trim_figures_fail(zero):
    with pytest.raises(ValueError):
        loop.trim_gain(zero)


# SETTLING RUN START

def first_pass_table(first_fb=10e-9, slope=25e6, reset=0.8e-9):
    """en at ENABLE_AT, the offset alone charging cp until the first fb edge, DN until the ref edge and its reset."""
    time = np.linspace(0, 20e-9, 4001)
    cp = 0.75 + slope * np.clip(time - loop.ENABLE_AT, 0, first_fb - loop.ENABLE_AT)
    ref_edge = 11e-9
    ref = np.where((time % T > ref_edge % T) & (time % T < ref_edge % T + T / 2), 1.5, 0.0)
    dn = np.where((time > first_fb) & (time < ref_edge + reset), 1.5, 0.0)
    return {"time": time, "v(cp)": cp, "v(ref_in)": ref, "v(dn)": dn, "v(vcp)": np.full_like(time, 1.5)}


def test_settling_run_starts_cp_low_by_half_the_lock_sawtooth():
    rise, cp = loop.sawtooth_start(first_pass_table(), 10e-9, 0.75)
    charge = T * (1 - loop.STATIC_GUESS_DEG / 360) - 0.8e-9
    assert rise == pytest.approx(10e-9 - charge, abs=10e-12)
    assert cp == pytest.approx(0.75 - 25e6 * charge / 2, abs=1e-3)


def test_an_early_first_fb_edge_keeps_en_low_until_the_flops_clear():
    rise, cp = loop.sawtooth_start(first_pass_table(first_fb=8e-9), 8e-9, 0.75)
    assert rise == loop.ENABLE_AT
    assert cp == pytest.approx(0.75 - 25e6 * (8e-9 - loop.ENABLE_AT) / 2, abs=1e-3)


def test_a_cp_that_does_not_rise_fails():
    with pytest.raises(SimulationFailed):
        loop.sawtooth_start(first_pass_table(slope=-5e6), 10e-9, 0.75)


# MODULATOR SEQUENCE

CASES = Path(__file__).resolve().parent / "cases"


def test_mash_words_follow_the_cosimulated_modulator():
    # The trace of a 150-cycle settling run at tt with dither off: fb edge times and the p loaded on each.
    words = np.loadtxt(CASES / "loop_settle_trace.txt")[:, 1].astype(int)
    assert list(loop.mash_words(len(words), dither=0)) == list(words)
    assert list(loop.mash_words(len(words), frac_word=0x66667, dither=0)) != list(words)
    assert list(loop.mash_words(len(words))) != list(words)


@pytest.mark.parametrize("nint, frac_word", [(23, 0x66666), (24, 0x9999A)])
def test_dithered_mash_words_follow_the_rtl(rtl_words, nint, frac_word):
    count = 4096
    words = rtl_words(nint, frac_word, 1, count)
    assert list(loop.mash_words(count, nint, frac_word)) == words
    assert list(loop.mash_words(count, nint, frac_word, dither=0)) != words


def test_mash_words_average_the_fraction():
    words = loop.mash_words(4000, frac_word=0x40000)
    assert np.mean(words + 16 - loop.NINT) == pytest.approx(0.25, abs=2e-3)
    assert words.min() >= loop.NINT - 16 - 3 and words.max() <= loop.NINT - 16 + 4


def test_first_edge_shift_is_the_centred_phase_of_the_trace():
    words = np.loadtxt(CASES / "loop_settle_trace.txt")[:, 1].astype(int)
    offsets = loop.offsets_of(words)
    whole = loop.measure.corrected_phase_deg(np.zeros(len(offsets)), offsets, loop.FRAC, T_VCO, T, centred=True)
    assert loop.first_edge_shift(len(words) - 1, dither=0) == pytest.approx(whole[0])
    assert loop.first_edge_shift(len(words) - 1, dither=0) == pytest.approx(12.23, abs=0.01)


def test_first_fb_edge_moves_with_the_ratio_bits_and_the_frequency():
    period = 1 / 2.34e9
    assert loop.shifted_first_fb(10e-9, 2.34e9, 2.34e9, loop.RESET_P, 0.0) == pytest.approx(10e-9)
    assert loop.shifted_first_fb(10e-9, 2.34e9, 2.34e9, loop.RESET_P + 1, 0.0) == pytest.approx(10e-9 + period)
    assert loop.shifted_first_fb(10e-9, 2.34e9, 2.34e9, loop.RESET_P - 1, 0.0) == pytest.approx(10e-9 - period)
    assert loop.shifted_first_fb(10e-9, 2.34e9, 2.34e9 * 1.001, loop.RESET_P, 0.0) < 10e-9


# COUNTS FROM THE LAUNCHING EDGE

def clock_and_fb(ratios, delay, period=0.4e-9, jitter=()):
    """Clock edges and the fb edges that the clock edges launch after delay, with ratios between them."""
    clock = np.arange(sum(ratios) + 40) * period + 1e-9
    launches = 5 + np.concatenate([[0], np.cumsum(ratios)])
    fb = clock[launches] + delay
    for index, shift in jitter:
        fb[index] += shift
    return clock, fb


@pytest.mark.parametrize("sides", [(+2e-12, -2e-12), (-2e-12, +2e-12)])
def test_fb_edges_either_side_of_a_clock_edge_count_right(sides):
    ratios = [23, 24, 22, 25, 23, 24]
    jitter = [(index, sides[index % 2]) for index in range(len(ratios) + 1)]
    clock, fb = clock_and_fb(ratios, 0.4e-9, jitter=jitter)
    # Counting between fb crossings reads these cycles one long and one short.
    assert list(loop.measure.edge_counts(clock, fb)) != ratios
    assert list(loop.launched_counts(clock, fb)) == ratios
    assert loop.counts_right(clock, fb, ratios) == (True, None)


def test_a_real_miscount_still_fails():
    clock, fb = clock_and_fb([23, 24, 22, 25], 0.4e-9, jitter=[(0, 2e-12), (1, -2e-12), (2, 2e-12)])
    assert loop.counts_right(clock, fb, [23, 24, 23, 25]) == (False, 2)
    assert loop.counts_right(clock, fb, [24, 24, 22, 25]) == (False, 0)


def test_counts_do_not_depend_on_the_delay():
    for delay in (0.05e-9, 0.2e-9, 0.399e-9, 0.8e-9):
        clock, fb = clock_and_fb([20, 28, 23], delay)
        assert list(loop.launched_counts(clock, fb)) == [20, 28, 23]


def test_counts_need_fb_inside_the_clock_edges():
    clock, fb = clock_and_fb([23, 24], 0.4e-9)
    with pytest.raises(ValueError):
        loop.launched_counts(clock[10:], fb)
    with pytest.raises(ValueError):
        loop.counts_right(clock, fb, [23])


# SETTLING RUN AGAINST THE MODEL

K_VF_RUN = 29e6


def settling_history(phase, ref):
    """A settling run whose corrected phase at the ref edges is phase, with no modulator steps.

    fb edges lead ref by phase, every cycle counts 23.4, and vtune_f holds, over each fb cycle, the
    level at which an oscillator of K_VF_RUN runs that cycle at its length.
    """
    fb = ref - phase / 360 * T
    hz = (loop.NINT + loop.FRAC) / np.diff(fb)
    levels = 0.75 + (hz - hz[-1]) / K_VF_RUN
    time = np.repeat(fb, 2)[1:-1]
    table = {"time": time, "v(vtune_f)": np.repeat(levels, 2), "v(vtune_c)": np.full(len(time), 0.9)}
    return {"phase": phase, "ref": ref, "fb": fb, "nearest": np.arange(len(fb)),
            "offsets": np.full(len(fb), loop.FRAC), "table": table}


def decay(params, times, step, n, start=None, modulator_deg=None):
    """Stand-in step response: the error falls from step with a 0.2 us time constant."""
    times = np.asarray(times, dtype=float)
    return np.where(times < 0, 0.0, step * np.exp(-times / 0.2e-6))


def tailed(params, times, step, n, start=None, modulator_deg=None):
    """Stand-in with a dual-path tail: a fast decay through zero, then a slow return from 5 % below."""
    times = np.asarray(times, dtype=float)
    return np.where(times < 0, 0.0, step * (1.05 * np.exp(-times / 0.2e-6) - 0.05 * np.exp(-times / 3e-6)))


def offset_tail(params, times, step, n, start=None, modulator_deg=None):
    """Stand-in whose start offset on vtune_c adds a slow error of -100 deg a volt, decaying in 1 us."""
    times = np.asarray(times, dtype=float)
    slow = -100 * (start or {}).get("vtune_c", 0.0) * np.exp(-times / 1e-6)
    return np.where(times < 0, 0.0, step * np.exp(-times / 0.2e-6) + slow)


PARAMS = {"k_vc_hz_per_v": 0.0}


def test_settling_run_that_follows_the_model_agrees():
    ref = np.arange(300) * T
    phase = 53.0 + 25.0 * np.exp(-(ref - ref[0]) / 0.2e-6)
    error, step, _ = loop.settle_agreement(settling_history(phase, ref), decay, PARAMS)
    assert step == pytest.approx(25.0, abs=1e-3)
    assert error < 0.01


def test_settling_run_off_the_model_by_a_tenth_reads_ten_percent():
    ref = np.arange(300) * T
    phase = 53.0 + 25.0 * np.exp(-(ref - ref[0]) / 0.2e-6)
    phase[40] += 2.5
    error, _, _ = loop.settle_agreement(settling_history(phase, ref), decay, PARAMS)
    assert error == pytest.approx(10.0, abs=0.1)


def test_settling_run_and_model_are_both_taken_from_their_last_cycles():
    ref = np.arange(151) * T
    truth = tailed({}, ref - ref[0], 20.0, 23.4)
    phase = 53.0 + truth
    error, step, model = loop.settle_agreement(settling_history(phase, ref), tailed, PARAMS)
    assert error < 1e-6
    assert model[0] == pytest.approx(step)

    phase[30] += 2.0
    assert loop.settle_agreement(settling_history(phase, ref), tailed, PARAMS)[0] == pytest.approx(200 / step, rel=1e-6)


def test_settling_run_started_off_lock_follows_the_model_with_its_offsets():
    ref = np.arange(151) * T
    offsets = {"vtune_f": 0.0, "vtune_c": -0.02}
    phase = 53.0 - offset_tail({}, ref - ref[0], -20.0, 23.4, offsets)
    error, step, model = loop.settle_agreement(settling_history(phase, ref), offset_tail, PARAMS, offsets)
    assert error < 1e-6
    assert model[0] == pytest.approx(step)
    assert loop.settle_agreement(settling_history(phase, ref), offset_tail, PARAMS)[0] > 2


def test_settling_run_hands_the_model_its_own_oscillator_gain_and_steps():
    seen = {}

    def recording(params, times, step, n, start=None, modulator_deg=None):
        seen["k_vf"] = params["k_vf_hz_per_v"]
        if modulator_deg is not None:
            seen["modulator"] = np.asarray(modulator_deg)
        return decay(params, times, step, n)

    ref = np.arange(300) * T
    phase = 53.0 + 25.0 * np.exp(-(ref - ref[0]) / 0.2e-6)
    loop.settle_agreement(settling_history(phase, ref), recording, PARAMS | {"k_vf_by_n": [[23.4, 1.0]]})
    assert seen["k_vf"] == pytest.approx(K_VF_RUN, rel=1e-6)
    assert np.allclose(seen["modulator"], 0.0, atol=1e-9)


def test_settling_run_with_a_flat_fine_node_fails():
    ref = np.arange(300) * T
    phase = np.full(len(ref), 53.0)
    with pytest.raises(SimulationFailed):
        loop.settle_agreement(settling_history(phase, ref), decay, PARAMS)
