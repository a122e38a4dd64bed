import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from measure import (corrected_phase_deg, count_ok, crossings, curvature_per_rad, cycle_means, density_at,
                     edge_counts, frequency, fundamental, line_fit, noise_fom, periods, phase_deg, rail_excursion,
                     settled, spur_dbc, worst, zero_crossing)

T_REF = 10e-9
T_VCO = 1 / 2.4e9


def uneven_times(start, stop, samples, seed=1):
    """Sorted random grid with both ends included, like a transient with breakpoints."""
    rng = np.random.default_rng(seed)
    return np.concatenate(([start], np.sort(rng.uniform(start, stop, samples - 2)), [stop]))


def mash111(frac, cycles, modulus=2**12):
    word = round(frac * modulus)
    first = second = third = 0
    last_second = last_third = older_third = 0
    offsets = []
    for _ in range(cycles):
        first += word
        carry1, first = divmod(first, modulus)
        second += first
        carry2, second = divmod(second, modulus)
        third += second
        carry3, third = divmod(third, modulus)
        offsets.append(carry1 + carry2 - last_second + carry3 - 2 * last_third + older_third)
        last_second, older_third, last_third = carry2, last_third, carry3
    return np.array(offsets), word / modulus


# CROSSINGS

def test_crossings_sine_on_uneven_grid():
    f = 2.4e9
    t = uneven_times(0, 20 / f, 4000)
    v = 0.4 * np.sin(2 * np.pi * f * t) + 0.9
    rising = crossings(t, v, 0.9)
    falling = crossings(t, v, 0.9, rising=False)
    assert len(rising) == 19 and len(falling) == 20
    assert np.allclose(rising, np.arange(1, 20) / f, atol=2e-3 / f)
    assert np.allclose(falling, (np.arange(20) + 0.5) / f, atol=2e-3 / f)


def test_crossings_interpolate_exactly():
    t, v = [0, 1, 2, 3], [0, 2, 0, 2]
    assert np.allclose(crossings(t, v, 0.5), [0.25, 2.25])
    assert np.allclose(crossings(t, v, 0.5, rising=False), [1.75])


def test_crossing_on_a_sample_counts_once():
    assert np.allclose(crossings([0, 1, 2, 3], [0, 1, 1, 2], 1.0), [1.0])
    assert len(crossings([0, 1, 2], [0.2, 0.3, 0.4], 1.0)) == 0


@pytest.mark.parametrize("t, v, message", [
    (None, [0, 1], "t is missing"),
    ([0, 1], None, "v is missing"),
    ([], [], "t has 0 values"),
    ([0, 1, 2], [0, np.nan, 1], "NaN"),
    ([0, 2, 1], [0, 1, 0], "backwards at index 2"),
    ([0, 1, 2], [0, 1], "3 samples but v has 2"),
    ([[0, 1], [2, 3]], [0, 1], "one-dimensional"),
    (["0", "x"], [0, 1], "not a list of numbers"),
])
def test_crossings_reject_bad_input(t, v, message):
    with pytest.raises(ValueError, match=message):
        crossings(t, v, 0.5)


def test_crossings_reject_bad_level():
    with pytest.raises(ValueError, match="level"):
        crossings([0, 1], [0, 1], float("nan"))


# FREQUENCY

def waveform_from_edges(edges, samples=6000):
    t = uneven_times(edges[0] - 1e-10, edges[-1] + 1e-10, samples)
    cycle = np.interp(t, edges, np.arange(len(edges)), left=-0.25, right=len(edges) - 0.75)
    return t, np.sin(2 * np.pi * cycle)


def test_frequency_of_uneven_sine():
    f = 2.43e9
    t = uneven_times(0, 40 / f, 6000, seed=2)
    v = np.sin(2 * np.pi * f * t + 0.3)
    assert frequency(t, v, 0.0) == pytest.approx(f, rel=1e-4)
    assert np.allclose(periods(t, v, 0.0, skip=5), 1 / f, rtol=2e-3)


