import os
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import spice  # noqa: E402
from crossings import KIT, START_UP  # noqa: E402
from tank import PARENTS, WINDOW_HIGH_HZ, WINDOW_LOW_HZ  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "tuning_tt.png"
EXTRACTED = ROOT / "build" / "extracted" / "vco.spice"
NETLISTS = {"extracted": EXTRACTED, "schematic": ROOT / "spice" / "vco.spice"}
BANDS = range(16)
WORKERS = 2

# The header is written here in the form that signoff gives its tt corner (typical transistors and
# passives, 1.8 V, 27 C), so the plot does not depend on an earlier signoff run being left in build/.
TYPICAL = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
           "continuous/parameters_cap_nom.spice"]
TYPICAL += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
TYPICAL += ["corners/tt.spice", "corners/tt/specialized_cells.spice",
            "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]


def header():
    lines = ["* tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in TYPICAL:
        if not (KIT / name).exists():
            sys.exit(f"plot_tuning: {KIT / name} is missing")
        lines.append(f".include {KIT / name}")
    lines += [".option seed=1 method=trap", ".temp 27", ".param vdd=1.8", ".param vbg=1.2"]
    return "\n".join(lines) + "\n"


def prepare(top):
    """One run folder for each netlist of the core, with the header, the cell and signoff's start-up lines."""
    if not EXTRACTED.exists():
        sys.exit("plot_tuning: build/extracted/vco.spice is missing; run 'make gds' and "
                 "'signoff extract signoff/vco.toml vco' first")
    (top / "header.spice").write_text(header())
    os.environ.update({"SIGNOFF_HEADER": str(top / "header.spice"), "SIGNOFF_CORNER": "tt",
                       "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_VBG": "1.2"})
    for name, source in NETLISTS.items():
        folder = top / name
        folder.mkdir(exist_ok=True)
        (folder / "cells.spice").write_text(source.read_text())
        (folder / ".spiceinit").write_text("\n".join(START_UP) + "\n")

        # Merge the fingers before the workers start, because two of them would race to write the copy.
        _use(top, name)
        (folder / "merged_cells.spice").unlink(missing_ok=True)
        spice.merged_netlist(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def _use(top, name):
    os.environ.update({"SIGNOFF_DIR": str(top / name), "SIGNOFF_NETLIST": str(top / name / "cells.spice")})


def point(top, name, band, coarse):
    """(frequency in Hz, CPU seconds) of one band and vtune_c, one ngspice process in the netlist's folder."""
    _use(top, name)
    run = f"b{band}_c{coarse:g}"
    seconds = spice.run(run, blocks.oscillator_deck((band, blocks.FINE_MID, coarse), run, PARENTS))[1]
    return blocks.oscillator_point(top / name / f"{run}.dat")["frequency_hz"], seconds


def sweep(top):
    """Frequency in GHz by netlist and band, one value for each of blocks.COARSE_VOLTS, and the CPU seconds."""
    jobs = [(top, name, band, coarse) for name in NETLISTS for band in BANDS for coarse in blocks.COARSE_VOLTS]
    # Two points at once, each its own ngspice process, so no run starts from another's operating point.
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(point, *zip(*jobs)))
    curves = {name: {band: [] for band in BANDS} for name in NETLISTS}
    for (_, name, band, _), (hz, _) in zip(jobs, found):
        curves[name][band].append(hz / 1e9)
    curves = {name: {band: np.array(values) for band, values in bands.items()} for name, bands in curves.items()}
    return curves, sum(seconds for _, seconds in found)


def report(top, coarse, curves):
    lines = ["netlist,band," + ",".join(f"{volts:g}" for volts in coarse)]
    lines += [f"{name},{band}," + ",".join(f"{ghz:.5f}" for ghz in values)
              for name, bands in curves.items() for band, values in bands.items()]
    (top / "tuning.csv").write_text("\n".join(lines) + "\n")
    middle = list(coarse).index(blocks.COARSE_MID)
    for name, bands in curves.items():
        print(f"{name}: band 7 at {blocks.COARSE_MID:g} V {bands[7][middle]:.4f} GHz, "
              f"band 0 {bands[0][0]:.4f} to {bands[0][-1]:.4f} GHz, band 15 {bands[15][0]:.4f} to "
              f"{bands[15][-1]:.4f} GHz over {coarse[0]:g} to {coarse[-1]:g} V", file=sys.stderr)


def draw(coarse, curves):
    figure, axes = plt.subplots(figsize=(5, 4), dpi=100)
    for band in BANDS:
        axes.plot(coarse, curves["schematic"][band], color="tab:gray", linestyle="--", linewidth=0.8,
                  label="schematic" if band == 0 else None)
        axes.plot(coarse, curves["extracted"][band], color="tab:blue", linewidth=1,
                  label="extracted" if band == 0 else None)
        axes.annotate(str(band), (coarse[-1], curves["extracted"][band][-1]), xytext=(3, 0),
                      textcoords="offset points", fontsize=6, va="center", color="tab:blue")
    for edge, label in ((WINDOW_LOW_HZ, "2.34 and 2.46 GHz"), (WINDOW_HIGH_HZ, None)):
        axes.axhline(edge / 1e9, color="tab:red", linestyle=":", linewidth=1, label=label)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_xlabel("vtune_c (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Bands 0 to 15 at tt, vtune_f = {blocks.FINE_MID} V, extracted core and schematic", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)


def main():
    top = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="tuning_"))
    top.mkdir(parents=True, exist_ok=True)
    prepare(top)

    began = time.monotonic()
    curves, seconds = sweep(top)
    coarse = np.array(blocks.COARSE_VOLTS)
    report(top, coarse, curves)
    draw(coarse, curves)
    print(f"{OUTPUT.relative_to(ROOT)} from {top}: {2 * len(BANDS) * len(coarse)} points, {seconds:.0f} CPU s, "
          f"{time.monotonic() - began:.0f} s wall", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, ValueError, OSError) as error:
        sys.exit(f"plot_tuning: {error}")
