import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import spice  # noqa: E402
from spice import SimulationFailed  # noqa: E402


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a) v(b)\n0 1.5 -0.25\n1e-9 1.25 0.5\n")
    table = spice.read_table(path)
    assert np.allclose(table["time"], [0, 1e-9])
    assert np.allclose(table["v(a)"], [1.5, 1.25])
    assert np.allclose(table["v(b)"], [-0.25, 0.5])


@pytest.mark.parametrize("text", [
    "time v(a)\n0 1.5\n1e-9 x\n",
    "time v(a)\n0 1.5 2.0\n1e-9 1.0 2.0\n",
    "time v(a)\n0 1.5\n",
    "",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(SimulationFailed):
        spice.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        spice.read_table(tmp_path / "run.txt")


def test_failure_lines_are_found():
    assert spice._failure("run", 0, "Error: -1016.58 out of range for cosh\n")
    assert spice._failure("run", 0, "doAnalyses: TRAN:  Timestep too small; time = 1e-16\n")
    assert spice._failure("run", 1, "all fine\n")
    assert spice._failure("run", 0, "mismatched XSPICE/co-simulator input counts\n")


def test_co_simulation_time_reversal_is_not_a_failure():
    log = "Error: time reversal (6.2630405e-08->6.259994994e-08) in Icarus Shim VPI!\n"
    assert spice._failure("run", 0, log) is None


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationFailed):
        spice.preamble()


def test_a_figure_without_a_value_fails():
    with pytest.raises(SimulationFailed):
        spice.figure("power_mw", float("nan"))


def test_cosh_overflow_counts_only_after_the_operating_point():
    searching = "Note: Starting source stepping\nError: -79020.4 out of range for cosh\nNote: Source stepping completed\n"
    assert spice._failure("run", 0, searching + "Initial Transient Solution\nNo. of Data Rows : 10\n") is None
    assert spice._failure("run", 0, searching)
    assert spice._failure("run", 0, "Initial Transient Solution\nError: 12.5 out of range for cosh\n")


# PARALLEL FINGERS

FINGERS = """.subckt pair a b vdd vss
X0 out g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=1.0 ps=6 w=2 l=1
X1 vdd g out vdd sky130_fd_pr__pfet_01v8_lvt ad=0.25 pd=1.5 as=0.5 ps=3 w=2 l=1
X2 out g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=2 l=1
X3 out g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X4 out h vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=2 l=1
X5 out g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=2 l=1 m=2
X6 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 out vss 1e-15
.ends pair
.subckt other out g vdd
X7 out g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=1.0 ps=6 w=2 l=1
.ends other
"""


def fets(text):
    return {line.split()[0]: line for line in text.split("\n") if spice.FET.match(line)}


def words(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_parallel_fingers_merge_with_their_junctions_summed():
    merged = fets(spice.merge_parallel(FINGERS))
    assert set(merged) == {"X0", "X3", "X4", "X5", "X7"}
    first = words(merged["X0"])
    assert merged["X0"].split()[1:5] == ["out", "g", "vdd", "vdd"]
    assert (first["m"], first["mult"]) == ("3", "3")
    # X1 has drain and source the other way round, so its source side adds to the drain side.
    assert 3 * float(first["ad"]) == pytest.approx(0.5 + 0.5 + 0.5)
    assert 3 * float(first["as"]) == pytest.approx(1.0 + 0.25 + 0.5)
    assert 3 * float(first["pd"]) == pytest.approx(3 + 3 + 3)
    assert 3 * float(first["ps"]) == pytest.approx(6 + 1.5 + 3)
    assert (first["w"], first["l"]) == ("2", "1")


def test_other_sizes_nets_multipliers_and_cells_stay_apart():
    merged = spice.merge_parallel(FINGERS)
    devices = fets(merged)
    for name in ("X3", "X4", "X7"):
        assert "m" not in words(devices[name])
    assert devices["X5"] == FINGERS.split("\n")[6]
    assert "X6 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in merged
    assert "C0 out vss 1e-15" in merged


def merged_copy(where, monkeypatch, switch, text):
    where.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(where))
    netlist = where / "cells.spice"
    netlist.write_text(text)
    header = where / "header.spice"
    header.write_text(f".param MC_MM_SWITCH={switch}\n")
    merged = Path(spice.merged_netlist(header, netlist))
    assert merged != netlist
    return merged.read_text()


@pytest.mark.parametrize("switch", [0, 1])
def test_runs_with_and_without_mismatch_get_the_merged_netlist(tmp_path, monkeypatch, switch):
    assert merged_copy(tmp_path / "run", monkeypatch, switch, FINGERS) == spice.merge_parallel(FINGERS)


def test_an_unlisted_family_keeps_its_fingers_under_mismatch(tmp_path, monkeypatch):
    thick = ("XT0 out g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1\n"
             "XT1 out g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1\n")
    text = FINGERS.replace(".ends pair", thick + ".ends pair")
    assert "sky130_fd_pr__pfet_g5v0d10v5" not in spice.MISMATCH_MERGED
    sampled = fets(merged_copy(tmp_path / "sample", monkeypatch, 1, text))
    assert "m" not in words(sampled["XT0"]) and "m" not in words(sampled["XT1"])
    assert (words(sampled["X0"])["m"], words(sampled["X0"])["mult"]) == ("3", "3")
    nominal = fets(merged_copy(tmp_path / "nominal", monkeypatch, 0, text))
    assert "XT1" not in nominal
    assert (words(nominal["XT0"])["m"], words(nominal["XT0"])["mult"]) == ("2", "2")


def test_kit_cells_keep_their_fingers_when_asked():
    kit = FINGERS.replace(".subckt pair a b vdd vss", ".subckt sky130_fd_sc_hd__buf_8 a b vdd vss").replace(
        ".ends pair", ".ends sky130_fd_sc_hd__buf_8")
    assert spice.merge_parallel(kit, kit_fingers=True).split("\n")[:8] == kit.split("\n")[:8]
    assert "m=3" in spice.merge_parallel(kit)
    assert "m=3" in spice.merge_parallel(FINGERS, kit_fingers=True)


VARACTORS = """.subckt tank g1 g2 tune vss
X0 g1 tune vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5
X1 g1 tune vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5
X2 g1 tune vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5
X3 tune g1 vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5
X4 g2 tune vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5
X5 g1 tune vss sky130_fd_pr__cap_var_lvt w=3 l=0.5
X6 g1 tune vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2
X7 g1 tune vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2
X8 g1 tune vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 m=2
X9 g1 tune vss sky130_fd_pr__cap_var_hvt w=3.4 l=0.5
.ends tank
"""


def varactors(text):
    return {line.split()[0]: line for line in text.split("\n") if spice.VARACTOR.match(line)}


def test_varactor_fingers_merge_into_one_device():
    merged = varactors(spice.merge_parallel(VARACTORS))
    assert set(merged) == {"X0", "X3", "X4", "X5", "X6", "X8", "X9"}
    assert merged["X0"] == "X0 g1 tune vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 m=3"
    assert merged["X6"] == "X6 g1 tune vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 vm=2 m=2"


def test_varactors_of_other_nets_sizes_and_models_stay_apart():
    lines = VARACTORS.split("\n")
    merged = varactors(spice.merge_parallel(VARACTORS))
    # Gate and well are not interchangeable, so X3 is no finger of X0.
    for name in ("X3", "X4", "X5", "X8", "X9"):
        assert merged[name] == next(line for line in lines if line.startswith(name + " "))
    assert "mult" not in spice.merge_parallel(VARACTORS)


def test_varactors_keep_their_fingers_under_mismatch(tmp_path, monkeypatch):
    assert merged_copy(tmp_path / "sample", monkeypatch, 1, VARACTORS) == VARACTORS
    nominal = varactors(merged_copy(tmp_path / "nominal", monkeypatch, 0, VARACTORS))
    assert len(nominal) == 7


def test_varactors_and_transistors_merge_in_one_pass():
    fingers = [line.replace("X", "XV", 1) for line in VARACTORS.split("\n")[1:3]]
    merged = spice.merge_parallel(FINGERS.replace(".ends pair", "\n".join(fingers) + "\n.ends pair"))
    assert (words(fets(merged)["X0"])["m"], words(fets(merged)["X0"])["mult"]) == ("3", "3")
    assert "XV0 g1 tune vss sky130_fd_pr__cap_var_lvt w=3.4 l=0.5 m=2" in merged.split("\n")
