import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "bench"))

from spice import SimulationFailed  # noqa: E402


def load(path, name):
    # By path, because bench/model.py and the model package share a name, as do the two loop files.
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


loop = load("model/loop.py", "model_loop_under_test")
bench = load("bench/model.py", "model_bench_under_test")

T = loop.T_REF
TAU = T / 2
N = 24.0
K_PD = 1e-3 / (2 * math.pi)
R = 5e3


def k_vf_for(f_hz, n=N):
    """Fine gain that puts a resistor-only loop's crossover at f_hz."""
    return f_hz * n / (K_PD * R)


def first_order(f_c):
    """Fine path through a plain resistor, no coarse path: G = 2 pi f_c / s e^(-s T/2)."""
    return {"k_pd_fine_a_per_rad": K_PD, "k_pd_coarse_a_per_rad": 0.0, "r_thevenin_ohm": R, "c1_f": 0.0,
            "r2_ohm": 1.0, "c2_f": 0.0, "cc_f": 1e-12, "g_coarse_s": 0.0, "tau_coarse_s": 0.0,
            "k_vf_hz_per_v": k_vf_for(f_c), "k_vc_hz_per_v": 0.0,
            "k_vc_range_by_n": [[23.4, 0.0, 0.0], [24.6, 0.0, 0.0]]}


def second_order(f_1, ratio):
    """Resistor fine path and capacitor coarse path: G = w1 (s + wz) / s^2 e^(-s T/2), wz = ratio w1."""
    params = first_order(f_1)
    cc = 100e-12
    w_1 = 2 * math.pi * f_1
    # w_z = K_c K_vc / (Cc K_f R K_vf), with K_c = K_f
    k_vc = ratio * w_1 * cc * R * params["k_vf_hz_per_v"]
    params.update({"k_pd_coarse_a_per_rad": K_PD, "cc_f": cc, "k_vc_hz_per_v": k_vc,
                   "k_vc_range_by_n": [[23.4, k_vc, k_vc], [24.6, k_vc, k_vc]]})
    return params, k_vc


# OPEN LOOP

def test_first_order_crossover_and_margin():
    f_c = 10e6
    case = loop.loop_case(first_order(f_c), N, 0.0)
    assert case["bandwidth_mhz"] == pytest.approx(10.0, rel=1e-4)
    # 90 degrees less the half-period lag, 360 f_c T/2 = 18 degrees
    assert case["phase_margin_deg"] == pytest.approx(72.0, abs=0.01)


def test_open_loop_lags_by_half_a_period():
    gain = loop.open_loop(first_order(10e6), [1e6, 10e6], N, 0.0)
    assert abs(gain[1]) == pytest.approx(1.0, rel=1e-6)
    assert np.degrees(np.angle(gain)) == pytest.approx([-90 - 1.8, -90 - 18], abs=1e-6)


def test_second_order_crossover_and_margin():
    f_1 = 1e6
    params, k_vc = second_order(f_1, 1.0)
    case = loop.loop_case(params, N, k_vc)

    # |G| = (w1 / w)(1 + (w1 / w)^2)^(1/2) = 1 with x = (w1 / w)^2 gives x^2 + x - 1 = 0
    x = (math.sqrt(5) - 1) / 2
    f_c = f_1 / math.sqrt(x)
    margin = 90 - math.degrees(math.atan(f_1 / f_c)) - 360 * f_c * TAU
    assert case["bandwidth_mhz"] == pytest.approx(f_c / 1e6, rel=1e-4)
    assert case["phase_margin_deg"] == pytest.approx(margin, abs=0.01)


def test_bandwidth_scales_with_one_over_n():
    params = first_order(1e6)
    low, high = (loop.loop_case(params, n, 0.0)["bandwidth_mhz"] for n in (23.4, 24.6))
    assert low / high == pytest.approx(24.6 / 23.4, rel=1e-4)