def test_frequency_skips_start_up_edges():
    slow, fast = 1 / 2.0e9, 1 / 2.5e9
    edges = np.concatenate((np.arange(4) * slow, 3 * slow + np.arange(1, 21) * fast))
    t, v = waveform_from_edges(edges)
    assert frequency(t, v, 0.0, skip=3) == pytest.approx(2.5e9, rel=1e-3)
    assert frequency(t, v, 0.0) < 2.45e9


def test_frequency_needs_two_edges():
    t = np.linspace(0, 1.5, 200)
    v = np.sin(2 * np.pi * t)
    with pytest.raises(ValueError, match="1 rising edges"):
        frequency(t, v, 0.0)
    with pytest.raises(ValueError, match="skip"):
        frequency(t, v, 0.0, skip=-1)


# PHASE

def test_phase_sign_in_both_orders():
    ref = np.arange(5) * T_REF
    assert np.allclose(phase_deg(ref, ref - 1.5e-9, T_REF), 54.0)
    assert np.allclose(phase_deg(ref, ref + 1.5e-9, T_REF), -54.0)


def test_phase_pairs_nearest_edge():
    ref = np.array([0, 10, 20]) * 1e-9
    fb = np.array([-1.5, 11.0, 17.0, 28.5]) * 1e-9
    assert np.allclose(phase_deg(ref, fb, T_REF), [54.0, -36.0, 108.0])


def square_wave(delay, stop, edge=50e-12):
    starts = np.arange(delay, stop, T_REF)
    corners = np.sort(np.concatenate((starts, starts + edge, starts + T_REF / 2, starts + T_REF / 2 + edge)))
    levels = np.tile([0.0, 1.8, 1.8, 0.0], len(starts))
    return corners, levels


def test_phase_from_square_waves():
    stop = 8 * T_REF - 3e-9
    ref_corners, ref_levels = square_wave(0, stop)
    fb_corners, fb_levels = square_wave(-2e-9, stop)

    # Corners go into the grid as ngspice breakpoints would
    t = np.unique(np.concatenate((uneven_times(0, stop, 3000, seed=3), ref_corners, fb_corners)))
    t = t[(t >= 0) & (t <= stop)]
    edges_ref = crossings(t, np.interp(t, ref_corners, ref_levels), 0.9)
    edges_fb = crossings(t, np.interp(t, fb_corners, fb_levels), 0.9)
    assert len(edges_ref) == 8 and len(edges_fb) == 7
    edges_ref = edges_ref[1:]
    assert np.allclose(phase_deg(edges_ref, edges_fb, T_REF), 72.0)
    assert np.allclose(phase_deg(edges_fb, edges_ref, T_REF), -72.0)


def test_phase_rejects_edges_without_partner():
    ref = np.arange(3) * T_REF
    with pytest.raises(ValueError, match="ref edge 0 .* no fb edge"):
        phase_deg(ref, ref[1:] + 1e-9, T_REF)
    with pytest.raises(ValueError, match="fb_edges has 0 values"):
        phase_deg(ref, [], T_REF)
    with pytest.raises(ValueError, match="same fb edge"):
        phase_deg([0, 1e-9], [0.5e-9], T_REF)
    with pytest.raises(ValueError, match="period"):
        phase_deg(ref, ref, 0)


# MASH CORRECTION

def test_correction_by_hand():
    # 360 * T_VCO / T_REF is 15 degrees
    corrected = corrected_phase_deg([50, 50, 50, 50], [1, 0, -1, 2], 0.25, T_VCO, T_REF)
    assert np.allclose(corrected, [61.25, 57.5, 38.75, 65.0])


def test_correction_with_history():
    y = [2, 1, 0, -1, 2]
    assert np.allclose(corrected_phase_deg([0, 0, 0, 0], y, 0.25, T_VCO, T_REF), [37.5, 33.75, 15.0, 41.25])
    assert np.allclose(corrected_phase_deg([0, 0, 0, 0], y, 0.25, T_VCO, T_REF, centred=True),
                       [6.75, 3.0, -15.75, 10.5])


