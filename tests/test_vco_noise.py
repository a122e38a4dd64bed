import shutil
import sys
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import vco_noise  # noqa: E402
from spice import SimulationFailed  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "vco_noise"
PERIOD = 430e-12
Q_MAX = 2.3e-12


def tank_crossings(kicks, steps, cycles=200, drift=2e-18, skew=3e-12):
    """Zero crossings of a tank whose period drifts slowly, each kick moving later edges by its step in rad."""
    n = np.arange(cycles)
    rising = 1e-9 + n * PERIOD + drift * n ** 2
    falling = rising + PERIOD / 2 + skew
    for kick, step in zip(kicks, steps):
        shift = -step / (2 * np.pi) * PERIOD
        rising = np.where(rising > kick, rising + shift, rising)
        falling = np.where(falling > kick, falling + shift, falling)
    return rising, falling


# PHASE READING

@pytest.mark.parametrize("steps", [(1e-3, -2e-3, 0.5e-3), (-2e-3, 1e-3, 4e-3)])
def test_phase_steps_known_shift(steps):
    kicks = 1e-9 + PERIOD * np.array([20.3, 26.7, 33.1])
    rising, falling = tank_crossings(kicks, steps)
    found = vco_noise.kick_phase_steps(rising, falling, kicks, PERIOD)
    assert found == pytest.approx(steps, abs=2e-6)


def test_phase_of_a_kick():
    rising = 1e-9 + PERIOD * np.arange(10)
    theta = vco_noise.kick_phases(rising, [1e-9 + 2.25 * PERIOD, 1e-9 + 5.75 * PERIOD], PERIOD)
    assert theta == pytest.approx([np.pi / 2, 3 * np.pi / 2])


def test_phase_steps_need_crossings_on_both_sides():
    rising, falling = tank_crossings([], [], cycles=30)
    with pytest.raises(ValueError, match="crossings before"):
        vco_noise.kick_phase_steps(rising, falling, [rising[-1] - PERIOD], PERIOD)


@pytest.mark.parametrize("bad", [[np.nan] * 6, [1e-9] * 2])
def test_phase_steps_refuse_garbled_crossings(bad):
    with pytest.raises(ValueError):
        vco_noise.kick_phase_steps(bad, bad, [1e-9], PERIOD)


# ISF ARITHMETIC

@pytest.mark.parametrize("mean", [0.0, 0.1, -0.1])
def test_sine_isf_from_kicks(mean):
    """Gamma = mean + 0.5 sin(theta): the ISF, its rms and its mean come back from the crossings alone."""
    charge = 7.5e-15
    nominal = 2 * np.pi * ((0.05 + np.arange(12) * 0.117) % 1)
    kicks = 1e-9 + PERIOD * (4 + 6 * np.arange(12) + nominal / (2 * np.pi))

    # Each kick meets the oscillation already moved by the kicks before it
    steps, moved = [], 0.0
    for theta in nominal:
        steps.append((mean + 0.5 * np.sin(theta + moved)) * charge / Q_MAX)
        moved += steps[-1]
    rising, falling = tank_crossings(kicks, steps, cycles=90)

    found = vco_noise.kick_phase_steps(rising, falling, kicks, PERIOD)
    phases = vco_noise.kick_phases(rising, kicks, PERIOD)
    fit = vco_noise.fourier_fit(phases, found * Q_MAX / charge)
    assert fit[0] == pytest.approx(mean, abs=1e-3)
    assert fit[2] == pytest.approx(0.5, abs=1e-3)
    assert vco_noise.isf_rms(fit) == pytest.approx(np.sqrt(mean ** 2 + 0.125), rel=1e-3)
    assert vco_noise.fourier_value(fit, np.pi / 2) == pytest.approx(mean + 0.5, abs=1e-3)


def test_fourier_fit_refuses_a_gap():
    theta = np.linspace(0, np.pi, 12)
    with pytest.raises(ValueError, match="gap"):
        vco_noise.fourier_fit(theta, np.sin(theta))


@pytest.mark.parametrize("error", [-0.002, 0.0, 0.002])
def test_kick_plan_spreads_phases_with_a_wrong_period(error):
    plan = vco_noise.kick_plan(PERIOD)
    true_period = PERIOD * (1 + error)
    for node in vco_noise.NODES:
        times = np.array([time for time, pin, _, doubled in plan if pin == node and not doubled])
        assert len(times) == vco_noise.PHASES
        fraction = np.sort(((times - times[0]) / true_period) % 1)
        gaps = np.diff(np.concatenate([fraction, [fraction[0] + 1]]))
        assert gaps.max() < 0.2


