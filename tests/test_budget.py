import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("model_budget_under_test", ROOT / "model" / "budget.py")
budget = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = budget
spec.loader.exec_module(budget)

N = 24.0
K_PD = 1e-3 / (2 * math.pi)
R = 5e3
F1, F2 = budget.BAND_HZ
F_REF = 100e6


def first_order(f_c, n=N):
    """Fine path through a plain resistor, no coarse path: G = 2 pi f_c / s e^(-s T/2) at ratio n."""
    return {"k_pd_fine_a_per_rad": K_PD, "k_pd_coarse_a_per_rad": 0.0, "r_thevenin_ohm": R, "c1_f": 0.0,
            "r2_ohm": 1.0, "c2_f": 0.0, "cc_f": 1e-12, "g_coarse_s": 0.0, "tau_coarse_s": 0.0,
            "k_vf_hz_per_v": f_c * n / (K_PD * R), "k_vc_hz_per_v": 0.0}


STATIC_DEG = 50.0
CURVE_DEG = np.arange(-30.0, 131.0, 10.0)


def with_curve(params, curvature=0.0, static=STATIC_DEG):
    """params with a fine pump curve I_os - K_PD phi + curvature (phi - static)^2, phi in rad."""
    x = np.radians(CURVE_DEG - static)
    current = 150e-6 - K_PD * np.radians(CURVE_DEG) + curvature * x ** 2
    return params | {"fine_pump_curve": [[float(a), float(b)] for a, b in zip(CURVE_DEG, current)],
                     "zero_phase_coarse_deg": static}


def source(name="fine_pump_up", block="pumps", point="current_fine", f_hz=(1e6,), density=(1e-22,), **changes):
    listed = [list(values) if isinstance(values, (list, tuple)) else values for values in (f_hz, density)]
    return {"name": name, "block": block, "point": point, "f_hz": listed[0], "density": listed[1],
            "rule": "written for the test"} | changes


def loop_gain(params, f_hz, n=N):
    return budget.loop.open_loop(params, f_hz, n, params["k_vc_hz_per_v"])


def jitter_of(result, name):
    return result["sources"][name]["jitter_ps"]


def to_ps(variance, n=N):
    return math.sqrt(variance) / (2 * math.pi * n * F_REF) * 1e12


def lorentzian(f_c):
    """Integral of 1 / (1 + (f / f_c)^2) over the band."""
    return f_c * (math.atan(F2 / f_c) - math.atan(F1 / f_c))


# The half-period lag only lowers |1 + G| below 100 MHz, so it can only add noise. At f_c = 1 MHz it
# stays under LAG_BOUND in jitter, far from the factor sqrt(2) of a one-sided slip.
F_C = 1e6
LAG_BOUND = 0.03


def within_lag(found, expected):
    assert expected <= found <= expected * (1 + LAG_BOUND)


# KNOWN LOOPS

def test_white_pump_current_gives_s_n2_over_kpd2():
    density = 1e-22
    result = budget.budget(first_order(F_C), [source(density=[density])], N)
    expected = to_ps(density * N ** 2 / K_PD ** 2 * lorentzian(F_C))
    within_lag(jitter_of(result, "fine_pump_up"), expected)


def test_white_tuning_voltage_through_the_integrator():
    density = 1e-16
    params = first_order(F_C)
    result = budget.budget(params, [source("r2_thermal", "resistors", "tune_fine", density=[density])], N)
    expected = to_ps(density * (params["k_vf_hz_per_v"] / F_C) ** 2 * lorentzian(F_C))
    within_lag(jitter_of(result, "r2_thermal"), expected)


def test_oscillator_noise_is_high_passed():
    # A / f^2 through 1 / (1 + G) gives A / f_c^2 / (1 + (f / f_c)^2).
    level = 1e-2
    f = [1e3, 1e6, 1e8]
    result = budget.budget(first_order(F_C), [source("vco_tank", "vco", "vco", f, [level / x ** 2 for x in f])], N)
    within_lag(jitter_of(result, "vco_tank"), to_ps(level / F_C ** 2 * lorentzian(F_C)))