def test_correction_flattens_a_mash_divider():
    y, frac = mash111(0.4, 200)
    vco_period = T_REF / (23 + frac)
    fb = 2e-9 + np.concatenate(([0.0], np.cumsum(23 + y[1:]))) * vco_period
    ref = 2e-9 + 1.5e-9 + np.arange(200) * T_REF
    phase = phase_deg(ref, fb, T_REF)
    corrected = corrected_phase_deg(phase, y, frac, vco_period, T_REF)
    assert np.ptp(phase) > 40
    assert np.ptp(corrected) < 1e-6
    assert np.ptp(corrected_phase_deg(phase[1:], y[:-1], frac, vco_period, T_REF)) > 10

    # Over a long run the centred correction keeps the mean phase
    centred = corrected_phase_deg(phase, y, frac, vco_period, T_REF, centred=True)
    assert np.mean(centred) == pytest.approx(np.mean(phase), abs=1e-9)


def test_correction_rejects_short_y():
    with pytest.raises(ValueError, match="y has 2 values, at least 3"):
        corrected_phase_deg([1, 2, 3], [0, 1], 0.4, T_VCO, T_REF)
    with pytest.raises(ValueError, match="vco_period"):
        corrected_phase_deg([1, 2], [0, 1], 0.4, -T_VCO, T_REF)


# DIVIDE COUNT

def divider_edges(ratios, delay=0.3 * T_VCO):
    vco = np.arange(sum(ratios) + 5) * T_VCO
    fb = vco[np.concatenate(([0], np.cumsum(ratios)))] + delay
    return vco, fb


def test_count_matches_ratios():
    vco, fb = divider_edges([24, 23, 25, 24])
    assert list(edge_counts(vco, fb)) == [24, 23, 25, 24]
    assert count_ok(vco, fb, [24, 23, 25, 24]) == (True, None)


def test_count_reports_first_bad_cycle():
    vco, fb = divider_edges([24, 24, 24, 24])
    assert count_ok(vco, fb, [24, 23, 25, 24]) == (False, 1)
    assert count_ok(vco, fb, [24, 24, 25, 23]) == (False, 2)
    vco, fb = divider_edges([24, 23, 25, 24])
    assert count_ok(vco, fb, [23, 25, 24, 24]) == (False, 0)


def test_count_rejects_bad_ratios():
    vco, fb = divider_edges([24, 23])
    with pytest.raises(ValueError, match="3 ratios for 2 fb cycles"):
        count_ok(vco, fb, [24, 23, 24])
    with pytest.raises(ValueError, match="whole numbers"):
        count_ok(vco, fb, [24, 23.4])
    with pytest.raises(ValueError, match="fb_edges has 1 values"):
        count_ok(vco, fb[:1], [])


# CYCLE MEANS

def test_cycle_means_of_ramp():
    t = uneven_times(0, 50e-9, 300, seed=4)
    means = cycle_means(t, 2 * t + 0.1, 3.3e-9, T_REF, 4)
    assert np.allclose(means, 2 * (3.3e-9 + (np.arange(4) + 0.5) * T_REF) + 0.1, rtol=1e-12)


def pump_pulses(widths, rise=0.1e-9, current=1e-3):
    times, values = [0.0], [0.0]
    for k, width in enumerate(widths):
        start = k * T_REF + 1e-9
        times += [start, start + rise, start + rise + width, start + 2 * rise + width]
        values += [0, current, current, 0]
    times.append(len(widths) * T_REF)
    values.append(0.0)
    return np.array(times), np.array(values)