def test_white_noise_with_a_sine_isf():
    """Gamma = sin theta, i_n^2 = 4e-24 A^2/Hz: S_phi = 2e-24 / (q_max 2 pi df)^2, twice L."""
    theta = 2 * np.pi * np.arange(12) / 12
    white = np.sin(theta) ** 2 * 4e-24
    density = vco_noise.phase_density([1e6], Q_MAX, white)
    assert density[0] == pytest.approx(2e-24 / (Q_MAX * 2 * np.pi * 1e6) ** 2, rel=1e-9)


def test_baseband_noise_through_the_isf_mean():
    """Gamma = 0.1 + sin theta on a constant source: baseband adds 0.01 sigma_b^2 and drops 0.01 sigma_rf^2."""
    theta = 2 * np.pi * np.arange(12) / 12
    gamma = 0.1 + np.sin(theta)
    sigma_rf = np.full(12, 1e-12)
    sigma_base = np.full((12, 2), 3e-12)
    white = (gamma * sigma_rf) ** 2
    offsets = np.array([1e5, 1e6])
    density = vco_noise.phase_density(offsets, Q_MAX, white, gamma, sigma_rf, sigma_base)
    expected = (0.5 * 1e-24 + 0.01 * 9e-24) / (Q_MAX * 2 * np.pi * offsets) ** 2
    assert density == pytest.approx(expected, rel=1e-9)

    # A slow mean of the ISF of -0.3 in place of the kicks' 0.1 weighs the baseband by 0.09
    slow = gamma - 0.1 - 0.3
    density = vco_noise.phase_density(offsets, Q_MAX, white, gamma, sigma_rf, sigma_base, slow)
    expected = (0.5 * 1e-24 + 0.09 * 9e-24) / (Q_MAX * 2 * np.pi * offsets) ** 2
    assert density == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("white", [[-1e-24], [np.nan], []])
def test_phase_density_refuses_bad_densities(white):
    with pytest.raises(ValueError):
        vco_noise.phase_density([1e6], Q_MAX, white)


# NGSPICE OUTPUT

def test_noise_file_keeps_device_totals():
    devices = vco_noise.read_noise(CASES / "baseband.txt")
    assert sorted(devices) == ["frequency", "xcoil.rhalfa", "xvco.xnp.msky130_fd_pr__nfet_01v8"]
    assert devices["frequency"][0] == 1e3
    assert devices["xvco.xnp.msky130_fd_pr__nfet_01v8"][0] == pytest.approx(1.31384924e-09)
    assert vco_noise.group_of("xvco.xnp.msky130_fd_pr__nfet_01v8")[0] == "vco_pair"
    assert vco_noise.group_of("xcoil.rhalfa")[0] == "vco_tank_loss"
    assert vco_noise.group_of("xldo.xmp.msky130_fd_pr__pfet_01v8_lvt") == ("regulator_through_vco_tail", "regulator", "ct")
    assert vco_noise.group_of("xnew.xm1.msky130_fd_pr__nfet_01v8")[0] == "vco_other"


def test_tail_groups_part_the_device_from_its_gate_filter():
    assert vco_noise.group_of("xvco.xptail.msky130_fd_pr__pfet_01v8") == ("vco_tail", "vco", "ct")
    assert vco_noise.group_of("xvco.xpdiode.msky130_fd_pr__pfet_01v8") == ("vco_tail_diode", "vco", "ct")
    assert vco_noise.group_of("xvco.xrgate.xr1") == ("vco_gate_filter", "vco", "ct")
    assert vco_noise.group_of("xvco.xnshort.msky130_fd_pr__nfet_01v8") == ("vco_gate_filter", "vco", "ct")


def test_noise_file_garbled():
    with pytest.raises(SimulationFailed, match="unreadable number"):
        vco_noise.read_noise(CASES / "baseband_garbled.txt")


def test_noise_file_missing_or_cut(tmp_path):
    with pytest.raises(SimulationFailed, match="was not written"):
        vco_noise.read_noise(tmp_path / "vco_noise_carrier0.txt")
    lines = (CASES / "baseband.txt").read_text().split("\n")
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:1]) + "\n")
    with pytest.raises(SimulationFailed, match="no rows"):
        vco_noise.read_noise(cut)
    cut.write_text("\n".join(lines[:2] + [lines[2][:40]]) + "\n")
    with pytest.raises(SimulationFailed, match="another width"):
        vco_noise.read_noise(cut)


