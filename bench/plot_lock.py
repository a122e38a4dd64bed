import os
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "pll.sim.loop" / "spec" / "loop" / "tt"
OUTPUT = ROOT / "doc" / "lock_tt.png"


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    if not (folder / "settle.txt").exists():
        raise SystemExit(f"{folder} holds no settling run; run make loop CORNER=tt first")
    os.environ["SIGNOFF_DIR"] = str(folder)
    history = loop.settle_history()
    table, ref, phase = history["table"], history["ref"], history["phase"]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=110)
    top.plot(ref * 1e6, phase, linewidth=0.8, label="transistors")

    # The bench writes the model's recovery beside its run, with the same parameters.
    compared = folder / "settle_model.txt"
    if compared.exists():
        columns = np.loadtxt(compared, skiprows=1)
        final = float(np.mean(phase[-loop.LOCK_WINDOW:]))
        top.plot((ref[0] + columns[:, 0]) * 1e6, final + columns[:, 2], linewidth=0.8, linestyle="--", label="model")
        top.legend(fontsize=7)
    top.set_ylabel("corrected phase (deg)")
    top.grid(True, linewidth=0.3)
    time = table["time"] * 1e6
    bottom.plot(time, table["v(vtune_f)"], linewidth=0.5, label="vtune_f")
    bottom.plot(time, table["v(vtune_c)"], linewidth=0.8, label="vtune_c")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("tuning voltage (V)")
    bottom.legend(fontsize=7)
    bottom.grid(True, linewidth=0.3)
    top.set_title(f"Settling run at tt, word 23.4, {len(ref) - 1} cycles, first ref edge 74 deg after fb: pump path on\n"
                  "transistors (extracted pump pair), oscillator and divider fitted to their benches", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"{OUTPUT.relative_to(ROOT)} from {folder}")


if __name__ == "__main__":
    main()