def test_cycle_means_of_pump_pulses_in_both_orders():
    t, i = pump_pulses([1.5e-9, 3e-9])
    assert np.allclose(cycle_means(t, i, 0, T_REF, 2), [1.6e-9 * 1e-3 / T_REF, 3.1e-9 * 1e-3 / T_REF])
    t, i = pump_pulses([3e-9, 1.5e-9])
    assert np.allclose(cycle_means(t, i, 0, T_REF, 2), [3.1e-9 * 1e-3 / T_REF, 1.6e-9 * 1e-3 / T_REF])


def test_cycle_means_reject_window_outside():
    t = np.linspace(0, 30e-9, 100)
    with pytest.raises(ValueError, match="outside the waveform"):
        cycle_means(t, t, 5e-9, T_REF, 3)
    with pytest.raises(ValueError, match="cycles"):
        cycle_means(t, t, 0, T_REF, 0)


# LINE FIT

def test_line_fit_exact_line():
    slope, intercept, deviation = line_fit([18, 36, 54, 72, 90], [2 * x + 1 for x in (18, 36, 54, 72, 90)])
    assert (slope, intercept) == pytest.approx((2, 1))
    assert deviation == pytest.approx(0, abs=1e-9)


def test_line_fit_by_hand():
    # Residuals are -0.08 except 0.32 at x = 2, against a span of 8
    x = [0, 1, 2, 3, 4]
    assert line_fit(x, [0, 2, 4.4, 6, 8]) == pytest.approx((2.0, 0.08, 4.0))
    assert line_fit(x, [0, -2, -3.6, -6, -8]) == pytest.approx((-2.0, 0.08, 4.0))


def test_line_fit_flat_and_bad():
    assert line_fit([0, 1, 2], [1, 1, 1])[2] == np.inf
    with pytest.raises(ValueError, match="one value"):
        line_fit([1, 1, 1], [0, 1, 2])
    with pytest.raises(ValueError, match="x has 3 values but y has 2"):
        line_fit([0, 1, 2], [0, 1])
    with pytest.raises(ValueError, match="NaN"):
        line_fit([0, 1, 2], [0, np.inf, 2])


# FUNDAMENTAL AND SPUR

def test_fundamental_of_triangle():
    t = uneven_times(0, 3 * T_REF, 6000, seed=5)
    triangle = 0.3 * (4 * np.abs(((t - 1e-9) / T_REF) % 1 - 0.5) - 1) + 0.75
    assert fundamental(t, triangle, 1.2e-9, T_REF) == pytest.approx(8 * 0.3 / np.pi**2, rel=1e-4)


def test_fundamental_ignores_offset_and_harmonics():
    t = uneven_times(0, 2 * T_REF, 4000, seed=6)
    w = 2 * np.pi / T_REF
    v = 0.5 + 0.2 * np.sin(w * t + 1) + 0.1 * np.sin(2 * w * t) + 0.05 * np.cos(3 * w * t)
    assert fundamental(t, v, 0.37 * T_REF, T_REF) == pytest.approx(0.2, rel=1e-4)
    with pytest.raises(ValueError, match="outside the waveform"):
        fundamental(t, v, 1.5 * T_REF, T_REF)


def drifting_tone(amplitude, phase=0.3, drift=0.0, step=0.5e-9):
    """A 1 MHz tone on 0.75 V with a quadratic drift, as the supply bench sees the fine node."""
    t = np.arange(0, 4.7e-6, step)
    return t, 0.75 + drift * (t / 4.5e-6) ** 2 + amplitude * np.sin(2 * np.pi * 1e6 * t + phase)


@pytest.mark.parametrize("phase", [0.0, 0.3, np.pi / 2, 2.0])
def test_fundamental_over_cycles_is_the_peak(phase):
    t, y = drifting_tone(40e-3, phase)
    assert fundamental(t, y, 1.5e-6, 1e-6, 3, 2) == pytest.approx(40e-3, rel=1e-4)