def test_kick_run_alone_takes_klu(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck, plan, _ = vco_noise.kick_deck(10, PERIOD)
    netlist, _, control = deck.partition(".control")
    assert ".option klu" in netlist.split("\n")
    saved = next(line for line in netlist.split("\n") if line.startswith(".save ")).split()[1:]
    written = next(line for line in control.split("\n") if line.startswith("wrdata ")).split()[2:]
    assert saved == written and len(saved) == 3 + len(vco_noise.COUPLED)
    assert ".option klu" not in vco_noise.noise_deck(10, [], 1 / PERIOD).split("\n")


def test_kick_run_stopped_by_klu_runs_again_without_it(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = []

    def run(name, deck):
        decks.append(deck)
        if ".option klu" in deck.split("\n"):
            raise SimulationFailed(f"{name}: ngspice exit 1: doAnalyses: TRAN:  Timestep too small; time = 2e-17")
        return "", 4.0

    monkeypatch.setattr(vco_noise.spice, "run", run)
    assert vco_noise._run_kicks("* kicks\nr1 a 0 1\n.option klu\n.control\n.endc\n.end") == 4.0
    assert decks[1] == "* kicks\nr1 a 0 1\n.control\n.endc\n.end"


def test_kick_run_stopped_by_a_varactor_overflow_runs_again(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = []

    def run(name, deck):
        decks.append(deck)
        if ".option klu" in deck.split("\n"):
            raise SimulationFailed(f"{name}: ngspice exit 1: Error: -764.601 out of range for cosh")
        return "", 5.0

    monkeypatch.setattr(vco_noise.spice, "run", run)
    assert vco_noise._run_kicks("* kicks\nr1 a 0 1\n.option klu\n.control\n.endc\n.end") == 5.0
    assert len(decks) == 2 and ".option klu" not in decks[1]


def test_coupled_nodes_hold_every_varactor_gate():
    gates = [node for node in vco_noise.COUPLED if node.startswith(("xvco.fine", "xvco.coarse"))]
    assert len(gates) == 2 * (7 + 4) and "xvco.coarsep4" in gates and "xvco.finen7" in gates


def test_kick_run_failing_otherwise_raises(monkeypatch):
    def run(name, deck):
        raise SimulationFailed(f"{name}: ngspice exit 1: singular matrix")

    monkeypatch.setattr(vco_noise.spice, "run", run)
    with pytest.raises(SimulationFailed, match="singular"):
        vco_noise._run_kicks("* kicks\n.option klu\n.control\n.endc\n.end")


def test_sources_fail_without_the_kick_run(tmp_path, monkeypatch):
    """A run that writes no waveform must raise, never return a partial list."""
    shutil.copy(CASES / "baseband.txt", tmp_path / "vco_noise_carrier0.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(vco_noise.spice, "run", lambda name, deck: ("", 0.0))
    params = {"band": 10, "band_hz": [2.33e9] * 16, "k_vc_hz_per_v": 7e7, "preset_v": 0.74}
    with pytest.raises(SimulationFailed, match="vco_kicks.dat was not written"):
        vco_noise.vco_sources(params)


# OSCILLATOR GROUPS BY NETS

SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "vco.spice"

EXTRACTED = """* vco, extracted by Magic
.subckt vco vtune_f vtune_c band3 band2 band1 band0 outp outn ct vcp vdd vss ibias preset
X0 vss outn outp vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.87 ps=7.16 w=3 l=0.15
X1 outp outn vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=7.16 as=0.435 ps=3.58 w=3 l=0.15
X2 outn outp vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=7.16 as=0.435 ps=3.58 w=3 l=0.15
X3 ct pgate vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X4 vdd pgate ct vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X5 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X6 ibias a_1210_n388# vss sky130_fd_pr__res_high_po_0p35 l=316.7
X7 a_1530_n388# a_1210_n388# vss sky130_fd_pr__res_high_po_0p35 l=316.7
X8 a_1530_n388# pgate vss sky130_fd_pr__res_high_po_0p35 l=316.7
X9 ibias preset pgate vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X10 pgate vdd sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X11 finep1 a_310_52# vss sky130_fd_pr__res_high_po_0p35 l=4.5
X12 a_310_52# tap4 vss sky130_fd_pr__res_high_po_0p35 l=4.5
X13 finep1 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5
X14 finep1 vtune_f vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5
X15 outp finep1 sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X16 tap1 vss vss sky130_fd_pr__res_high_po_1p41 l=1
X17 tap2 tap1 vss sky130_fd_pr__res_high_po_1p41 l=1
X18 bankp0 band0 bankn0 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X19 bankp0 band0 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X20 ct bankp0 vss sky130_fd_pr__res_high_po_0p35 l=22
X21 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X22 ct a_90_700# vss sky130_fd_pr__res_high_po_0p35 l=5
X23 a_90_700# vdd vss sky130_fd_pr__res_high_po_0p35 l=5
C0 a_1210_n388# vss 0.21f
C1 outp outn 1.9f
.ends vco
"""

PAIR_P, PAIR_N = ("vco_pair", "vco", "outp"), ("vco_pair", "vco", "outn")
TAIL, DIODE = ("vco_tail", "vco", "ct"), ("vco_tail_diode", "vco", "ct")
FILTER, TIES, BANK = ("vco_gate_filter", "vco", "ct"), ("vco_varactor_ties", "vco", None), ("vco_bank", "vco", None)
OTHER = ("vco_other", "vco", None)


def test_schematic_groups_by_nets_as_by_names():
    groups = vco_noise.oscillator_groups(SCHEMATIC.read_text())
    assert len(groups) == 114
    for instance, group in groups.items():
        assert group == vco_noise.group_of(f"xvco.{instance}.msky130_fd_pr__nfet_01v8"), instance
    assert {group for group in groups.values()} == {PAIR_P, PAIR_N, TAIL, DIODE, FILTER, TIES, BANK, OTHER}


def test_extraction_groups_by_nets():
    groups = vco_noise.oscillator_groups(EXTRACTED)
    expected = {"x0": PAIR_P, "x1": PAIR_P, "x2": PAIR_N, "x3": TAIL, "x4": TAIL, "x5": DIODE,
                "x6": FILTER, "x7": FILTER, "x8": FILTER, "x9": FILTER, "x10": OTHER,
                "x11": TIES, "x12": TIES, "x13": OTHER, "x14": OTHER, "x15": OTHER, "x16": TIES, "x17": TIES,
                "x18": BANK, "x19": BANK, "x20": BANK, "x21": OTHER, "x22": OTHER, "x23": OTHER}
    assert groups == expected


def test_noise_vectors_of_the_extraction_take_its_groups():
    groups = vco_noise.oscillator_groups(EXTRACTED)
    assert vco_noise.group_of("xvco.x0.msky130_fd_pr__nfet_01v8", groups) == PAIR_P
    assert vco_noise.group_of("xvco.x7.x0.rbody", groups) == FILTER
    assert vco_noise.group_of("xvco.x9.msky130_fd_pr__nfet_01v8", groups) == FILTER
    assert vco_noise.group_of("xldo.xmp.msky130_fd_pr__pfet_01v8_lvt", groups) == ("regulator_through_vco_tail",
                                                                                   "regulator", "ct")
    assert vco_noise.group_of("xcoil.rhalfa", groups)[0] == "vco_tank_loss"


def test_oscillator_devices_that_no_rule_claims_are_vco_other():
    groups = vco_noise.oscillator_groups(EXTRACTED)
    assert vco_noise.group_of("xvco.x21.msky130_fd_pr__nfet_01v8", groups) == OTHER
    assert vco_noise.group_of("xvco.x23.x0.rbody", groups) == OTHER
    assert vco_noise.group_of("xvco.x99.msky130_fd_pr__nfet_01v8", groups) == OTHER
    # The schematic's names mean nothing in the extraction.
    assert vco_noise.group_of("xvco.xnp.msky130_fd_pr__nfet_01v8", groups) == OTHER


def test_merged_fingers_keep_their_groups():
    merged = vco_noise.oscillator_groups(vco_noise.spice.merge_parallel(EXTRACTED))
    whole = vco_noise.oscillator_groups(EXTRACTED)
    assert set(merged) == set(whole) - {"x1", "x4", "x14"}
    assert all(merged[instance] == whole[instance] for instance in merged)
    counts = Counter(group[0] for group in merged.values())
    assert counts == {"vco_pair": 2, "vco_tail": 1, "vco_tail_diode": 1, "vco_gate_filter": 4,
                      "vco_varactor_ties": 4, "vco_bank": 3, "vco_other": 6}


def test_groups_read_the_simulated_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(SimulationFailed, match="cannot be grouped"):
        vco_noise.netlist_groups()
    netlist.write_text(EXTRACTED.replace(".subckt vco ", ".subckt vco_buf ").replace(".ends vco", ".ends vco_buf"))
    with pytest.raises(SimulationFailed, match="subcircuit vco not found"):
        vco_noise.netlist_groups()
    netlist.write_text(EXTRACTED)
    assert vco_noise.netlist_groups() == vco_noise.oscillator_groups(EXTRACTED)
