import os
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("coil", "vco", "vco_buf", "div23_tspc", "bias", "ldo")
OUTPUT = ROOT / "doc" / "tuning_tt.png"


def _environment(folder):
    """Typical-corner header from the last signoff run of a bench, and the cells as they are now."""
    headers = sorted(ROOT.glob("build/signoff/*/spec/*/tt/header.spice"), key=lambda path: path.stat().st_mtime)
    if not headers:
        sys.exit("plot_tuning: no typical header yet; run 'signoff sim signoff/pll.toml vco --corner tt' first")
    cells = folder / "cells.spice"
    cells.write_text("\n".join((ROOT / "spice" / f"{name}.spice").read_text() for name in CELLS))
    os.environ.update({"SIGNOFF_HEADER": str(headers[-1]), "SIGNOFF_NETLIST": str(cells),
                       "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
                       "SIGNOFF_TEMP": "27"})


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="tuning_"))
    folder.mkdir(parents=True, exist_ok=True)
    _environment(folder)
    sys.path.insert(0, str(ROOT / "bench"))
    import blocks
    import vco

    coarse = np.array(blocks.COARSE_VOLTS)
    curves = {band: blocks.tuning_grid(band, [blocks.FINE_MID], coarse)[0] / 1e9 for band in range(16)}

    # PLOT
    figure, axes = plt.subplots(figsize=(5, 4), dpi=100)
    for band, hz in curves.items():
        axes.plot(coarse, hz, color="tab:blue", linewidth=1)
        axes.annotate(str(band), (coarse[-1], hz[-1]), xytext=(3, 0), textcoords="offset points",
                      fontsize=6, va="center")
    for edge, label in ((vco.WINDOW_LOW_HZ, "2.34 and 2.46 GHz"), (vco.WINDOW_HIGH_HZ, None)):
        axes.axhline(edge / 1e9, color="tab:red", linestyle="--", linewidth=0.8, label=label)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_xlabel("vtune_c (V)")
    axes.set_ylabel("frequency (GHz)")
    title = f"Band codes 0 to 15, tt, vtune_f = {blocks.FINE_MID} V, schematic"
    axes.set_title(title, fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)} from {folder}, {blocks.sweep_seconds:.0f} CPU s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        sys.exit(f"plot_tuning: {error}")
