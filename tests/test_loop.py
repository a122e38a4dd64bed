import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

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