def test_filter_impedance_matches_its_elements():
    params = first_order(1e6) | {"r_thevenin_ohm": 5e3, "c1_f": 6e-12, "r2_ohm": 16e3, "c2_f": 1.4e-12}
    f = np.array([1e3, 3.5e6, 1e9])
    s = 2j * np.pi * f
    branch = 16e3 + 1 / (s * 1.4e-12)
    node = 1 / (1 / 5e3 + s * 6e-12 + 1 / branch)
    expected = node / (s * 1.4e-12) / branch
    assert loop.fine_impedance(params, f) == pytest.approx(expected, rel=1e-9)


def test_pump_leak_lowers_the_fine_impedance():
    params = first_order(1e6) | {"r_thevenin_ohm": 5e3, "c1_f": 6e-12, "r2_ohm": 16e3, "c2_f": 1.4e-12}
    plain = loop.fine_impedance(params, [1e3])[0]
    leaky = loop.fine_impedance(params | {"g_pump_fine_s": 10e-6}, [1e3])[0]
    assert plain.real == pytest.approx(5e3, rel=1e-4)
    assert leaky.real == pytest.approx(1 / (1 / 5e3 + 10e-6), rel=1e-4)


@pytest.mark.parametrize("leak", [-1e-6, "10 uS", float("nan")])
def test_bad_pump_leak_raises(leak):
    with pytest.raises(ValueError):
        loop.fine_impedance(first_order(1e6) | {"g_pump_fine_s": leak}, [1e3])


# WORST CASE