def test_fundamental_fits_out_a_quadratic_drift():
    t, y = drifting_tone(0.5e-3, drift=30e-3)
    assert fundamental(t, y, 1.5e-6, 1e-6, 3, 2) == pytest.approx(0.5e-3, rel=1e-3)

    # Without the drift terms the ramp leaks into the tone
    assert fundamental(t, y, 1.5e-6, 1e-6, 3) > 2 * 0.5e-3


def test_fundamental_of_a_flat_trace_is_zero():
    t, y = drifting_tone(0.0, drift=30e-3)
    assert fundamental(t, y, 1.5e-6, 1e-6, 3, 2) < 1e-9


@pytest.mark.parametrize("arguments, message", [
    ((1.5e-6, 1e-6, 4, 2), "outside the waveform"),
    ((-1e-9, 1e-6, 3, 2), "outside the waveform"),
    ((1.5e-6, 1e-6, 0, 2), "cycles"),
    ((1.5e-6, 1e-6, 3, -1), "drift"),
])
def test_fundamental_rejects_bad_windows(arguments, message):
    t, y = drifting_tone(40e-3)
    with pytest.raises(ValueError, match=message):
        fundamental(t, y, *arguments)


def test_fundamental_rejects_bad_waveforms():
    t, y = drifting_tone(40e-3)
    with pytest.raises(ValueError, match="samples but"):
        fundamental(t, y[:-1], 1.5e-6, 1e-6, 3, 2)
    with pytest.raises(ValueError, match="0 values"):
        fundamental([], [], 1.5e-6, 1e-6, 3, 2)
    y[5000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        fundamental(t, y, 1.5e-6, 1e-6, 3, 2)


def test_spur_by_hand():
    assert spur_dbc(1e-3, 1e9, 1e8) == pytest.approx(20 * np.log10(0.005))
    assert spur_dbc(2e-3, 1e9, 1e8) == pytest.approx(20 * np.log10(0.005) + 6.0206, abs=1e-3)


def test_spur_matches_fm_spectrum():
    f_mod, f_carrier, samples_per_second, seconds = 1.0, 32.0, 256, 4
    ripple, gain = 1e-3, 10.0
    t = np.arange(samples_per_second * seconds) / samples_per_second
    index = gain * ripple / f_mod
    spectrum = np.abs(np.fft.rfft(np.cos(2 * np.pi * f_carrier * t + index * np.sin(2 * np.pi * f_mod * t))))
    carrier = round(f_carrier * seconds)
    measured = 20 * np.log10(spectrum[carrier + round(f_mod * seconds)] / spectrum[carrier])
    assert spur_dbc(ripple, gain, f_mod) == pytest.approx(measured, abs=0.01)


@pytest.mark.parametrize("arguments", [
    (0, 1e9, 1e8), (1e-3, -1e9, 1e8), (1e-3, 1e9, np.nan), (None, 1e9, 1e8),
])
def test_spur_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        spur_dbc(*arguments)


# ZERO CROSSING

def test_zero_crossing_picks_bracket():
    assert zero_crossing([18, 36, 54, 72], [-2, -1, 3, 5]) == pytest.approx(40.5)
    assert zero_crossing([18, 36, 54, 72], [5, 3, -1, -2]) == pytest.approx(49.5)
    assert zero_crossing([44, 64], [0.3e-6, -0.5e-6]) == pytest.approx(51.5)


def test_zero_crossing_on_a_sample():
    assert zero_crossing([1, 2, 3], [-1, 0, 1]) == 2
    assert zero_crossing([1, 2, 3], [1, 2, 0]) == 3
    assert zero_crossing([1, 2, 3], [-1, 1, 0]) == pytest.approx(1.5)


def test_zero_crossing_needs_sign_change():
    with pytest.raises(ValueError, match="never changes sign"):
        zero_crossing([1, 2, 3], [1, 2, 3])
    with pytest.raises(ValueError, match="y has 1 values"):
        zero_crossing([1, 2], [1])


# SETTLING AND WORST

def test_settled():
    rng = np.random.default_rng(7)
    phase = np.concatenate((np.linspace(74, 55, 30), 54 + rng.uniform(-1.5, 1.5, 50)))
    assert settled(phase, 2.0, 50)
    assert not settled(phase, 2.0, 60)
    phase[-1] = 57.5
    assert not settled(phase, 2.0, 50)
    with pytest.raises(ValueError, match="fewer than the 100"):
        settled(phase, 2.0, 100)
    with pytest.raises(ValueError, match="last_n"):
        settled(phase, 2.0, 0)


def test_worst_in_both_orders():
    spurs = {"tt": -57.0, "ss": -52.0, "ff": -60.0}
    assert worst(spurs) == ("ss", -52.0)
    assert worst(dict(reversed(list(spurs.items())))) == ("ss", -52.0)
    assert worst(spurs, key=min) == ("ff", -60.0)
    assert worst([0.74, 1.24, 0.9], key=min) == (0, 0.74)
    assert worst([1.24, 0.74, 0.9], key=min) == (1, 0.74)


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError, match="no values"):
        worst({})
    with pytest.raises(ValueError, match="'ss'"):
        worst({"tt": 1.0, "ss": float("nan")})
    with pytest.raises(ValueError, match="key"):
        worst([1, 2], key=sorted)


