import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import noise  # noqa: E402
from spice import SimulationFailed  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "noise"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    """ngspice's noise output of the resistor deck, ASCII and binary, and three garbled copies."""
    folder = tmp_path_factory.mktemp("noise_raw")
    shutil.copy(CASES / "resistor_10k.spice", folder)
    subprocess.run(["ngspice", "-b", "resistor_10k.spice"], cwd=folder, check=True, capture_output=True)
    text = (folder / "resistor_10k.raw").read_text()
    (folder / "resistor_cut.raw").write_text("\n".join(text.split("\n")[:27]) + "\n")
    (folder / "resistor_bad_number.raw").write_text(text.replace("9.103863501590958e-13", "9.10386350159O958e-13"))
    (folder / "resistor_unknown_block.raw").write_text(text.replace("xff.xrb2", "xsomething.xrb2"))
    return folder


# READERS

def test_resistor_gives_four_kt_over_r(raws):
    f, groups = noise.noise_groups(raws / "resistor_10k.raw")
    expected = 4 * BOLTZMANN * 300.15 / 10e3
    assert set(groups) == {"divider"}
    assert len(f) == 9
    assert np.allclose(groups["divider"], expected, rtol=0.02)


@pytest.mark.parametrize("case", ["resistor_cut.raw", "resistor_bad_number.raw", "resistor_unknown_block.raw",
                                  "missing.raw"])
def test_garbled_noise_output_fails(raws, case):
    with pytest.raises(SimulationFailed):
        noise.noise_groups(raws / case)


def test_devices_must_add_up_to_the_total(raws, tmp_path):
    text = (raws / "resistor_10k.raw").read_text()
    total = "1.287480723394335e-12"             # onoise_spectrum at every point
    assert text.count(total) == 9
    path = tmp_path / "total.raw"
    path.write_text(text.replace(total, "2.000000000000000e-12"))
    with pytest.raises(SimulationFailed):
        noise.noise_groups(path)


def test_complex_transfer_is_read():
    columns = noise.read_complex(CASES / "inject_idle.txt")
    assert np.allclose(columns["frequency"], [1e4, 1e6, 1e8])
    assert columns["i(vmeter_f)"][1] == pytest.approx(-7.502 + 0.84j)


def test_real_only_transfer_fails(tmp_path):
    path = tmp_path / "inject.txt"
    path.write_text("frequency i(vmeter_f)\n1e4 -7.5\n1e6 -7.4\n")
    with pytest.raises(SimulationFailed):
        noise.read_complex(path)


# ON-TIME

def test_state_fractions():
    fractions = noise.state_fractions(1.93e-9, 0.43e-9)
    assert fractions["dn"] == pytest.approx(0.150)
    assert fractions["both"] == pytest.approx(0.043)
    assert fractions["idle"] == pytest.approx(0.807)


def test_lock_duty_balances_the_mean_current():
    assert noise.lock_duty(15e-6, -85e-6, 15e-6, 0.04) == pytest.approx(0.15)
    assert noise.lock_duty(15e-6, -85e-6, 5e-6, 0.04) == pytest.approx((0.96 * 15 + 0.04 * 5) / 100)


def test_lock_duty_with_swapped_currents_fails():
    with pytest.raises(SimulationFailed):
        noise.lock_duty(-85e-6, 15e-6, 15e-6, 0.04)


def test_swapped_pulses_fail():
    with pytest.raises(ValueError):
        noise.state_fractions(0.43e-9, 1.93e-9)


def test_white_noise_takes_the_duty():
    f = np.geomspace(1e4, 1e8, 41)
    density = np.full_like(f, 3e-22)
    assert np.allclose(noise.gated(0.2, f, density), 0.2 * 3e-22)


def test_slow_noise_takes_the_duty_squared():
    f = np.geomspace(1e4, 1e8, 41)
    density = np.where(f < 1e6, 1e-20, 1e-30)
    gated = noise.gated(0.2, f, density)
    assert np.allclose(gated[f < 1e6], 0.04e-20, rtol=1e-6)


def test_pump_split_weights_each_switch():
    f = np.geomspace(1e4, 1e8, 41)
    powers = {"idle": np.full_like(f, 1e-22), "dn": np.full_like(f, 6e-22), "both": np.full_like(f, 8e-22)}
    fractions = {"idle": 0.8, "dn": 0.15, "both": 0.05}
    split = noise.pump_split(fractions, f, powers)
    assert np.allclose(split["offset"], 1e-22)
    assert np.allclose(split["dn"], 0.2 * 5e-22)
    assert np.allclose(split["up"], 0.05 * 2e-22)
    total = split["offset"] + split["dn"] + split["up"]
    assert np.allclose(total, noise.weighted(fractions, powers))