def test_output_noise_is_not_shaped():
    density = 1e-17
    result = budget.budget(first_order(F_C), [source("spine_driver", "buffers", "output", density=[density])], N)
    assert jitter_of(result, "spine_driver") == pytest.approx(to_ps(density * (F2 - F1)), rel=1e-4)


def test_modulator_path_is_the_input_path_over_n():
    paths = budget.transfers(first_order(F_C), [1e4, 1e6, 3e7], N, 0.0)
    assert paths["modulator"] * N ** 2 == pytest.approx(paths["input"], rel=1e-12, abs=0)
    assert paths["input"][0] == pytest.approx(N ** 2, rel=1e-3)


def test_currents_reach_the_tuning_nodes_through_their_own_filters():
    # Resistor fine path with a capacitor coarse path and distinct gains, so a swapped Z or K shows.
    f = np.array([1e4, 1e6, 3e7])
    cc, k_vc = 150e-12, 70e6
    params = first_order(F_C) | {"k_pd_coarse_a_per_rad": K_PD / 10, "cc_f": cc, "k_vc_hz_per_v": k_vc}
    paths = budget.transfers(params, f, N, k_vc)
    assert paths["current_fine"] / paths["tune_fine"] == pytest.approx(np.full(3, R ** 2), rel=1e-9)
    assert paths["current_coarse"] / paths["tune_coarse"] == pytest.approx(1 / (2 * np.pi * f * cc) ** 2, rel=1e-9)
    assert paths["tune_coarse"] / paths["tune_fine"] == pytest.approx(
        np.full(3, (k_vc / params["k_vf_hz_per_v"]) ** 2), rel=1e-9)


def test_l_is_half_the_one_sided_density():
    density = 1e-17
    result = budget.budget(first_order(F_C), [source("spine_driver", "buffers", "output", density=[density])], N)
    # Densities sit far below pytest.approx's default abs of 1e-12, so every comparison of them sets abs=0.
    assert result["l_per_hz"]["buffers"] == pytest.approx([density / 2] * len(result["f_hz"]), rel=1e-12, abs=0)
    mash = budget.transfers(first_order(F_C), result["f_hz"], N, 0.0)["modulator"] * budget.mash_density(result["f_hz"])
    assert result["l_per_hz"]["total"] == pytest.approx((density + mash) / 2, rel=1e-9, abs=0)
    json.dumps(result)


# MODULATOR

def test_mash_density_closed_form():
    # (2 pi)^2 / (12 f_ref) = 3.2899e-8 a side, 2 sin(pi f / f_ref) is 1 at f_ref / 6 and 2 at f_ref / 2.
    f = [F_REF / 6, F_REF / 2, 1e6]
    assert budget.mash_density(f) == pytest.approx([6.5797e-8, 1.05276e-6, 1.02478e-12], rel=1e-4, abs=0)


@pytest.mark.parametrize("dither", [False, True])
def test_sequence_spectrum_follows_the_formula(dither):
    f, density = budget.sequence_density(23.4, dither)
    inside = (f >= 1e6) & (f <= 50e6)
    assert np.mean(density[inside]) / np.mean(budget.mash_density(f[inside])) == pytest.approx(1.0, abs=0.03)


def test_python_modulator_matches_the_rtl(rtl_words):
    # 40000 edges run past one period of the dither LFSR.
    for nint, frac_word, dither, count in ((24, 0x9999A, 1, 40000), (23, 0x66666, 0, 5000)):
        words = rtl_words(nint, frac_word, dither, count)
        assert list(budget.mash_sequence(count, nint, frac_word, bool(dither))) == words
    assert list(budget.mash_sequence(count, nint, frac_word, True)) != words


def test_cleared_integer_word_holds_its_ratio():
    assert set(budget.mash_sequence(5000, 24, 0, False)) == {8}
    assert not np.any(budget.modulator_phase_deg(24.0, dither=False, cleared=True))
    assert not np.any(budget.detector_phase_deg(first_order(F_C), 24.0, dither=False, cleared=True))
    f, density = budget.sequence_density(24.0, cleared=True)
    assert len(f) and not np.any(density)


def test_reset_state_steps_the_integer_word_once():
    # From reset the first cycle divides by 23, so the phase steps by one oscillator cycle.
    phase = budget.modulator_phase_deg(24.0, dither=False, cycles=1000)
    assert np.ptp(phase) == pytest.approx(360 / 24.0, rel=2e-3)