# RAIL EXCURSION

@pytest.mark.parametrize("first, second, name", [
    ([0.9, 2.05], [-0.2, 1.8], "up"),
    ([0.9, 2.05], [-0.35, 1.8], "down"),
])
def test_rail_excursion_in_both_orders(first, second, name):
    for waves in ({"up": first, "down": second}, {"down": second, "up": first}):
        label, volts = rail_excursion(waves, 0.0, 1.8)
        assert label == name
        assert volts == pytest.approx(max(0.25, -second[0]))


def test_rail_excursion_inside_the_rails_is_negative():
    assert rail_excursion({"a": [0.1, 1.7], "b": [0.3, 1.5]}, 0.0, 1.8) == ("a", pytest.approx(-0.1))


@pytest.mark.parametrize("waves, low, high", [
    ({}, 0.0, 1.8),
    ({"a": [0.1, np.nan]}, 0.0, 1.8),
    ({"a": []}, 0.0, 1.8),
    ({"a": [0.1, 1.7]}, 1.8, 0.0),
    ({"a": [0.1, 1.7]}, None, 1.8),
])
def test_rail_excursion_rejects_bad_input(waves, low, high):
    with pytest.raises(ValueError):
        rail_excursion(waves, low, high)



# CURVATURE

SWEEP_DEG = np.array([18, 27, 36, 45, 54, 63, 72, 81, 90, 49.5, 58.5])


def parabola(phases_deg, gain=-1e-3 / (2 * np.pi), bend=2e-5):
    """Mean pump current falling by 1 mA a turn, with bend A/rad^2 of curvature."""
    phi = np.radians(phases_deg)
    return 150e-6 + gain * phi + bend * phi ** 2


def test_curvature_of_a_parabola():
    gain, bend = -1e-3 / (2 * np.pi), 2e-5
    expected = 2 * bend / (gain + 2 * bend * np.radians(54))
    assert curvature_per_rad(SWEEP_DEG, parabola(SWEEP_DEG), 54) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(-0.3293, abs=1e-4)


def test_curvature_of_an_upward_bend_is_positive():
    found = curvature_per_rad(SWEEP_DEG, parabola(SWEEP_DEG, bend=-2e-5), 54)
    assert found == pytest.approx(0.2032, abs=1e-4)


def test_curvature_of_a_line_is_zero():
    assert abs(curvature_per_rad(SWEEP_DEG, parabola(SWEEP_DEG, bend=0.0), 54)) < 1e-9


