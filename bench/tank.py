import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from blocks import COARSE_HIGH, COARSE_LOW, COARSE_MID, FINE_MID, TARGET_HZ, sweep  # noqa: E402

WINDOW_LOW_HZ, WINDOW_HIGH_HZ = 2.34e9, 2.46e9

# Only the core is a cell here, so the coil, the buffer with its loads, and the regulator and bias
# that set the tail come from the project's schematics. The tail current at each corner is the loop's.
PARENTS = ("coil", "vco_buf", "div23_tspc", "bias", "ldo")


# COVERAGE

def coverage(ranges, low=WINDOW_LOW_HZ, high=WINDOW_HIGH_HZ):
    """(margin, reach_low, reach_high) of the bands' ranges, each (lowest, highest frequency), about low to high.

    The margin is the largest m such that every frequency from low - m to high + m lies in some
    range. The reaches are the ends of the covered span that holds the window's centre. When no
    range holds the centre, both reaches are the centre and the margin is minus half the window.
    """
    if len(ranges) == 0:
        raise ValueError("no band ranges to judge")
    values = np.asarray(ranges, dtype=float)
    if values.ndim != 2 or values.shape[1] != 2:
        raise ValueError(f"band ranges of shape {values.shape}, pairs expected")
    if not np.all(np.isfinite(values)):
        raise ValueError("a band range is not a finite number")
    if np.any(values[:, 0] > values[:, 1]):
        raise ValueError("a band range starts above its end")
    if not low < high:
        raise ValueError(f"window {low:g} to {high:g} is empty")

    # Joined spans
    spans = []
    for bottom, top in sorted(values.tolist()):
        if spans and bottom <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], top)
        else:
            spans.append([bottom, top])

    centre = (low + high) / 2
    bottom, top = next(((bottom, top) for bottom, top in spans if bottom <= centre <= top), (centre, centre))
    return min(low - bottom, top - high), bottom, top


# FIGURES

def main():
    # End bands at mid-range
    ends = sweep([(0, FINE_MID, COARSE_MID), (15, FINE_MID, COARSE_MID)], "end", PARENTS)
    mid = {0: ends[0]["frequency_hz"], 15: ends[1]["frequency_hz"]}

    # The bank adds capacitance in binary steps, so 1/f^2 is close to linear in the code.
    # Bands predicted within two steps of the window are measured, or the nearest one if none is.
    predicted = np.interp(np.arange(16), [0, 15], [mid[0] ** -2, mid[15] ** -2]) ** -0.5
    step = abs(mid[0] - mid[15]) / 15
    near = [band for band in range(16)
            if WINDOW_LOW_HZ - 2 * step <= predicted[band] <= WINDOW_HIGH_HZ + 2 * step]
    near = near or [int(np.argmin(np.abs(predicted - TARGET_HZ)))]

    # Coarse range of each band
    points = [(band, FINE_MID, volts) for band in near for volts in (COARSE_LOW, COARSE_HIGH)]
    found = [point["frequency_hz"] for point in sweep(points, "band", PARENTS)]
    ranges = {band: (found[2 * index], found[2 * index + 1]) for index, band in enumerate(near)}
    for band, (bottom, top) in ranges.items():
        print(f"band {band}: {bottom / 1e9:.4f} to {top / 1e9:.4f} GHz", file=sys.stderr)

    margin, reach_low, reach_high = coverage(list(ranges.values()))
    spice.figure("coverage_margin_mhz", margin / 1e6)
    spice.figure("low_ghz", reach_low / 1e9)
    spice.figure("high_ghz", reach_high / 1e9)

    # Overlap of neighbours that reach into the window, against the step between their range centres
    centre = {band: sum(ranges[band]) / 2 for band in near}
    order = sorted(near, key=centre.get)
    overlaps = [100 * (ranges[lower][1] - ranges[upper][0]) / (centre[upper] - centre[lower])
                for lower, upper in zip(order, order[1:])
                if ranges[upper][1] >= WINDOW_LOW_HZ and ranges[lower][0] <= WINDOW_HIGH_HZ]
    if not overlaps:
        raise spice.SimulationFailed(f"no two neighbouring bands reach into the window (bands {near})")
    spice.figure("overlap_pct", min(overlaps))

    # Tail and swing at the band nearest 2.40 GHz, vtune at mid-range
    band = min(near, key=lambda code: abs(centre[code] - TARGET_HZ))
    point = sweep([(band, FINE_MID, COARSE_MID)], "centre", PARENTS)[0]
    spice.figure("centre_band", band)
    spice.figure("current_ma", point["current_a"] * 1e3)
    spice.figure("amplitude_v", point["amplitude_v"])
    spice.figure("bands_measured", len(near))


if __name__ == "__main__":
    spice.bench_main(main, "tank")
