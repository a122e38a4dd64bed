import functools
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import ROOT, SimulationFailed, bench_main, figure, folder  # noqa: E402

WORK = ROOT / "build" / "flow" / "orfs"
RESULTS = Path("results/sky130hd/pll_ctrl/base")
LOGS = Path("logs/sky130hd/pll_ctrl/base")
SDC = ROOT / "flow" / "constraint.sdc"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNERS = {
    "slow": LIBRARY / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIBRARY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
RATIO_BITS = [f"p[{bit}]" for bit in range(4)]
STA_TIMEOUT_S = 300

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


# REPORT PARSERS

def worst_slack(text, side):
    """Slack on the session's 'worst slack max' (setup) or 'worst slack min' (hold) line."""
    found = re.findall(rf"^worst slack {side} {NUMBER}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one 'worst slack {side}' line, found {len(found)}")
    return float(found[0])


def arrivals(text):
    """{endpoint: arrival less the arrival at the clock's input port} of every path in a report_checks text."""
    blocks = re.split(r"^Startpoint: ", text, flags=re.MULTILINE)[1:]
    if not blocks:
        raise ValueError("the report holds no path")
    found = {}
    for block in blocks:
        endpoint = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        source = re.search(NUMBER + r" [\^v] \S+ \(in\)\s*$", block, re.MULTILINE)
        arrival = re.search(r"^\s*" + NUMBER + r"\s+data arrival time\s*$", block, re.MULTILINE)
        if not (endpoint and source and arrival):
            raise ValueError(f"a path lacks its endpoint, clock input or arrival: {block.splitlines()[0]}")
        found[endpoint.group(1)] = float(arrival.group(1)) - float(source.group(1))
    return found


def route_violations(log):
    """Violations left by the detailed router, from the last count in its log."""
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise ValueError("the route log gives no violation count")
    if "Design has unrouted nets" in log:
        raise ValueError("the route log reports unrouted nets")
    return int(counts[-1])


def antenna_violations(text):
    """Net and pin violations counted by check_antennas."""
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise ValueError("check_antennas printed no single net and pin count")
    return int(nets[0]) + int(pins[0])


def constraints_complete(text):
    """Raises unless check_setup printed nothing between the session's markers."""
    found = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise ValueError("the session printed no check_setup section")
    if found.group(1).strip():
        raise ValueError(f"check_setup found: {found.group(1).strip().splitlines()[0]}")


def design_figures(text):
    """{name: value} of the 'design NAME VALUE' lines that the session prints."""
    found = {name: float(value) for name, value in re.findall(r"^design (\w+) " + NUMBER + r"\s*$", text, re.MULTILINE)}
    missing = {"cell_area_um2", "cells", "die_area_um2"} - found.keys()
    if missing:
        raise ValueError(f"the session printed no {', '.join(sorted(missing))}")
    return found


# STA SESSION

SESSION = """\
read_db {odb}
read_liberty {library}
read_spef {spef}
set ::clock_tree_built 1
source {sdc}
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
puts "worst slack max [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "worst slack min [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -to [get_ports {{p[*]}}] -group_path_count 4 -endpoint_path_count 1 -format full_clock_expanded -digits 4
{extra}
"""

# Fill and well taps are left out of the cell count and area.
DESIGN = """\
check_antennas
set block [ord::get_db_block]
set dbu [[$block getTech] getDbUnitsPerMicron]
set area 0.0
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} continue
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    incr cells
}
set die [$block getDieArea]
puts "design cell_area_um2 [format %.2f $area]"
puts "design cells $cells"
puts "design die_area_um2 [format %.2f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"
"""


def routed(work=WORK):
    """Paths of the routed database and its parasitics; fails when the flow has not run."""
    odb, spef = work / RESULTS / "6_final.odb", work / RESULTS / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationFailed(f"{path} is missing; run make flow first")
    return odb, spef


def session(corner, extra="", work=WORK):
    """Output of one OpenROAD session on the routed design with one library loaded."""
    odb, spef = routed(work)
    script = folder() / f"flow_{corner}.tcl"
    script.write_text(SESSION.format(odb=odb, library=CORNERS[corner], spef=spef, sdc=SDC, extra=extra))
    try:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                              capture_output=True, text=True, timeout=STA_TIMEOUT_S, cwd=folder())
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"the {corner} timing session ran past {STA_TIMEOUT_S} s") from None
    text = done.stdout + done.stderr
    (folder() / f"flow_{corner}.log").write_text(text)
    if done.returncode != 0 or re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise SimulationFailed(f"the {corner} timing session failed, see flow_{corner}.log")
    return text


def clock_to_p_ns(text):
    """Worst routed delay from the fb port to a ratio bit's port."""
    found = arrivals(text)
    missing = set(RATIO_BITS) - found.keys()
    if missing:
        raise ValueError(f"no path to {', '.join(sorted(missing))}")
    return max(found[bit] for bit in RATIO_BITS)


def die_area_um2(path=None):
    """Die area of the routed logic in um2, from the DIEAREA rectangle in the header of its DEF.

    The area estimate reads the DEF, because a timing session costs about 6 CPU s for the same number.
    """
    path = Path(path) if path else WORK / RESULTS / "6_final.def"
    if not path.is_file():
        raise SimulationFailed(f"{path} is missing; run make flow first")
    units = corners = None
    with path.open() as stream:
        for line in stream:
            words = line.split()
            if words[:3] == ["UNITS", "DISTANCE", "MICRONS"] and len(words) > 3:
                units = float(words[3])
            elif words[:1] == ["DIEAREA"]:
                corners = [float(word) for word in words[1:] if word not in ("(", ")", ";")]
            elif words[:1] == ["COMPONENTS"]:
                break
    if not units or corners is None or len(corners) != 4:
        raise SimulationFailed(f"{path.name} holds no rectangular DIEAREA with its units")
    left, bottom, right, top = corners
    return abs(right - left) * abs(top - bottom) / units ** 2


@functools.lru_cache(maxsize=None)
def clock_to_p_s():
    """Routed fb to p delay at the slow corner, with the late derate, for the loop bench's modulator card."""
    return 1e-9 * clock_to_p_ns(session("slow"))


# BENCH

def main():
    slow = session("slow", DESIGN)
    fast = session("fast")
    route_log = WORK / LOGS / "5_2_route.log"
    if not route_log.is_file():
        raise SimulationFailed(f"{route_log} is missing; run make flow first")

    constraints_complete(slow)
    constraints_complete(fast)
    figure("setup_slack_ns", worst_slack(slow, "max"))
    figure("hold_slack_ns", worst_slack(fast, "min"))
    figure("violations", route_violations(route_log.read_text()) + antenna_violations(slow))
    design = design_figures(slow)
    figure("area_um2", design["cell_area_um2"])
    figure("cells", design["cells"])
    figure("die_area_um2", design["die_area_um2"])
    figure("clock_to_p_ns", clock_to_p_ns(slow))
    figure("slow_hold_slack_ns", worst_slack(slow, "min"))
    figure("fast_setup_slack_ns", worst_slack(fast, "max"))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    bench_main(main, "flow")
