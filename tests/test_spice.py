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