def test_pump_split_sets_a_negative_difference_to_zero():
    f = np.geomspace(1e4, 1e8, 41)
    powers = {"idle": np.full_like(f, 1e-22), "dn": np.full_like(f, 6e-22), "both": np.full_like(f, 5e-22)}
    split = noise.pump_split({"idle": 0.8, "dn": 0.15, "both": 0.05}, f, powers)
    assert np.all(split["up"] == 0)


def _bias_case(dn_power_scale):
    f = np.geomspace(1e4, 1e8, 41)
    slow = np.where(f < 1e6, 1e-20, 1e-30)
    transfers = {"idle": np.full(f.shape, -1.0 + 0j), "dn": np.full(f.shape, 5.0 + 0j),
                 "both": np.full(f.shape, 0.5 + 0j)}
    powers = {state: np.abs(transfers[state]) ** 2 * slow for state in transfers}
    powers["dn"] = powers["dn"] * dn_power_scale
    fractions = {"idle": 0.8, "dn": 0.15, "both": 0.05}
    return f, fractions, transfers, powers


def test_bias_noise_cancels_where_offset_and_dn_move_together():
    f, fractions, transfers, powers = _bias_case(1.0)
    density, follows = noise.bias_weighting(fractions, f, transfers, powers)
    mean = 0.8 * -1 + 0.15 * 5 + 0.05 * 0.5
    assert np.all(follows)
    assert np.allclose(density[f < 1e6], mean ** 2 * 1e-20, rtol=1e-6)


def test_bias_noise_off_its_transfer_keeps_the_plain_weighting():
    f, fractions, transfers, powers = _bias_case(2.0)
    density, follows = noise.bias_weighting(fractions, f, transfers, powers)
    assert not np.any(follows[f < 1e6])
    assert np.allclose(density, noise.weighted(fractions, powers))


# TIMING JITTER

def test_timing_jitter_conversion():
    assert noise.timing_to_phase(1e-12) == pytest.approx(2 * (2 * np.pi) ** 2 * 1e8 * 1e-24)


def test_timing_jitter_conversion_matches_a_sampled_sequence():
    generator = np.random.default_rng(7)
    sigma, f_ref, count = 2e-12, 1e8, 1 << 16
    phase = 2 * np.pi * f_ref * sigma * generator.standard_normal(count)
    spectrum = np.abs(np.fft.rfft(phase)) ** 2 * 2 / (count * f_ref)
    assert np.mean(spectrum[1:-1]) == pytest.approx(noise.timing_to_phase(sigma, f_ref), rel=0.05)


@pytest.mark.parametrize("sigma", [-1e-12, float("nan"), "x"])
def test_bad_timing_jitter_fails(sigma):
    with pytest.raises(ValueError):
        noise.timing_to_phase(sigma)


# SOURCES

def test_source_must_cover_the_band():
    f = np.geomspace(1e4, 1e7, 5)
    with pytest.raises(SimulationFailed):
        noise.source("fine_pump_dn", "pumps", "current_fine", f, np.ones(5), "rule")


def test_source_must_not_be_negative():
    f = np.geomspace(1e4, 5.01e7, 5)
    with pytest.raises(SimulationFailed):
        noise.source("fine_pump_dn", "pumps", "current_fine", f, [1, 1, -1, 1, 1], "rule")


def test_pulse_widths_from_a_pfd_run():
    time = np.linspace(0, 20e-9, 20001)
    up = np.where((time > 14.5e-9) & (time < 14.8e-9), 1.5, 0.0)
    upb = np.where((time > 14.3e-9) & (time < 14.9e-9), 0.0, 1.5)
    dn = np.where((time > 12.7e-9) & (time < 14.8e-9), 1.5, 0.0)
    widths = noise.pulse_widths({"time": time, "v(up)": up, "v(upb)": upb, "v(dn)": dn}, 0.75)
    assert widths["up"] == pytest.approx(0.3e-9, abs=2e-12)
    assert widths["upb"] == pytest.approx(0.6e-9, abs=2e-12)
    assert widths["dn"] == pytest.approx(2.1e-9, abs=2e-12)


def test_binary_raw_reads_as_ascii(raws):
    f_ascii, ascii_groups = noise.noise_groups(raws / "resistor_10k.raw")
    f_binary, binary_groups = noise.noise_groups(raws / "resistor_10k_binary.raw")
    assert np.allclose(f_ascii, f_binary)
    assert np.allclose(ascii_groups["divider"], binary_groups["divider"])