def test_curvature_keeps_to_its_window():
    current = parabola(SWEEP_DEG, bend=0.0)
    current[SWEEP_DEG < 40] += 50e-6
    current[SWEEP_DEG > 70] += 50e-6
    assert abs(curvature_per_rad(SWEEP_DEG, current, 54)) < 1e-9
    assert abs(curvature_per_rad(SWEEP_DEG, current, 54, half_width_deg=20)) > 0.1


def test_curvature_is_the_same_in_any_order():
    order = np.argsort(SWEEP_DEG)
    assert curvature_per_rad(SWEEP_DEG[order], parabola(SWEEP_DEG[order]), 54) == pytest.approx(
        curvature_per_rad(SWEEP_DEG[order][::-1], parabola(SWEEP_DEG[order][::-1]), 54), rel=1e-9)


@pytest.mark.parametrize("phases, current, message", [
    (SWEEP_DEG, None, "current is missing"),
    (SWEEP_DEG, parabola(SWEEP_DEG)[:-1], "has 11 values but current has 10"),
    (SWEEP_DEG, np.where(SWEEP_DEG == 54, np.nan, parabola(SWEEP_DEG)), "NaN"),
    (np.arange(18, 91, 9.0), parabola(np.arange(18, 91, 9.0)), "3 phases within 10 degrees"),
    (np.append(SWEEP_DEG, 54.0), parabola(np.append(SWEEP_DEG, 54.0)), "given twice"),
    (SWEEP_DEG, np.full(len(SWEEP_DEG), 1e-4), "does not change"),
    (SWEEP_DEG, ["1e-4"] * 10 + ["1e-4x"], "not a list of numbers"),
])
def test_curvature_rejects_bad_input(phases, current, message):
    with pytest.raises(ValueError, match=message):
        curvature_per_rad(phases, current, 54)


# NOISE FIGURE OF MERIT

def test_density_at_a_sweep_point_and_between():
    f = np.logspace(4, 8, 21)
    assert density_at(f, np.full_like(f, 2e-23), 1e6) == pytest.approx(2e-23, rel=1e-12)
    assert density_at(f, 1e-20 / f, 3e6) == pytest.approx(1e-20 / 3e6, rel=1e-9)


@pytest.mark.parametrize("f, density, at, message", [
    (np.logspace(4, 8, 21), np.full(21, 2e-23), 2e8, "outside the sweep"),
    (np.logspace(4, 8, 21), np.full(20, 2e-23), 1e6, "has 21 values but density has 20"),
    (np.logspace(8, 4, 21), np.full(21, 2e-23), 1e6, "goes backwards"),
    (np.logspace(4, 8, 21), np.full(21, -2e-23), 1e6, "must be positive"),
    (None, np.full(21, 2e-23), 1e6, "f_hz is missing"),
])
def test_density_at_rejects_bad_input(f, density, at, message):
    with pytest.raises(ValueError, match=message):
        density_at(f, density, at)


def test_fom_of_a_white_source():
    # 2e-23 A^2/Hz one-sided is 1e-23 two-sided, over 1 mA at 15 % duty
    assert noise_fom(2e-23, 1e-3, 0.15) == pytest.approx(1e-23 / 1.5e-4, rel=1e-9)


def test_fom_of_the_papers_nmos_pump():
    # 9e-20 A/Hz at 4 mA and 15 % duty is 5.4e-23 A^2/Hz two-sided, 1.08e-22 as ngspice prints it
    assert noise_fom(1.08e-22, 4e-3, 0.15) == pytest.approx(9e-20, rel=1e-9)


@pytest.mark.parametrize("density, current, duty", [
    (2e-23, 1e-3, 0.0), (2e-23, 1e-3, 1.0), (2e-23, 0.0, 0.15), (2e-23, -1e-3, 0.15),
    (-2e-23, 1e-3, 0.15), (float("nan"), 1e-3, 0.15), (None, 1e-3, 0.15), ("2e-23x", 1e-3, 0.15),
])
def test_fom_rejects_bad_input(density, current, duty):
    with pytest.raises(ValueError):
        noise_fom(density, current, duty)
