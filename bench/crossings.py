"""Benches at the crossings of the specification's ranges, outside CI.

signoff's corners hold the passives with the transistors (ss with high resistors and capacitors,
ff with low ones). The crossings put them at the other extreme: slow transistors cold with low
passives, and fast transistors hot at the low supply with high passives. Each crossing gets a
model header written here in the form of signoff's, the cells of the bench from signoff/pll.toml
(the extracted pump pair where the configuration gives it a layout), and the start-up lines that
signoff gives ngspice. Every figure printed here is a crossing figure, never a signoff one.

    python3 bench/crossings.py OUT BENCH[,BENCH] [CROSSING[,CROSSING]] [--coil-q Q]
"""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
EXTRACTED = ROOT / "build" / "extracted"

CROSSINGS = {
    "ss_cold": {"process": "ss", "temp": -40, "vdd": 1.71, "passives": "low"},
    "ff_hot": {"process": "ff", "temp": 125, "vdd": 1.71, "passives": "high"},
    "ss_hot": {"process": "ss", "temp": 125, "vdd": 1.71, "passives": "high"},     # signoff's ss corner, for the hot coil
}
ORDINARY = ("ss_cold", "ff_hot")
START_UP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
            f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
COIL_Q = "q=10"                     # default of the coil subcircuit's q parameter


def header(crossing):
    process, passives = crossing["process"], crossing["passives"]
    lines = [f"* {process} transistors, {passives} passives",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{passives}.spice",
             f"continuous/parameters_cap_{passives}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{passives}__cap_{passives}.spice", f"rescap/res_{passives}__cap_{passives}__lin.spice"]
    for name in files:
        if not (KIT / name).exists():
            raise SystemExit(f"crossings: {KIT / name} is missing")
        lines.append(f".include {KIT / name}")
    lines += [".option seed=1 method=trap", f".temp {crossing['temp']}", f".param vdd={crossing['vdd']}",
              ".param vbg=1.2"]
    return "\n".join(lines) + "\n"


def cells(bench):
    """The bench's cells as signoff/pll.toml lists them, a drawn cell from its extraction."""
    config = tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())
    benches = {entry["name"]: entry for entry in config["bench"]}
    if bench not in benches or "cell" not in benches[bench]:
        raise SystemExit(f"crossings: bench {bench} with cells is not in signoff/pll.toml")
    drawn = {entry["name"] for entry in config["cell"] if entry.get("layout")}
    texts = []
    for name in benches[bench]["cell"]:
        path = EXTRACTED / f"{name}.spice" if name in drawn else ROOT / "spice" / f"{name}.spice"
        if not path.exists():
            raise SystemExit(f"crossings: {path} is missing (run 'make gds' and "
                             f"'signoff extract signoff/pll.toml {name}' for a drawn cell)")
        texts.append(path.read_text())
    return "\n".join(texts), sorted(drawn & set(benches[bench]["cell"]))


def with_coil_q(netlist, q):
    """The netlist with the coil subcircuit's default Q set to q. An instance that sets its own q keeps it."""
    lines = netlist.split("\n")
    changed = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", "coil"] and COIL_Q in words:
            words[words.index(COIL_Q)] = f"q={q:g}"
            lines[index] = " ".join(words)
            changed += 1
    if changed != 1:
        raise SystemExit(f"crossings: no coil subcircuit with {COIL_Q} was found")
    return "\n".join(lines)


def run(out, bench, name, coil_q):
    crossing = CROSSINGS[name]
    folder = out / (f"{bench}_{name}" + (f"_q{coil_q:g}" if coil_q else ""))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(crossing))
    netlist, drawn = cells(bench)
    if coil_q:
        netlist = with_coil_q(netlist, coil_q)
    (folder / "cells.spice").write_text(netlist)
    (folder / ".spiceinit").write_text("\n".join(START_UP) + "\n")
    environment = os.environ | {
        "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": crossing["process"], "SIGNOFF_PROCESS": crossing["process"],
        "SIGNOFF_VDD": str(crossing["vdd"]), "SIGNOFF_TEMP": str(crossing["temp"]), "SIGNOFF_VBG": "1.2",
        "SIGNOFF_SEED": "", "SPICE_USERINIT_DIR": str(folder), "PDK": "sky130A"}
    with open(folder / "command.log", "w") as log:
        status = subprocess.run([sys.executable, str(ROOT / "bench" / f"{bench}.py")], cwd=ROOT, env=environment,
                                stdout=subprocess.PIPE, stderr=log, text=True)
    (folder / "figures.txt").write_text(status.stdout)
    source = "extracted " + ", ".join(drawn) + ", schematic otherwise" if drawn else "schematic"
    print(f"{bench} at {name} ({source}{f', coil Q {coil_q:g}' if coil_q else ''}): exit {status.returncode}")
    print(status.stdout, end="")
    return status.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("out", type=Path)
    parser.add_argument("benches")
    parser.add_argument("crossings", nargs="?", default=",".join(ORDINARY))
    parser.add_argument("--coil-q", type=float, default=0.0)
    arguments = parser.parse_args()
    names = arguments.crossings.split(",")
    unknown = [name for name in names if name not in CROSSINGS]
    if unknown:
        raise SystemExit(f"crossings: unknown crossing {', '.join(unknown)}; known: {', '.join(CROSSINGS)}")
    failed = 0
    for bench in arguments.benches.split(","):
        for name in names:
            failed += run(arguments.out.resolve(), bench, name, arguments.coil_q) != 0
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