def test_truncated_binary_raw_fails(raws, tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes((raws / "resistor_10k_binary.raw").read_bytes()[:-8])
    with pytest.raises(SimulationFailed):
        noise.read_raw(path)


# NETLIST PARSING

def _netlist():
    return (CASES / "cells.spice").read_text()


def test_kit_driver_and_wire_load():
    lines = noise.subckt_lines(_netlist(), "pump_path")
    assert noise.kit_driver(lines, "ref_in") == ("xbref", "ref", "sky130_fd_sc_hd__buf_2")
    assert noise.wire_load(lines, "ref_in") == pytest.approx(12e-15)
    assert noise.wire_load(lines, "up") == pytest.approx(3e-15)
    assert noise.wire_load(lines, "cp") == pytest.approx(20e-15)


def test_net_without_a_kit_driver_fails():
    with pytest.raises(SimulationFailed):
        noise.kit_driver(noise.subckt_lines(_netlist(), "pump_path"), "up")


def test_missing_subcircuit_fails():
    with pytest.raises(SimulationFailed):
        noise.subckt_lines(_netlist(), "pfd")


def test_driver_input_on_a_pfd_port_is_probed_by_its_net():
    pfd = """.subckt pfd ref fb en up upb dn dnb qu qd vcp vss
xfu ref vcp rstb vss vss vcp vcp qu sky130_fd_sc_hd__dfrtp_1
xup qu vss vss vcp vcp up sky130_fd_sc_hd__buf_8
xdn qd vss vss vcp vcp dn sky130_fd_sc_hd__buf_8
.ends pfd
"""
    pump_path = noise.subckt_lines(_netlist(), "pump_path")
    cells = noise._edge_cells(pump_path, noise.subckt_lines(pfd, "pfd"), noise.subckt_ports(pfd, "pfd"))
    assert cells["up"] == ("up", "sky130_fd_sc_hd__buf_8", "xpfd.xup", "qu")
    assert cells["dn"][3] == "qd"
    assert cells["ref"] == ("ref_in", "sky130_fd_sc_hd__buf_2", "xrx_ref", "ref_pin")


def test_cell_stages_find_each_node_and_its_transistors():
    stages = noise.cell_stages(_netlist(), "sky130_fd_sc_hd__buf_2")
    assert list(stages) == ["a_27_47#", "x"]
    assert sorted(stages["a_27_47#"]) == ["x1", "x5"]
    assert sorted(stages["x"]) == ["x0", "x2", "x3", "x4"]


def test_cell_with_two_inner_nodes_fails():
    with pytest.raises(SimulationFailed):
        noise.cell_stages(_netlist(), "sky130_fd_sc_hd__dlygate4sd3_1")


def test_stage_drivers_take_drain_or_source():
    lines = noise.subckt_lines(_netlist(), "outbuf")
    assert noise.stage_drivers(lines, "n1") == ["x1p", "x1n"]
    assert noise.stage_drivers(lines, "out") == ["x2p", "x2n"]


# EDGES

def test_slew_of_either_edge():
    time = np.linspace(0, 2e-9, 2001)
    wave = np.interp(time, [0, 0.5e-9, 0.6e-9, 1.2e-9, 1.4e-9], [0, 0, 1.5, 1.5, 0])
    assert noise.slew(time, wave, 0.75) == pytest.approx(15e9, rel=1e-3)
    assert noise.slew(time, wave, 0.75, after=1e-9) == pytest.approx(7.5e9, rel=1e-3)
    with pytest.raises(SimulationFailed):
        noise.slew(time, wave, 0.75, after=1.5e-9)


def test_white_stage_noise_gives_the_timing_conversion():
    f_noise = np.geomspace(1e4, 1e11, 71)
    power = np.full_like(f_noise, 1e-16)
    offsets = np.geomspace(1e4, 5e7, 5)
    density = noise.edge_phase(offsets, f_noise, power, np.ones_like(f_noise), 1e10)
    in_band = (2 * np.pi * 1e8) ** 2 * 1e-16 / 1e20
    folded = noise.timing_to_phase(np.sqrt(1e-16 * (1e11 - 5e7)) / 1e10)
    assert np.allclose(density, in_band + folded, rtol=1e-6)


def test_stage_noise_is_referred_to_the_input():
    f_noise = np.geomspace(1e4, 1e11, 71)
    power = np.full_like(f_noise, 1e-16)
    offsets = np.geomspace(1e4, 5e7, 5)
    unity = noise.edge_phase(offsets, f_noise, power, np.ones_like(f_noise), 1e10)
    gain = noise.edge_phase(offsets, f_noise, power, np.full_like(f_noise, 4.0), 1e10)
    faster = noise.edge_phase(offsets, f_noise, power, np.ones_like(f_noise), 2e10)
    assert np.allclose(gain, unity / 16)
    assert np.allclose(faster, unity / 4)


def test_folding_stops_where_the_gain_falls_to_one():
    f_noise = np.geomspace(1e4, 1e11, 71)
    power = np.full_like(f_noise, 1e-16)
    gain = np.where(f_noise < 1e9, 2.0, 0.5)
    density = noise.edge_phase([1e6], f_noise, power, gain, 1e10)
    referred = 1e-16 / 4
    folded = noise.timing_to_phase(np.sqrt(referred * (1e9 - 5e7)) / 1e10)
    expected = (2 * np.pi * 1e8) ** 2 * referred / 1e20 + folded
    assert density[0] == pytest.approx(expected, rel=0.05)


def test_offsets_past_half_the_clock_fail():
    f_noise = np.geomspace(1e4, 1e11, 71)
    with pytest.raises(ValueError):
        noise.edge_phase([1e6, 6e7], f_noise, np.ones_like(f_noise), np.ones_like(f_noise), 1e10)


def test_folded_takes_the_largest_density_above():
    f = np.geomspace(1e4, 1e8, 41)
    rising = np.where(f > 9e7, 5.0, 1.0)
    falling = np.where(f > 9e7, 1.0, 5.0)
    assert np.allclose(noise.folded(f, rising)[f < 1e6], 5.0)
    assert noise.folded(f, falling)[0] == pytest.approx(1.0, rel=0.01)


# FINE PUMP FIGURES

def _fine_case(log_text=None):
    """White pump and divider noise at cp, with the DN switch adding 6e-23 A^2/Hz one-sided."""
    f = np.geomspace(1e4, 1e8, 21)
    white = np.ones_like(f)
    pump = {"idle": 1e-24 * white, "dn": 61e-24 * white, "both": 61e-24 * white}
    spectra = {("cp", state): {"pump": pump[state], "bias": 0 * white, "regulator": 0 * white,
                               "divider": 2e-24 * white, "r2": 1e-20 * white} for state in noise.STATES}
    transfers = {("cp", state): np.full(f.shape, 1.0 + 0j) for state in noise.STATES}
    fractions = {"idle": 0.83, "dn": 0.15, "both": 0.02}
    log = (CASES / "pump_states.log").read_text() if log_text is None else log_text
    return log, fractions, f, spectra, transfers


def test_fine_pump_figures_of_white_noise():
    found = noise.pump_figures(*_fine_case())

    # One-sided lock mean 1e-24 + 0.17 * 6e-23 + 2e-24, halved; R2 is the filter's, not the pump's
    assert found["fine_noise_a2_per_hz"] == pytest.approx(6.6e-24, rel=1e-6)
    assert found["fine_noise_on_a2_per_hz"] == pytest.approx(3.15e-23, rel=1e-6)
    assert found["fine_icp_ma"] == pytest.approx(1.0, rel=1e-9)
    assert found["fine_duty"] == pytest.approx(0.17, rel=1e-9)
    assert found["fine_fom_a_per_hz"] == pytest.approx(6.6e-24 / (1e-3 * 0.17), rel=1e-6)
    assert found["pump_dc_ma"] == pytest.approx(0.83 * 1.4 + 0.15 * 1.3 + 0.02 * 1.35, rel=1e-9)


def test_fine_pump_figures_with_swapped_states_fail():
    log, *rest = _fine_case()
    swapped = log.replace("idle_cp = 1.5", "idle_cp = -8.5").replace("dn_cp = -8.5", "dn_cp = 1.5")
    with pytest.raises(ValueError, match="current_a must be positive"):
        noise.pump_figures(swapped, *rest)


@pytest.mark.parametrize("change, error, message", [
    (("dn_supply = 1.300000e-03\n", ""), SimulationFailed, "dn_supply was not printed once"),
    (("idle_cp = 1.500000e-04", "idle_cp = 1.5000O0e-04"), ValueError, "could not convert"),
    (("both_cp = 1.450000e-04\n", "both_cp = 1.450000e-04\nboth_cp = 1.450000e-04\n"), SimulationFailed,
     "both_cp was not printed once"),
])
def test_fine_pump_figures_with_a_missing_or_garbled_line_fail(change, error, message):
    log, *rest = _fine_case()
    assert change[0] in log
    with pytest.raises(error, match=message):
        noise.pump_figures(log.replace(*change), *rest)


def test_fine_pump_figures_need_the_sweep_to_reach_the_figure():
    log, fractions, f, spectra, transfers = _fine_case()
    cut = f <= 5e5
    spectra = {key: {group: value[cut] for group, value in groups.items()} for key, groups in spectra.items()}
    transfers = {key: value[cut] for key, value in transfers.items()}
    with pytest.raises(ValueError, match="outside the sweep"):
        noise.pump_figures(log, fractions, f[cut], spectra, transfers)


def test_pump_deck_prints_the_supply_of_each_state(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = noise.pump_deck("p")
    for state in noise.STATES:
        assert f"let {state}_supply = i(vload_s) + i(vload_v) - i(vsup)" in deck
        assert f"print {state}_cp {state}_cpc {state}_supply" in deck
