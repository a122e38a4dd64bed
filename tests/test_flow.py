import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import flow  # noqa: E402
from spice import SimulationFailed  # noqa: E402

# The cases are cut from the logs of one run of flow/run.sh and bench/flow.py.
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def swap_paths(text):
    """The same report with its paths in the opposite order."""
    head, *paths = re.split(r"(?=^Startpoint: )", text, flags=re.MULTILINE)
    return head + "".join(reversed(paths))


# WORST SLACK

def test_worst_slack_reads_each_side():
    text = case("session_slow.log")
    assert flow.worst_slack(text, "max") == pytest.approx(-0.1769)
    assert flow.worst_slack(text, "min") == pytest.approx(0.2906)


def test_worst_slack_missing_or_garbled_raises():
    with pytest.raises(ValueError):
        flow.worst_slack("report_checks printed nothing\n", "max")
    with pytest.raises(ValueError):
        flow.worst_slack("worst slack max INF\n", "max")
    with pytest.raises(ValueError):
        flow.worst_slack("worst slack min 0.1\nworst slack min 0.2\n", "min")


# CLOCK TO RATIO BITS

def test_clock_to_p_counts_from_the_fb_port():
    found = flow.arrivals(case("p_paths.log"))
    assert found["p[3]"] == pytest.approx(1.6050 - 0.2753)
    assert found["p[1]"] == pytest.approx(1.5997 - 0.2753)


def test_clock_to_p_picks_the_latest_bit_in_either_order():
    text = case("p_paths.log")
    latest = max(flow.arrivals(text).values())
    assert flow.clock_to_p_ns(text) == pytest.approx(latest)
    assert flow.clock_to_p_ns(swap_paths(text)) == pytest.approx(latest)
    assert latest == pytest.approx(1.6050 - 0.2753)


def test_clock_to_p_missing_bit_raises():
    text = case("p_paths.log")
    first = re.split(r"(?=^Startpoint: )", text, flags=re.MULTILINE)
    with pytest.raises(ValueError):
        flow.clock_to_p_ns("".join(first[:-1]))


def test_path_without_arrival_raises():
    garbled = case("p_paths.log").replace("data arrival time", "data arrival")
    with pytest.raises(ValueError):
        flow.arrivals(garbled)
    with pytest.raises(ValueError):
        flow.arrivals("no paths here\n")


# ROUTE AND ANTENNAS

def test_route_violations_takes_the_last_count():
    assert flow.route_violations(case("route.log")) == 0
    assert flow.route_violations(case("route.log") + "[INFO DRT-0199]   Number of violations = 3.\n") == 3


def test_route_violations_missing_or_unrouted_raises():
    with pytest.raises(ValueError):
        flow.route_violations("[INFO DRT-0180] Post processing.\n")
    with pytest.raises(ValueError):
        flow.route_violations(case("route.log") + "Error: Design has unrouted nets.\n")


def test_antenna_violations_add_nets_and_pins():
    text = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow.antenna_violations(text) == 7
    assert flow.antenna_violations(case("session_slow.log")) == 0


def test_antenna_count_missing_raises():
    with pytest.raises(ValueError):
        flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")


# CONSTRAINTS

def test_clean_check_setup_passes():
    flow.constraints_complete(case("session_slow.log"))


def test_check_setup_finding_or_missing_section_raises():
    found = "check_setup begin\nWarning: There are 2 unconstrained endpoints.\ncheck_setup end\n"
    with pytest.raises(ValueError):
        flow.constraints_complete(found)
    with pytest.raises(ValueError):
        flow.constraints_complete("worst slack max 0.1\n")


# DESIGN FIGURES

def test_design_figures_known_answer():
    found = flow.design_figures(case("session_slow.log"))
    assert found["cells"] == 2797
    assert found["cell_area_um2"] == pytest.approx(29236.79)
    assert found["die_area_um2"] == pytest.approx(64584.60)


def test_design_figures_missing_raises():
    with pytest.raises(ValueError):
        flow.design_figures("design cells 12\n")


# ROUTED RESULT

def test_missing_routed_design_raises(tmp_path):
    with pytest.raises(SimulationFailed):
        flow.routed(tmp_path)


# DIE AREA

def test_die_area_from_the_def_header(tmp_path):
    path = tmp_path / "6_final.def"
    path.write_text("VERSION 5.8 ;\nDESIGN pll_ctrl ;\nUNITS DISTANCE MICRONS 1000 ;\n"
                    "DIEAREA ( 0 0 ) ( 261345 261345 ) ;\nCOMPONENTS 1 ;\nDIEAREA ( 0 0 ) ( 1 1 ) ;\n")
    assert flow.die_area_um2(path) == pytest.approx(68301.21, abs=0.01)


@pytest.mark.parametrize("header", ["", "UNITS DISTANCE MICRONS 1000 ;\n",
                                    "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 10 0 ) ( 10 10 ) ;\n"])
def test_die_area_without_a_rectangle_raises(tmp_path, header):
    path = tmp_path / "6_final.def"
    path.write_text("VERSION 5.8 ;\n" + header + "COMPONENTS 1 ;\n")
    with pytest.raises(SimulationFailed, match="rectangular"):
        flow.die_area_um2(path)


def test_die_area_of_a_missing_def_raises(tmp_path):
    with pytest.raises(SimulationFailed, match="missing"):
        flow.die_area_um2(tmp_path / "6_final.def")
