import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402


def fake_run(folder, rows, verdict="PASS"):
    (folder / "spec").mkdir(parents=True)
    items = [{"name": name, "status": "pass", "text": ""} for name, _, _ in rows]
    (folder / "report.json").write_text(json.dumps({"version": "x", "name": folder.name, "verdict": verdict,
                                                    "checks": {"spec": {"items": items}}}))
    lines = ["row,where,value,unit,netlist"] + [f"{name},{where},{value},,schematic" for name, where, value in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def readme(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(f"## Ports\n\n| port | direction |\n|---|---|\n| ref | input |\n\n"
                    f"{datasheet.ROWS_START}\nold rows\n{datasheet.ROWS_END}\n")
    return path


def test_values_by_corner_and_missing(tmp_path):
    fake_run(tmp_path / "signoff" / "pll", [("band_low", "tt", 2.2), ("band_low", "ss", 2.09),
                                            ("static_phase_mismatch", "tt sample 1", 51.4),
                                            ("static_phase_mismatch", "tt sample 2", 55.1)])
    fake_run(tmp_path / "signoff" / "cp_pair", [("pair_linearity", "tt", 0.07)])
    out, path = tmp_path / "datasheet.md", readme(tmp_path)
    assert datasheet.main(["--build", str(tmp_path), "--readme", str(path), "--out", str(out)]) == 0
    rows = {line.split(":")[0].strip("| "): line for line in out.read_text().split("\n") if line.startswith("| ")}
    cells = [cell.strip() for cell in rows["band_low"].split("|")]
    assert cells[4:7] == ["2.2", "2.09", "missing"]
    assert "51.4 to 55.1 (2 samples)" in rows["static_phase_mismatch"]
    assert "| missing |" in rows["jitter"]
    assert "old rows" not in path.read_text() and "band_low" in path.read_text()


def test_no_run_fails(tmp_path):
    path = readme(tmp_path)
    assert datasheet.main(["--build", str(tmp_path), "--readme", str(path), "--out", str(tmp_path / "d.md")]) == 1


def test_garbled_values_fail(tmp_path):
    fake_run(tmp_path / "signoff" / "pll", [("band_low", "tt", "high")])
    fake_run(tmp_path / "signoff" / "cp_pair", [("pair_linearity", "tt", 0.07)])
    path = readme(tmp_path)
    assert datasheet.main(["--build", str(tmp_path), "--readme", str(path), "--out", str(tmp_path / "d.md")]) == 1


def test_readme_without_markers_fails(tmp_path):
    fake_run(tmp_path / "signoff" / "pll", [("band_low", "tt", 2.2)])
    fake_run(tmp_path / "signoff" / "cp_pair", [("pair_linearity", "tt", 0.07)])
    path = tmp_path / "README.md"
    path.write_text("## Ports\n\n| port | direction |\n|---|---|\n| ref | input |\n\nno markers\n")
    assert datasheet.main(["--build", str(tmp_path), "--readme", str(path), "--out", str(tmp_path / "d.md")]) == 1