def test_detector_sees_the_modulator_through_the_error_transfer():
    # A tone that repeats exactly in the record comes out scaled and turned by 1 / (1 + G).
    params = first_order(F_C)
    cycles, bins = 1 << 14, (16, 3000)
    k = np.arange(cycles)
    for tone in bins:
        f = tone / cycles * F_REF
        seen = budget.loop_error_deg(params, N, 10 * np.cos(2 * np.pi * tone * k / cycles))
        expected = np.real(10 / (1 + loop_gain(params, f)) * np.exp(2j * np.pi * tone * k / cycles))
        np.testing.assert_allclose(seen, expected, atol=1e-9)


def test_loop_narrows_the_detector_swing():
    params = json.loads((CASES / "budget_params_tt.json").read_text())
    raw = budget.modulator_phase_deg(24.6)
    seen = budget.detector_phase_deg(params, 24.6)
    assert np.ptp(seen) < 0.9 * np.ptp(raw) and np.std(seen) < 0.8 * np.std(raw)


# INTEGER-N

def test_integer_n_is_the_other_sources_at_its_word():
    params = with_curve(first_order(F_C), curvature=0.5e-6)
    noisy_reference = [source("reference_buffer", "buffers", "input", density=[1e-14])]
    found = budget.integer_n(params, noisy_reference)
    plain = budget.budget(params, noisy_reference, 24.0, modulator=False)
    assert found["modulator_ps"] == 0.0
    assert found["jitter_ps"] == pytest.approx(plain["jitter_ps"], rel=1e-12)
    assert found["others_ps"] == found["jitter_ps"]
    assert "mash_quantisation" not in plain["sources"]


def test_integer_n_needs_an_integer_word():
    with pytest.raises(ValueError):
        budget.integer_n(with_curve(first_order(F_C)), [], 24.5)


# FOLDING

def test_straight_curve_folds_nothing():
    params = with_curve(first_order(F_C, 23.4))
    fold = budget.fold_source(params, 23.4)
    assert fold["point"] == "current_fine" and fold["block"] == "folding"
    assert max(fold["density"]) < 1e-40
    assert budget.worst(params, [])["blocks"]["folding"] < 1e-9


def test_known_quadratic_folds_a_known_density():
    # c x^2 of a white Gaussian x of sigma rad is white with variance 2 c^2 sigma^4, one-sided 4 c^2 sigma^4 / f_ref.
    curvature, sigma_deg = 2e-6, 12.0
    params = with_curve(first_order(F_C), curvature)
    deviation = np.random.default_rng(7).normal(0.0, sigma_deg, budget.SEQUENCE_CYCLES)
    residual = budget.folded_current(params, deviation)
    np.testing.assert_allclose(residual, curvature * np.radians(deviation) ** 2, rtol=1e-6, atol=1e-15)
    f, density = budget.folded_density(residual)
    expected = 4 * curvature ** 2 * np.radians(sigma_deg) ** 4 / F_REF
    assert np.mean(density) == pytest.approx(expected, rel=0.02)
    assert np.all(np.abs(density / expected - 1) < 0.5)
    assert f[0] <= F1 and f[-1] >= F2


def test_folding_grows_as_the_square_of_the_curvature():
    one = budget.fold_source(with_curve(first_order(F_C, 23.4), 1e-6), 23.4)
    two = budget.fold_source(with_curve(first_order(F_C, 23.4), 2e-6), 23.4)
    assert np.array(two["density"]) == pytest.approx(4 * np.array(one["density"]), rel=1e-6, abs=0)
    assert one["f_hz"] == two["f_hz"]


def test_folded_source_enters_the_budget_at_the_fine_pump():
    params = with_curve(first_order(F_C, 23.4), 2e-6)
    result = budget.worst(params, [])
    fold = budget.fold_source(params, result["n"])
    alone = budget.budget(params, [fold], result["n"])
    assert result["blocks"]["folding"] == pytest.approx(alone["sources"]["fine_pump_folding"]["jitter_ps"], rel=1e-12)
    assert result["blocks"]["folding"] > 0


