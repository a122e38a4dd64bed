import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import area  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "area"
TWO_DRAWN = CASES / "two_drawn"


def _box_gds(path, width_um, height_um):
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout()\n"
              "layout.dbu = 0.001\n"
              "top = layout.create_cell('box')\n"
              "top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, int(sys.argv[2]), int(sys.argv[3])))\n"
              "layout.write(sys.argv[1])\n")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    subprocess.run([python, "-c", script, str(path), str(round(width_um * 1000)), str(round(height_um * 1000))],
                   check=True)
    return path


def test_known_blocks():
    # Pair: nfet 10 x (1 + 1) = 20 um2 and a MIM of (9 + 1)^2 = 100 um2, drawn at 220 um2, so
    # its other devices take (220 - 100) / 20 = 6 times their footprint.
    # Other, twice: pfet 5 x 2 x 2 = 20, resistor (0.35 + 1) x (6 + 4) = 13.5, inverter 3.75,
    # MIM (4 + 1)^2 = 25, so 2 x (25 + 6 x 37.25) = 497 um2.
    result = area.estimate({"cp_pair": 220.0}, 1000.0, spice_dir=CASES, liberty=CASES / "cells.lib")
    blocks = result["by_block_um2"]
    assert result["overhead"] == pytest.approx(6.0)
    assert blocks["other"] == pytest.approx(497.0)
    assert blocks["cp_pair"] == 220.0 and blocks["pll_ctrl"] == 1000.0
    assert "inner" not in blocks
    total = 220 + 497 + 1000 + area.coil_area_um2()
    assert result["area_mm2"] == pytest.approx(total / 1e6)


def test_two_drawn_cells():
    # Pair: 20 um2 of nfet and 100 um2 of MIM, drawn at 220, so 6 on its own.
    # Osc: pfet 20 x 2 = 40 and MIM 20 x 20 = 400, drawn at 580, so 4.5 on its own.
    # Together (120 + 180) / (20 + 40) = 5, and rest, twice, is 2 x (25 + 5 x 10) = 150 um2.
    drawn = {"cp_pair": 220.0, "osc": 580.0}
    result = area.estimate(drawn, 1000.0, spice_dir=TWO_DRAWN)
    blocks = result["by_block_um2"]
    assert result["overhead"] == pytest.approx(5.0)
    assert blocks["cp_pair"] == 220.0 and blocks["osc"] == 580.0
    assert blocks["rest"] == pytest.approx(150.0)
    assert "inner" not in blocks
    total = 220 + 580 + 150 + 1000 + area.coil_area_um2()
    assert result["area_mm2"] == pytest.approx(total / 1e6)

    reversed_order = area.estimate(dict(reversed(drawn.items())), 1000.0, spice_dir=TWO_DRAWN)
    assert reversed_order == result
    assert list(reversed_order["by_block_um2"]) == list(blocks)


def test_drawn_cell_within_its_plates_fails():
    for osc in (400.0, 300.0):
        with pytest.raises(area.AreaFailed, match="osc"):
            area.estimate({"cp_pair": 220.0, "osc": osc}, 1000.0, spice_dir=TWO_DRAWN)
    with pytest.raises(area.AreaFailed, match="cp_pair"):
        area.estimate({"osc": 580.0, "cp_pair": 100.0}, 1000.0, spice_dir=TWO_DRAWN)