@pytest.mark.parametrize("order", [1, -1])
def test_worst_bandwidth_is_the_farthest_from_target(order):
    cases = [{"bandwidth_mhz": 0.8, "phase_margin_deg": 60.0}, {"bandwidth_mhz": 1.25, "phase_margin_deg": 57.0}]
    assert loop.pick_worst(cases[::order]) == (1.25, 57.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bandwidth_below_target(order):
    cases = [{"bandwidth_mhz": 1.1, "phase_margin_deg": 58.0}, {"bandwidth_mhz": 0.85, "phase_margin_deg": 61.0}]
    assert loop.pick_worst(cases[::order]) == (0.85, 58.0)


@pytest.mark.parametrize("ends", [(0.5, 2.0), (2.0, 0.5)])
def test_margins_take_the_lowest_margin_over_the_coarse_range(ends):
    params, k_vc = second_order(1e6, 1.0)
    low, high = k_vc * ends[0], k_vc * ends[1]
    params["k_vc_range_by_n"] = [[24.6, low, high], [23.4, low, high]]
    found = loop.margins(params)
    assert len(found["cases"]) == 4
    expected = min(loop.loop_case(params, n, k)["phase_margin_deg"] for n in (23.4, 24.6) for k in (low, high))
    assert found["phase_margin_deg"] == pytest.approx(expected)
    # The highest coarse gain pulls the zero up and costs margin.
    assert found["phase_margin_deg"] == pytest.approx(loop.loop_case(params, 24.6, max(low, high))["phase_margin_deg"])


# TIME DOMAIN

def test_first_order_error_falls_by_the_same_share_each_comparison():
    # Each packet moves the divided phase by 2 pi f_c T of the error at once, through R alone.
    f_c = 0.5e6
    share = 2 * math.pi * f_c * T
    times = np.array([0.0, T / 2, T, 2 * T, 5 * T])
    error = loop.phase_step(first_order(f_c), times, 10.0, N)
    assert error == pytest.approx(10 * (1 - share) ** np.array([0, 1, 1, 2, 5]), rel=1e-9)
    assert loop.phase_step(first_order(f_c), [-1e-9], 10.0, N)[0] == 0.0


def test_fine_node_sums_the_packets_through_c1():
    # With a negligible oscillator gain the error stays at the step, and each packet K_PD e T lifts
    # the pump node by its charge over C1, which R drains with R C1.
    c1 = 6e-12
    params = first_order(1e6) | {"c1_f": c1, "k_vf_hz_per_v": 1.0}
    tau = R * c1
    times = np.array([-T, T / 2, 1.5 * T, 2.5 * T])
    fine = loop.fine_node_step(params, times, 10.0, N)
    packet = K_PD * math.radians(10) * T / c1
    expected = [0.0] + [packet * sum(math.exp(-(time - k * T) / tau) for k in range(int(time // T) + 1))
                        for time in times[1:]]
    assert fine == pytest.approx(expected, rel=1e-6)


def test_fine_node_needs_a_filter_capacitor():
    with pytest.raises(ValueError, match="unfiltered"):
        loop.fine_node_step(first_order(0.2e6), [1e-9], 10.0, N)


def test_modulator_phase_drives_the_pumps_but_stays_out_of_the_error():
    # A delay m of fb at the first edge gives a packet of m alone: the error is then -share m and
    # falls geometrically from there.
    f_c = 0.5e6
    share = 2 * math.pi * f_c * T
    times = T * np.arange(4)
    error = loop.phase_step(first_order(f_c), times, 0.0, N, modulator_deg=[4.0, 0.0])
    assert error == pytest.approx([0.0] + [-share * 4.0 * (1 - share) ** k for k in range(3)], rel=1e-9)
    both = loop.phase_step(first_order(f_c), times, 10.0, N, modulator_deg=[4.0])
    assert both == pytest.approx(error + loop.phase_step(first_order(f_c), times, 10.0, N), rel=1e-9)


@pytest.mark.parametrize("modulator", [["a"], [[1.0]], [float("nan")], "4"])
def test_garbled_modulator_phase_raises(modulator):
    with pytest.raises(ValueError):
        loop.phase_step(first_order(1e6), [1e-9], 10.0, N, modulator_deg=modulator)


def test_critically_damped_second_order_step():
    # w_z = w1 / 4 gives E(s) = step s / (s + w1/2)^2, so e(t) = step (1 - w1 t / 2) exp(-w1 t / 2)
    # in the continuous limit, which a loop 50 times slower than its reference approaches.
    f_1 = 0.2e6
    w_1 = 2 * math.pi * f_1
    params, _ = second_order(f_1, 0.25)
    times = np.linspace(0, 6 / w_1, 13)[1:]
    expected = 20 * (1 - w_1 * times / 2) * np.exp(-w_1 * times / 2)
    assert loop.phase_step(params, times, 20.0, N) == pytest.approx(expected, abs=0.15)


def test_critically_damped_filter_pole_step():
    # Z = R / (1 + s / wp) with wp = 4 w1 gives E(s) = step (s + 4 w1) / (s + 2 w1)^2, so
    # e(t) = step (1 + 2 w1 t) exp(-2 w1 t) and vtune_f = K_PD R step 4 w1 t exp(-2 w1 t)
    # in the continuous limit.
    f_1 = 0.1e6
    w_1 = 2 * math.pi * f_1
    params = first_order(f_1) | {"c1_f": 1 / (4 * w_1 * R)}
    times = np.linspace(0, 3 / w_1, 13)[1:]
    decay = np.exp(-2 * w_1 * times)
    error = loop.phase_step(params, times, 10.0, N)
    fine = loop.fine_node_step(params, times, 10.0, N)
    assert error == pytest.approx(10 * (1 + 2 * w_1 * times) * decay, abs=0.03)
    assert fine == pytest.approx(K_PD * R * math.radians(10) * 4 * w_1 * times * decay, abs=1e-3)


def test_step_settles_to_zero():
    params, _ = second_order(1e6, 0.3)
    assert abs(loop.phase_step(params, [20e-6], 10.0, N)[0]) < 1e-3


def test_coarse_start_offset_drifts_the_phase_until_the_loop_answers():
    # Before the second comparison only the held vtune_c offset acts: e = -360 K_vc dv t / N.
    params, k_vc = second_order(0.2e6, 0.25)
    times = np.array([1e-9, 2e-9, 4e-9])
    error = loop.phase_step(params, times, 0.0, N, start={"vtune_c": 0.01})
    assert error == pytest.approx(-360 * k_vc * 0.01 * times / N, rel=0.01)
    assert loop.phase_step(params, times, 0.0, N, start={"vtune_c": -0.01}) == pytest.approx(-error)


def test_fine_start_offset_decays_through_c1():
    # vtune_f falls back with R C1 while the loop has not answered, and the phase follows its integral.
    f_1 = 0.1e6
    params = first_order(f_1) | {"c1_f": 1e-12}
    tau = R * 1e-12
    times = np.array([1e-9, 3e-9])
    expected = -360 * params["k_vf_hz_per_v"] * 0.02 * tau * (1 - np.exp(-times / tau)) / N
    error = loop.phase_step(params, times, 0.0, N, start={"vtune_f": 0.02})
    assert error == pytest.approx(expected, rel=0.01)


def test_start_none_is_a_start_in_lock():
    params, _ = second_order(1e6, 0.3)
    times = np.linspace(0, 2e-6, 9)
    assert loop.phase_step(params, times, 10.0, N, start=None) == pytest.approx(
        loop.phase_step(params, times, 10.0, N, start={"vtune_f": 0.0, "vtune_c": 0.0}))


@pytest.mark.parametrize("start", [{"vtune_x": 0.1}, {"vtune_c": "high"}, [0.1, 0.2], {"vtune_f": float("inf")}])
def test_garbled_start_raises(start):
    params, _ = second_order(1e6, 0.3)
    with pytest.raises(ValueError):
        loop.phase_step(params, [1e-9], 10.0, N, start=start)


# GARBLED INPUT

@pytest.mark.parametrize("key, value", [("c1_f", -1e-12), ("r_thevenin_ohm", 0.0), ("k_vf_hz_per_v", float("nan")),
                                        ("cc_f", "150 pF"), ("k_pd_fine_a_per_rad", None), ("c2_f", True)])
def test_bad_parameter_raises(key, value):
    params = first_order(1e6) | {key: value}
    with pytest.raises(ValueError):
        loop.margins(params)


def test_missing_parameter_raises():
    params = first_order(1e6)
    del params["r2_ohm"]
    with pytest.raises(ValueError, match="r2_ohm"):
        loop.open_loop(params, [1e6], N, 0.0)


@pytest.mark.parametrize("table", [[[23.4, 1.0]], [[23.4, 1.0, "x"]], "23.4 1 2", [[23.4, -1.0, 2.0]]])
def test_garbled_coarse_range_raises(table):
    params = first_order(1e6) | {"k_vc_range_by_n": table}
    with pytest.raises(ValueError):
        loop.margins(params)


@pytest.mark.parametrize("f_hz", [[], [1e6, -1.0], [[1e6]], ["1 MHz"], [float("inf")]])
def test_bad_frequencies_raise(f_hz):
    with pytest.raises(ValueError):
        loop.open_loop(first_order(1e6), f_hz, N, 0.0)


@pytest.mark.parametrize("times", [[], [0.0, float("nan")], [[1e-9]], "now"])
def test_bad_times_raise(times):
    with pytest.raises(ValueError):
        loop.phase_step(first_order(1e6), times, 10.0, N)


def test_zero_ratio_raises():
    with pytest.raises(ValueError):
        loop.phase_step(first_order(1e6), [1e-9], 10.0, 0)


def test_gain_without_crossover_raises():
    with pytest.raises(ValueError, match="crosses"):
        loop.loop_case(first_order(1e6) | {"k_vf_hz_per_v": 1e-3}, N, 0.0)


# BENCH MEASUREMENTS

def test_pump_gain_from_a_sweep_around_lock():
    phases = np.array([45.0, 54.0, 63.0])
    current = 150e-6 - 1e-3 * phases / 360
    found = bench.pump_parameters(phases, current, "fine")
    assert found["k_pd_fine_a_per_rad"] == pytest.approx(1e-3 / (2 * math.pi), rel=1e-9)
    assert found["i_cp_fine_a"] == pytest.approx(1e-3, rel=1e-9)
    assert found["i_os_fine_a"] == pytest.approx(150e-6, rel=1e-9)
    assert found["zero_phase_fine_deg"] == pytest.approx(54.0, rel=1e-9)
    backwards = bench.pump_parameters(phases[::-1], current[::-1], "fine")
    assert backwards["k_pd_fine_a_per_rad"] == pytest.approx(found["k_pd_fine_a_per_rad"], rel=1e-12)


def test_pump_gain_without_a_zero_crossing():
    # A pump at half its DN current has its zero near 108 degrees, outside the sweep.
    phases = np.array([45.0, 54.0, 63.0])
    found = bench.pump_parameters(phases, 150e-6 - 0.5e-3 * phases / 360, "fine")
    assert found["i_cp_fine_a"] == pytest.approx(0.5e-3, rel=1e-9)
    assert found["zero_phase_fine_deg"] == pytest.approx(108.0, rel=1e-9)


def test_pump_current_rising_with_lead_raises():
    phases = np.array([45.0, 54.0, 63.0])
    with pytest.raises(SimulationFailed):
        bench.pump_parameters(phases, -150e-6 + 1e-3 * phases / 360, "coarse")


def leak_currents(volts):
    """Offset source losing 6 uS, DN source of 1 mA gaining 10 uS, about 0.75 V."""
    off = 150e-6 - 6e-6 * (volts - 0.75)
    return off - 1e-3 - 10e-6 * (volts - 0.75), off


def test_pump_leak_from_the_offset_and_the_dn_share():
    volts = np.array([0.7, 0.75, 0.8])
    on, off = leak_currents(volts)
    assert bench.pump_leak(volts, on, off, 0.15) == pytest.approx(6e-6 + 0.15 * 10e-6, rel=1e-9)


@pytest.mark.parametrize("case", ["swapped", "nan", "short", "duty", "falling"])
def test_pump_leak_of_garbled_sweeps_raises(case):
    volts = np.array([0.7, 0.75, 0.8])
    on, off = leak_currents(volts)
    duty = 0.15
    if case == "swapped":
        on, off = off, on
    elif case == "nan":
        on[1] = np.nan
    elif case == "short":
        off = off[:2]
    elif case == "duty":
        duty = 1.5
    else:
        volts = volts[::-1]
    with pytest.raises(ValueError):
        bench.pump_leak(volts, on, off, duty)


def fine_filter(f, r_th=5e3, c1=6e-12, r2=16e3, c2=1.3e-12):
    s = 2j * np.pi * f
    z_cp = 1 / (1 / r_th + s * c1 + s * c2 / (1 + s * r2 * c2))
    return z_cp, z_cp / (1 + s * r2 * c2)


def test_fine_filter_fit_recovers_its_elements():
    f = np.geomspace(1e4, 1e7, 61)
    found = bench.fit_fine(f, *fine_filter(f))
    expected = {"r_thevenin_ohm": 5e3, "c1_f": 6e-12, "r2_ohm": 16e3, "c2_f": 1.3e-12}
    assert found == pytest.approx(expected, rel=1e-6)


def test_fine_filter_fit_with_inputs_swapped_raises():
    f = np.geomspace(1e4, 1e7, 61)
    z_cp, z_tune = fine_filter(f)
    with pytest.raises(ValueError):
        bench.fit_fine(f, z_tune, z_cp)


def test_fine_filter_fit_of_garbled_data_raises():
    f = np.geomspace(1e4, 1e7, 61)
    z_cp, z_tune = fine_filter(f)
    z_cp[5] = np.nan
    with pytest.raises(ValueError):
        bench.fit_fine(f, z_cp, z_tune)
    with pytest.raises(ValueError):
        bench.fit_fine(f[:-1], *fine_filter(f))


def test_coarse_filter_fit():
    f = np.geomspace(1e4, 1e7, 31)
    s = 2j * np.pi * f
    found = bench.fit_coarse(f, 1 / (190e-9 + s * 150e-12 * (1 + s * 70e-12)))
    assert found == pytest.approx({"cc_f": 150e-12, "g_coarse_s": 190e-9, "tau_coarse_s": 70e-12}, rel=1e-6)
    with pytest.raises(ValueError):
        bench.fit_coarse(f, -1 / (s * 150e-12))
    with pytest.raises(ValueError):
        bench.fit_coarse(f, 1 / (-1e-6 + s * 150e-12))


def test_fitted_filter_matches_the_model_impedance():
    f = np.geomspace(1e4, 1e7, 31)
    z_cp, z_tune = fine_filter(f)
    params = {"k_pd_fine_a_per_rad": 0.0, "k_pd_coarse_a_per_rad": 0.0, "k_vf_hz_per_v": 0.0,
              "k_vc_hz_per_v": 0.0, "cc_f": 150e-12, "g_coarse_s": 0.0, "tau_coarse_s": 0.0}
    params |= bench.fit_fine(f, z_cp, z_tune)
    assert bench.fit_error(loop.fine_impedance(params, f), z_tune) < 1e-6


def test_ac_table_reads_complex_columns(tmp_path):
    path = tmp_path / "filters.txt"
    path.write_text(" frequency v(cp) v(cp) v(vtune_c) v(vtune_c)\n 1e3 5e3 -2 1e4 -1e6\n 1e4 4e3 -3 2e3 -1e5\n")
    found = bench.read_ac(path)
    assert found["frequency"] == pytest.approx([1e3, 1e4])
    assert found["v(vtune_c)"] == pytest.approx([1e4 - 1e6j, 2e3 - 1e5j])


@pytest.mark.parametrize("name", ["filters_ac_garbled.txt", "filters_ac_real_only.txt", "missing.txt"])
def test_garbled_ac_table_raises(name):
    with pytest.raises(SimulationFailed):
        bench.read_ac(CASES / name)


def test_band_table_interpolates_one_over_f_squared():
    inverse = np.linspace(2.6e9 ** -2, 2.2e9 ** -2, 16)
    table = inverse ** -0.5
    found = bench.band_table({0: table[0], 15: table[15]})
    assert found == pytest.approx(table, rel=1e-12)
    assert bench.nearest_band(found, 2.34e9) == int(np.argmin(np.abs(table - 2.34e9)))


def test_band_table_needs_both_ends():
    with pytest.raises(ValueError):
        bench.band_table({0: 2.6e9, 7: 2.4e9})
    with pytest.raises(ValueError):
        bench.band_table({0: 2.2e9, 15: 2.6e9})


def test_coarse_slopes():
    volts = [0.3, 0.525, 0.75, 0.975, 1.2]
    middles, slopes = bench.coarse_slopes(volts, [2.30e9, 2.31e9, 2.325e9, 2.34e9, 2.35e9])
    assert middles == pytest.approx([0.4125, 0.6375, 0.8625, 1.0875])
    assert slopes / 1e6 == pytest.approx([44.444, 66.667, 66.667, 44.444], rel=1e-4)
    with pytest.raises(ValueError):
        bench.coarse_slopes(volts[::-1], [2.30e9, 2.31e9, 2.325e9, 2.34e9, 2.35e9])
    with pytest.raises(ValueError):
        bench.coarse_slopes(volts, [2.35e9, 2.34e9, 2.325e9, 2.31e9, 2.30e9])


# OSCILLATOR OF A RUN

def linear_run(k_vf, k_vc, cycles=60):
    """fb edges of an oscillator f0 + K_vf vtune_f + K_vc vtune_c, with ratios of 23 and 24."""
    time = np.linspace(0, (cycles + 2) * T, (cycles + 2) * 400 + 1)
    fine = 0.75 - 0.2 * np.sin(np.pi * time / time[-1])
    coarse = 0.9 - 0.005 * time / time[-1]
    hz = 2.2e9 + k_vf * fine + k_vc * coarse
    cycles_done = np.concatenate(([0.0], np.cumsum(np.diff(time) * (hz[1:] + hz[:-1]) / 2)))
    ratios = np.where(np.arange(cycles) % 5 < 2, 24.0, 23.0)
    fb = np.interp(np.concatenate(([10.0], 10.0 + np.cumsum(ratios))), cycles_done, time)
    return fb, ratios, time, fine, coarse


def test_run_fine_gain_reads_the_oscillator_back():
    fb, ratios, time, fine, coarse = linear_run(29e6, 70e6)
    assert bench.run_fine_gain(fb, ratios, time, fine, coarse, 70e6) == pytest.approx(29e6, rel=1e-3)


def test_run_fine_gain_with_ratios_off_by_one_cycle_fails_to_match():
    fb, ratios, time, fine, coarse = linear_run(29e6, 70e6)
    assert bench.run_fine_gain(fb, np.roll(ratios, 1), time, fine, coarse, 70e6) != pytest.approx(29e6, rel=0.05)


@pytest.mark.parametrize("case", ["short", "nan", "flat", "outside"])
def test_run_fine_gain_of_garbled_runs_raises(case):
    fb, ratios, time, fine, coarse = linear_run(29e6, 70e6)
    if case == "short":
        ratios = ratios[:-1]
    elif case == "nan":
        fine = fine.copy()
        fine[100] = np.nan
    elif case == "flat":
        fine = np.full_like(fine, 0.75)
    else:
        fb = fb + T
    with pytest.raises(ValueError):
        bench.run_fine_gain(fb, ratios, time, fine, coarse, 70e6)


# THIRD POLE

def test_third_pole_matches_the_ladder_solved_node_by_node():
    params = first_order(1e6) | {"c1_f": 6e-12, "r2_ohm": 16e3, "c2_f": 1e-12, "r3_ohm": 8e3, "c3_f": 0.5e-12,
                                 "g_pump_fine_s": 8e-6}
    f = np.array([1e4, 1e6, 5e6, 3e7])
    s = 2j * np.pi * f
    # Unit current into the pump node, vtune_f on C3: nodal equations of cp, the node between R2 and R3, vtune_f
    expected = []
    for point in s:
        g2, g3 = 1 / 16e3, 1 / 8e3
        matrix = np.array([[1 / R + 8e-6 + point * 6e-12 + g2, -g2, 0],
                           [-g2, g2 + g3 + point * 1e-12, -g3],
                           [0, -g3, g3 + point * 0.5e-12]])
        expected.append(np.linalg.solve(matrix, [1, 0, 0])[2])
    assert loop.fine_impedance(params, f) == pytest.approx(np.array(expected), rel=1e-9)


def test_third_pole_steps_like_its_transfer():
    # The sampled loop takes the third state and still settles, on a path of its own.
    params = first_order(1e6) | {"c1_f": 6e-12, "r2_ohm": 16e3, "c2_f": 1e-12, "r3_ohm": 8e3, "c3_f": 0.5e-12}
    times = np.arange(0, 400) * T
    error = loop.phase_step(params, times, 10.0, N)
    assert abs(error[-1]) < 1e-3 and error[0] == pytest.approx(10.0)
    plain = loop.phase_step(params | {"r3_ohm": 0.0, "c3_f": 0.0}, times, 10.0, N)
    assert not np.allclose(error[:20], plain[:20])


# PUMP SWEEP

def test_sweep_leads_in_with_two_steps_above_the_kept_phases():
    assert bench.sweep_phases(bench.PUMP_PHASES).tolist() == [81, 72, 63, 54, 45]
    curve = bench.sweep_phases(bench.CURVE_PHASES)
    assert curve[:3].tolist() == [126, 117, 108] and curve[-1] == 0


@pytest.mark.parametrize("kept", [[45, 54, 63], [63, 50, 45], [63]])
def test_sweep_of_uneven_phases_raises(kept):
    with pytest.raises(ValueError):
        bench.sweep_phases(kept)
