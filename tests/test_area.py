import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import area  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "area"


def test_known_blocks():
    # Pair: nfet 10 x (1 + 1) = 20 um2 and a MIM of (9 + 1)^2 = 100 um2, drawn at 220 um2, so
    # its other devices take (220 - 100) / 20 = 6 times their footprint.
    # Other, twice: pfet 5 x 2 x 2 = 20, resistor (0.35 + 1) x (6 + 4) = 13.5, inverter 3.75,
    # MIM (4 + 1)^2 = 25, so 2 x (25 + 6 x 37.25) = 497 um2.
    result = area.estimate(220.0, 1000.0, spice_dir=CASES, liberty=CASES / "cells.lib")
    blocks = result["by_block_um2"]
    assert result["overhead"] == pytest.approx(6.0)
    assert blocks["other"] == pytest.approx(497.0)
    assert blocks["cp_pair"] == 220.0 and blocks["pll_ctrl"] == 1000.0
    assert "inner" not in blocks
    total = 220 + 497 + 1000 + area.coil_area_um2()
    assert result["area_mm2"] == pytest.approx(total / 1e6)


def test_spiral_by_hand():
    # 2 turns, 200 um outer, 10 um wide, 2 um apart: inner 156 um, d_avg 178 um, rho 44 / 356.
    expected = 2.34 * 4e-7 * math.pi * 4 * 178e-6 / (1 + 2.75 * 44 / 356) * 1e9
    assert area.spiral_nh(200.0) == pytest.approx(expected, rel=1e-9)
    assert area.spiral_nh(area.coil_outer_um()) == pytest.approx(area.COIL_NH, rel=1e-6)


def test_liberty_reads_the_cell_level_area():
    assert area.liberty_areas(CASES / "cells.lib", ["sky130_fd_sc_hd__inv_1"]) == {"sky130_fd_sc_hd__inv_1": 3.75}
    with pytest.raises(area.AreaFailed):
        area.liberty_areas(CASES / "cells.lib", ["sky130_fd_sc_hd__nand2_1"])


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(area.AreaFailed):
        area.estimate(0.0, 1000.0, spice_dir=CASES, liberty=CASES / "cells.lib")
    with pytest.raises(area.AreaFailed):
        area.estimate(220.0, float("nan"), spice_dir=CASES, liberty=CASES / "cells.lib")
    with pytest.raises(area.AreaFailed):
        area.estimate(220.0, 1000.0, spice_dir=tmp_path, liberty=CASES / "cells.lib")
    (tmp_path / "a.spice").write_text(".subckt pll_core a\nxm a a a a sky130_fd_pr__nfet_01v8 l=1\n"
                                      "xp a cp_pair\n.ends\n.subckt cp_pair a\n.ends\n")
    with pytest.raises(area.AreaFailed):
        area.estimate(220.0, 1000.0, spice_dir=tmp_path, liberty=CASES / "cells.lib")
    (tmp_path / "a.spice").write_text(".subckt pll_core a\nxm a mystery_device\n.ends\n")
    with pytest.raises(area.AreaFailed):
        area.estimate(220.0, 1000.0, spice_dir=tmp_path, liberty=CASES / "cells.lib")


def test_drawn_area_of_a_box(tmp_path):
    import os
    import subprocess

    gds = tmp_path / "box.gds"
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout()\n"
              "layout.dbu = 0.001\n"
              "top = layout.create_cell('box')\n"
              "top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 30000, 20000))\n"
              "layout.write(sys.argv[1])\n")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    subprocess.run([python, "-c", script, str(gds)], check=True)
    assert area.drawn_area_um2(gds) == pytest.approx(600.0)
    with pytest.raises(area.AreaFailed):
        area.drawn_area_um2(tmp_path / "none.gds")
    (tmp_path / "bad.gds").write_bytes(b"not a layout")
    with pytest.raises(area.AreaFailed):
        area.drawn_area_um2(tmp_path / "bad.gds")