def test_drawn_cells_from_the_configuration(tmp_path):
    _box_gds(tmp_path / "pair.gds", 20.0, 11.0)
    _box_gds(tmp_path / "osc.gds", 29.0, 20.0)
    pair = '[[cell]]\nname = "cp_pair"\nschematic = "spice/cp_pair.spice"\nlayout = "pair.gds"\n'
    osc = '[[cell]]\nname = "osc"\nschematic = "spice/osc.spice"\nlayout = "osc.gds"\n'
    rest = '[[cell]]\nname = "rest"\nschematic = "spice/rest.spice"\n'
    results = []
    for order in ((pair, rest, osc), (osc, rest, pair)):
        config = tmp_path / "pll.toml"
        config.write_text("\n".join(order))
        assert set(area.drawn_cells(config, tmp_path)) == {"cp_pair", "osc"}
        drawn = area.drawn_areas(config, tmp_path)
        assert drawn == pytest.approx({"cp_pair": 220.0, "osc": 580.0})
        results.append(area.estimate(drawn, 1000.0, spice_dir=TWO_DRAWN))
    assert results[0] == results[1]
    assert results[0]["overhead"] == pytest.approx(5.0)


def test_missing_or_unreadable_gds_fails(tmp_path):
    _box_gds(tmp_path / "pair.gds", 20.0, 11.0)
    config = tmp_path / "pll.toml"
    config.write_text('[[cell]]\nname = "cp_pair"\nlayout = "pair.gds"\n\n'
                      '[[cell]]\nname = "osc"\nlayout = "osc.gds"\n')
    with pytest.raises(area.AreaFailed, match="osc.gds is missing"):
        area.drawn_areas(config, tmp_path)
    (tmp_path / "osc.gds").write_bytes(b"not a layout")
    with pytest.raises(area.AreaFailed):
        area.drawn_areas(config, tmp_path)
    config.write_text('[[cell]]\nname = "cp_pair"\nschematic = "spice/cp_pair.spice"\n')
    with pytest.raises(area.AreaFailed):
        area.drawn_cells(config, tmp_path)
    with pytest.raises(area.AreaFailed):
        area.drawn_cells(tmp_path / "none.toml", tmp_path)


def test_configuration_names_the_drawn_cells():
    cells = area.drawn_cells()
    assert {"cp_pair", "vco"} <= set(cells)
    assert all(path.suffix == ".gds" for path in cells.values())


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
        area.estimate({"cp_pair": 0.0}, 1000.0, spice_dir=CASES, liberty=CASES / "cells.lib")
    with pytest.raises(area.AreaFailed):
        area.estimate({}, 1000.0, spice_dir=CASES, liberty=CASES / "cells.lib")
    with pytest.raises(area.AreaFailed):
        area.estimate({"cp_pair": 220.0, "vco": 500.0}, 1000.0, spice_dir=CASES, liberty=CASES / "cells.lib")
    with pytest.raises(area.AreaFailed):
        area.estimate({"cp_pair": 220.0}, float("nan"), spice_dir=CASES, liberty=CASES / "cells.lib")
    with pytest.raises(area.AreaFailed):
        area.estimate({"cp_pair": 220.0}, 1000.0, spice_dir=tmp_path, liberty=CASES / "cells.lib")
    (tmp_path / "a.spice").write_text(".subckt pll_core a\nxm a a a a sky130_fd_pr__nfet_01v8 l=1\n"
                                      "xp a cp_pair\n.ends\n.subckt cp_pair a\n.ends\n")
    with pytest.raises(area.AreaFailed):
        area.estimate({"cp_pair": 220.0}, 1000.0, spice_dir=tmp_path, liberty=CASES / "cells.lib")
    (tmp_path / "a.spice").write_text(".subckt pll_core a\nxm a mystery_device\n.ends\n")
    with pytest.raises(area.AreaFailed):
        area.estimate({"cp_pair": 220.0}, 1000.0, spice_dir=tmp_path, liberty=CASES / "cells.lib")


def test_drawn_area_of_a_box(tmp_path):
    assert area.drawn_area_um2(_box_gds(tmp_path / "box.gds", 30.0, 20.0)) == pytest.approx(600.0)
    with pytest.raises(area.AreaFailed):
        area.drawn_area_um2(tmp_path / "none.gds")
    (tmp_path / "bad.gds").write_bytes(b"not a layout")
    with pytest.raises(area.AreaFailed):
        area.drawn_area_um2(tmp_path / "bad.gds")