def garbled(rows=None, **changes):
    params = with_curve(first_order(F_C, 23.4), 1e-6) | changes
    if rows is not None:
        params["fine_pump_curve"] = rows
    return params


@pytest.mark.parametrize("params", [
    first_order(F_C, 23.4),
    garbled(rows=[]),
    garbled(rows="0 1e-4 90 0"),
    garbled(rows=[[0, 1e-4], [45, 0.5e-4], [90]]),
    garbled(rows=[[phase, 1e-4 - 1e-6 * phase] for phase in (0, 30, 60, 90)]),
    garbled(rows=[[phase, 1e-4 + 1e-6 * phase] for phase in range(-30, 131, 10)]),
    garbled(rows=[[phase, 1e-4 - 1e-6 * phase + 15e-6 * (phase == 40)] for phase in range(-30, 131, 10)]),
    garbled(rows=[[phase, float("nan") if phase == 40 else 1e-4 - 1e-6 * phase] for phase in range(-30, 131, 10)]),
    garbled(rows=[[phase // 20 * 20, 1e-4 - 1e-6 * phase] for phase in range(-30, 131, 10)]),
    garbled(rows=[[phase, 1e-4 - 1e-6 * phase] for phase in range(20, 91, 10)]),
    garbled(rows=[[str(phase), 1e-4 - 1e-6 * phase] for phase in range(-30, 131, 10)]),
    garbled(zero_phase_coarse_deg="50"),
])
def test_garbled_or_missing_curve_raises(params):
    with pytest.raises(ValueError):
        budget.worst(params, [])


def test_command_line_fails_without_a_curve(tmp_path):
    stored = tmp_path / "budget.json"
    stored.write_text(json.dumps({"params": first_order(F_C), "sources": []}))
    with pytest.raises(SystemExit) as stop:
        budget.main([str(stored)])
    assert stop.value.code != 0


# SOURCES

def test_interpolation_is_exact_for_a_power_law():
    f = [1e3, 1e5, 1e6, 1e8]
    known = source("vco_flicker", "vco", "vco", f, [1e-3 / x ** 2 for x in f])
    probe = np.array([1e4, 3.3e5, 2.2e6, 5e7])
    assert budget.density_at(known, probe) == pytest.approx(1e-3 / probe ** 2, rel=1e-12, abs=0)


def test_band_edges_read_from_ngspice_are_accepted():
    edge = source("fine_pump_dn", f_hz=[1.0000001e4, 1e6, 4.99999999e7], density=[1e-22, 1e-22, 1e-22])
    result = budget.budget(first_order(F_C), [edge], N)
    plain = budget.budget(first_order(F_C), [source("fine_pump_dn", density=[1e-22])], N)
    assert jitter_of(result, "fine_pump_dn") == pytest.approx(jitter_of(plain, "fine_pump_dn"), rel=1e-9)


def test_zero_densities_stay_finite():
    quiet = [source("fine_pump_dn", density=[0.0]),
             source("r2_thermal", "resistors", "tune_fine", [1e3, 1e6, 1e8], [0.0, 1e-16, 1e-16])]
    result = budget.budget(first_order(F_C), quiet, N)
    assert jitter_of(result, "fine_pump_dn") == 0.0
    assert 0 < jitter_of(result, "r2_thermal") < math.inf


@pytest.mark.parametrize("changes", [
    {"density": [1e-22, 2e-22]},
    {"density": [-1e-22]},
    {"density": [float("nan")]},
    {"density": ["1e-22"]},
    {"point": "current_middle"},
    {"block": "mixer"},
    {"name": "Fine Pump"},
    {"rule": ""},
    {"f_hz": [2e4, 1e8], "density": [1e-22, 1e-22]},
    {"f_hz": [1e3, 4e7], "density": [1e-22, 1e-22]},
    {"f_hz": [1e8, 1e3], "density": [1e-22, 1e-22]},
    {"f_hz": [], "density": []},
    {"f_hz": 1e6},
    {"name": "mash_quantisation"},
])
def test_malformed_source_raises(changes):
    with pytest.raises(ValueError):
        budget.budget(first_order(F_C), [source(**changes)], N)


def test_missing_key_and_repeated_name_raise():
    bare = source()
    del bare["rule"]
    with pytest.raises(ValueError):
        budget.budget(first_order(F_C), [bare], N)
    with pytest.raises(ValueError):
        budget.budget(first_order(F_C), [source(), source(point="current_coarse")], N)


# WORST WORD

@pytest.mark.parametrize("order", [1, -1])
def test_pick_worst_takes_the_larger_jitter(order):
    cases = [{"n": 23.4, "jitter_ps": 0.9}, {"n": 24.6, "jitter_ps": 1.2}]
    assert budget.pick_worst(cases[::order])["n"] == 24.6


@pytest.mark.parametrize("words", [(23.4, 24.6), (24.6, 23.4)])
@pytest.mark.parametrize("k_vf_ratio, expected", [(1.0, 23.4), (3.0, 24.6)])
def test_worst_word(words, k_vf_ratio, expected):
    # White reference noise gives a jitter that grows with the bandwidth. With one K_vf that is wider
    # at 23.4. Three times K_vf at 24.6 makes 24.6 the wider one.
    params = with_curve(first_order(F_C, 23.4))
    k_vf = params["k_vf_hz_per_v"]
    params["k_vf_by_n"] = [[23.4, k_vf], [24.6, k_vf * k_vf_ratio]]
    noisy_reference = source("reference_buffer", "buffers", "input", density=[1e-14])
    result = budget.worst(params, [noisy_reference], words=words)
    assert result["n"] == expected
    assert result["jitter_ps"] == max(case["jitter_ps"] for case in result["cases"])
    assert len(result["cases"]) == 2 and result["cases"][0]["jitter_ps"] != result["cases"][1]["jitter_ps"]


# GRID AND COMMAND LINE

def measured_like():
    f = np.geomspace(1e3, 1e8, 11).tolist()
    return [
        source("fine_pump_dn", "pumps", "current_fine", density=[4e-23]),
        source("fine_divider_flicker", "resistors", "current_fine", f, [2e-24 * (1 + 1e5 / x) for x in f]),
        source("r2_thermal", "resistors", "tune_fine", density=[2.7e-16]),
        source("coarse_pump_dn", "pumps", "current_coarse", density=[4e-25]),
        source("vco_tank", "vco", "vco", f, [1e-1 / x ** 2 + 1e4 / x ** 3 for x in f]),
        source("reference_path", "pfd", "input", density=[1e-15]),
        source("spine_driver", "buffers", "output", density=[1e-17]),
    ]


def test_default_grid_is_within_one_percent_of_a_finer_one():
    params = json.loads((CASES / "budget_params_tt.json").read_text())
    coarse = budget.budget(params, measured_like(), 24.6)
    fine = budget.budget(params, measured_like(), 24.6, f_hz=budget.grid(per_decade=10 * budget.POINTS_PER_DECADE))
    assert coarse["jitter_ps"] == pytest.approx(fine["jitter_ps"], rel=0.01)
    for name, value in coarse["blocks"].items():
        assert value == pytest.approx(fine["blocks"][name], rel=0.01)


def test_command_line_prints_the_worst_case(tmp_path, capsys):
    params = with_curve(json.loads((CASES / "budget_params_tt.json").read_text()), curvature=0.5e-6)
    stored = tmp_path / "budget.json"
    stored.write_text(json.dumps({"params": params, "sources": measured_like()}))
    budget.main([str(stored)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = budget.worst(params, measured_like())
    assert float(lines["jitter_ps"]) == pytest.approx(expected["jitter_ps"], rel=1e-5)
    assert float(lines["jitter_n"]) == expected["n"]
    assert {"jitter_pumps_ps", "jitter_modulator_ps", "jitter_folding_ps", "jitter_source_vco_tank_ps",
            "jitter_source_fine_pump_folding_ps", "jitter_integer_n_ps"} <= set(lines)
    assert float(lines["jitter_integer_n_ps"]) == pytest.approx(budget.integer_n(params, measured_like())["jitter_ps"],
                                                                rel=1e-5)


def test_command_line_fails_on_a_garbled_file(tmp_path):
    stored = tmp_path / "budget.json"
    stored.write_text('{"params": {}, "sources": [')
    with pytest.raises(SystemExit) as stop:
        budget.main([str(stored)])
    assert stop.value.code != 0
