import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
HEADER = "| parameter | conditions | minimum | typical | maximum | unit | source | status |"


def readme(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(f"## Ports\n\n| port | direction |\n|---|---|\n| ref | input |\n\n"
                    f"{datasheet.ROWS_START}\nold rows\n{datasheet.ROWS_END}\n")
    return path


def generate(tmp_path, case="datasheet"):
    out, path = tmp_path / "datasheet.md", readme(tmp_path)
    code = datasheet.main(["--build", str(CASES / case), "--readme", str(path), "--out", str(out), "--run", "a test"])
    return code, out, path


def tables(text):
    """Each rows table as {parameter: cells} with its notes as {number: text}."""
    found = []
    for block in re.findall(r"^\| parameter .*?(?=\n\n(?!\d+\. ))", text + "\n\n", re.S | re.M):
        rows, notes = {}, {}
        for line in block.split("\n")[2:]:
            if line.startswith("| "):
                cells = [cell.strip() for cell in line.strip("|").split("|")]
                name, number = re.fullmatch(r"(\w+) \((\d+)\)", cells[0]).groups()
                rows[name] = [int(number)] + cells[1:]
            elif re.match(r"\d+\. ", line):
                number, note = line.split(". ", 1)
                notes[int(number)] = note
        found.append((rows, notes))
    return found


def test_header_and_corner_rows(tmp_path):
    code, out, _ = generate(tmp_path)
    assert code == 0
    text = out.read_text()
    assert text.count(HEADER) == 3
    (rows, notes), *_ = tables(text)
    assert rows["band_low"][1:] == ["tt, ss, ff", "2.09", "2.2", "2.31", "GHz", "vco bench, schematic with extracted vco", "met"]
    assert rows["band_high"][1:5] == ["tt, ss, ff (ff missing)", "2.53", "2.64", "2.64"]
    assert rows["ref_spur"][-1] == "missed"
    assert rows["lock"][1:6] == ["tt, ss, ff", "1", "1", "1", ""]


def test_samples_single_corner_and_missing(tmp_path):
    _, out, _ = generate(tmp_path)
    (rows, _), *_ = tables(out.read_text())
    assert rows["static_phase_mismatch"][1:5] == ["tt, 8 mismatch samples", "51", "54.5", "58"]
    assert rows["psrr"][1:5] == ["ss", "", "38.8", ""]
    assert rows["jitter"][1:5] == ["tt", "", "missing", ""]
    assert rows["jitter"][-1] == "missing"
    assert rows["cold_start"][-1] == "met, stretch"
    assert rows["pump_linearity"][1:5] == ["tt, ss, ff (tt, ff missing)", "0.31", "missing", "0.31"]


def test_descriptions_are_numbered_notes(tmp_path):
    _, out, path = generate(tmp_path)
    (rows, notes), (pair_rows, pair_notes), _ = tables(out.read_text())
    assert sorted(notes) == list(range(1, len(rows) + 1)) == sorted(row[0] for row in rows.values())
    assert notes[rows["band_low"][0]].startswith("Lowest frequency of the lowest band")
    assert notes[rows["band_low"][0]].endswith("The limit is at most 2.34 GHz.")
    assert notes[rows["static_phase_mismatch"][0]].endswith("The limit is 48 to 60 deg.")
    assert notes[rows["cold_start"][0]].endswith("The stretch limit is at most 50 us.")
    assert pair_rows["pair_linearity"] == [1, "tt, ss, ff", "0.058", "0.075", "0.133", "%",
                                           "pair bench, extracted cp_pair", "met"]
    assert pair_notes[1].endswith("The limit is at most 1 %.")
    band_low = [line for line in out.read_text().split("\n") if line.startswith("| band_low")]
    assert len(band_low) == 1 and "lowest frequency" not in band_low[0].lower()


def test_oscillator_row_and_verdicts(tmp_path):
    _, out, _ = generate(tmp_path)
    text = out.read_text()
    assert ("The loop's configuration ended SIGNOFF FAIL, the pump pair's SIGNOFF PASS and the oscillator "
            "core's SIGNOFF OPEN.") in text
    assert text.index("## Drawn pump pair") < text.index("## Drawn oscillator core")
    section = text[text.index("## Drawn oscillator core"):text.index("## Fine pump beside the paper")]
    [(rows, notes)] = tables(section)
    assert rows == {"vco_coverage": [1, "tt, ss, ff", "22.7", "31.4", "38.2", "MHz", "tank bench, extracted vco",
                                     "met"]}
    assert notes[1].endswith("The limit is at least 20 MHz.")
    assert "| area um2 | 62950 |" in section and "| wiring fF | 4618 |" in section


def test_oscillator_picture_follows_the_pair(tmp_path):
    _, out, _ = generate(tmp_path)
    text = out.read_text()
    caption = "Drawn oscillator core (layout/vco.py of commit 081abea, the layout that CI checked)"
    assert f"![{caption}](vco_layout.png)\n\n{caption}.\n" in text
    assert text.index("](cp_pair_layout.png)") < text.index("](vco_layout.png)") < text.index("## Open rows")


def test_analog_rows_name_their_drawn_cells():
    for path, label in (("signoff/cp_pair.toml", "pair bench, extracted cp_pair"),
                        ("signoff/vco.toml", "tank bench, extracted vco")):
        rows, benches, cells = datasheet.configuration(path)
        assert [datasheet.source(row, benches, cells, "analog") for row in rows] == [label]


def test_readme_gets_table_and_notes(tmp_path):
    _, _, path = generate(tmp_path)
    text = path.read_text()
    inside = text[text.index(datasheet.ROWS_START):text.index(datasheet.ROWS_END)]
    assert "old rows" not in text
    assert HEADER in inside and "| lock_typical (1) |" in inside and "\n1. " in inside
    assert re.search(r"^\| band_low \(\d+\) \|", inside, re.M)


def test_no_run_fails(tmp_path):
    path = readme(tmp_path)
    assert datasheet.main(["--build", str(tmp_path), "--readme", str(path), "--out", str(tmp_path / "d.md")]) == 1


def test_missing_oscillator_run_fails(tmp_path, capsys):
    shutil.copytree(CASES / "datasheet", tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "signoff" / "vco")
    path, out = readme(tmp_path), tmp_path / "d.md"
    assert datasheet.main(["--build", str(tmp_path / "run"), "--readme", str(path), "--out", str(out)]) == 1
    assert not out.exists() and "old rows" in path.read_text()
    report = tmp_path / "run" / "signoff" / "vco" / "report.json"
    assert f"datasheet: {report} is missing: run signoff first" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    code, out, _ = generate(tmp_path, "datasheet_garbled")
    assert code == 1 and not out.exists()
    assert "values.csv" in capsys.readouterr().err


def test_value_without_corner_fails(tmp_path, capsys):
    shutil.copytree(CASES / "datasheet", tmp_path / "run")
    values = tmp_path / "run" / "signoff" / "pll" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("psrr,ss,", "psrr,,"))
    path, out = readme(tmp_path), tmp_path / "d.md"
    assert datasheet.main(["--build", str(tmp_path / "run"), "--readme", str(path), "--out", str(out)]) == 1
    assert "no corner" in capsys.readouterr().err


def test_readme_without_markers_fails(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("## Ports\n\n| port | direction |\n|---|---|\n| ref | input |\n\nno markers\n")
    out = tmp_path / "d.md"
    assert datasheet.main(["--build", str(CASES / "datasheet"), "--readme", str(path), "--out", str(out)]) == 1


def test_paper_table_puts_each_corner_beside_the_paper():
    figures = {"tt": {"beta_per_rad": 0.007, "fine_fom_a_per_hz": 3.4e-18, "psrr_1mhz_db": 36.5, "pump_dc_ma": 1.86,
                      "fine_icp_ma": 1.0, "fine_duty": 0.2},
               "ss": {"beta_per_rad": -0.0024}, "ff": {}}
    lines = datasheet.paper_table(figures).split("\n")
    assert lines[0] == "| figure | unit | tt | ss | ff | paper, nMOS |"
    beta = [cell.strip() for cell in lines[2].strip("|").split("|")]
    assert beta[2:] == [datasheet.number(0.007), datasheet.number(-0.0024), "missing", "-6e-05"]
    fom = [cell.strip() for cell in lines[3].strip("|").split("|")]
    assert fom[1] == "A/Hz" and fom[5] == "9e-20"
    assert datasheet.paper_table({"tt": {}, "ss": {}, "ff": {}}) == ""
