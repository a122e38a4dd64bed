import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import spice  # noqa: E402
from blocks import COARSE_HIGH, COARSE_LOW, COARSE_MID, COARSE_VOLTS, FINE_MID, FINE_STEP, TARGET_HZ, sweep  # noqa: E402

WINDOW_LOW_HZ, WINDOW_HIGH_HZ = 2.34e9, 2.46e9
SEARCH_RESIDUE = 0.6    # of a band step, left by the band search
HOT_COIL_Q = 7.5        # the coil's Q at 125 C from its metal loss; every corner keeps Q = 10


def coarse_margins(low_hz, mid_hz, high_hz, step_hz, cold_hz, hot_hz, hot_coil_hz):
    """Coarse side, drifts and margins in Hz for the centre band.

    low, mid and high are taken at vtune_c of 0.3, 0.75 and 1.2 V, and cold, hot and hot_coil at mid-range
    tuning at -40 C, 125 C and 125 C with the coil at HOT_COIL_Q. The hot coil's drift counts either way,
    because a die calibrated hot drifts up as far as one calibrated cold drifts down.
    """
    values = np.array([low_hz, mid_hz, high_hz, step_hz, cold_hz, hot_hz, hot_coil_hz], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"coarse margin needs positive frequencies, got {values}")
    if not low_hz < mid_hz < high_hz:
        raise ValueError(f"frequency does not rise with vtune_c: {low_hz:.6g}, {mid_hz:.6g}, {high_hz:.6g} Hz")
    side = min(mid_hz - low_hz, high_hz - mid_hz)
    drift = abs(hot_hz - cold_hz)
    drift_hot_coil = max(cold_hz - hot_coil_hz, hot_coil_hz - cold_hz)
    residue = SEARCH_RESIDUE * step_hz
    return {"side": side, "drift": drift, "drift_hot_coil": drift_hot_coil,
            "margin": side - residue - drift, "margin_hot_coil": side - residue - drift_hot_coil}


# FIGURES

def main():
    # End bands, then every band that can reach 2.34 to 2.46 GHz
    ends = sweep([(0, FINE_MID, COARSE_MID), (15, FINE_MID, COARSE_MID),
                  (0, FINE_MID, COARSE_HIGH), (15, FINE_MID, COARSE_LOW)], "end")
    mid = {0: ends[0]["frequency_hz"], 15: ends[1]["frequency_hz"]}
    centres = {0: ends[0], 15: ends[1]}
    high, low = {0: ends[2]["frequency_hz"]}, {15: ends[3]["frequency_hz"]}
    spice.figure("band_low_ghz", low[15] / 1e9)
    spice.figure("band_high_ghz", high[0] / 1e9)

    # The bank adds capacitance in binary steps, so 1/f^2 is close to linear in the code.
    # Bands within two steps of the window are measured.
    inverse = np.interp(np.arange(16), [0, 15], [mid[0] ** -2, mid[15] ** -2])
    predicted = inverse ** -0.5
    step = (mid[0] - mid[15]) / 15
    near = [band for band in range(16)
            if WINDOW_LOW_HZ - 2 * step <= predicted[band] <= WINDOW_HIGH_HZ + 2 * step]
    points, slots = [], []
    for band in near:
        for table, coarse in ((low, COARSE_LOW), (mid, COARSE_MID), (high, COARSE_HIGH)):
            if band not in table:
                points.append((band, FINE_MID, coarse))
                slots.append((table, band))
    for (table, band), point in zip(slots, sweep(points, "band")):
        table[band] = point["frequency_hz"]
        if table is mid:
            centres[band] = point

    # Overlap of each pair of neighbours that reaches into the window
    order = sorted(near, key=mid.get)
    if low[order[0]] > WINDOW_LOW_HZ or high[order[-1]] < WINDOW_HIGH_HZ:
        raise spice.SimulationFailed("the measured bands do not cover 2.34 to 2.46 GHz")
    overlaps = [100 * (high[lower] - low[upper]) / (mid[upper] - mid[lower])
                for lower, upper in zip(order, order[1:])
                if high[upper] >= WINDOW_LOW_HZ and low[lower] <= WINDOW_HIGH_HZ]
    spice.figure("overlap_pct", min(overlaps))

    # Gains and temperature drift at the band nearest 2.40 GHz
    band = min(near, key=lambda code: abs(mid[code] - TARGET_HZ))
    inner = [volts for volts in COARSE_VOLTS if volts not in (COARSE_LOW, COARSE_MID, COARSE_HIGH)]
    extra = [(band, FINE_MID - FINE_STEP, COARSE_MID), (band, FINE_MID + FINE_STEP, COARSE_MID)]
    extra += [(band, FINE_MID, volts) for volts in inner]
    extra += [(band, FINE_MID, COARSE_MID, -40), (band, FINE_MID, COARSE_MID, 125),
              (band, FINE_MID, COARSE_MID, 125, 0.0, HOT_COIL_Q)]
    found = [point["frequency_hz"] for point in sweep(extra, "gain")]
    coarse_hz = {COARSE_LOW: low[band], COARSE_MID: mid[band], COARSE_HIGH: high[band]}
    coarse_hz.update(zip(inner, found[2:2 + len(inner)]))
    slopes = np.diff([coarse_hz[volts] for volts in COARSE_VOLTS]) / np.diff(COARSE_VOLTS)
    spice.figure("centre_band", band)
    spice.figure("kvf_mhz_v", (found[1] - found[0]) / (2 * FINE_STEP) / 1e6)
    spice.figure("kvc_mhz_v_low", slopes.min() / 1e6)
    spice.figure("kvc_mhz_v_high", slopes.max() / 1e6)

    # Tank and supply at the centre band, vtune at mid-range
    rank = order.index(band)
    centre = centres[band]
    spice.figure("amplitude_v", centre["amplitude_v"])
    spice.figure("current_ma", centre["current_a"] * 1e3)
    spice.figure("buffer_ma", centre["buffer_a"] * 1e3)

    # Either side of the preset, the coarse range must hold 0.6 step plus the drift over temperature.
    neighbours = [mid[order[index]] for index in (rank - 1, rank + 1) if 0 <= index < len(order)]
    local_step = np.mean([abs(mid[band] - hz) for hz in neighbours])
    cold, hot, hot_coil = found[-3:]
    margins = coarse_margins(low[band], mid[band], high[band], local_step, cold, hot, hot_coil)
    spice.figure("band_step_mhz", local_step / 1e6)
    spice.figure("coarse_side_mhz", margins["side"] / 1e6)
    spice.figure("drift_mhz", margins["drift"] / 1e6)
    spice.figure("coarse_margin_mhz", margins["margin"] / 1e6)
    spice.figure("drift_hot_coil_mhz", margins["drift_hot_coil"] / 1e6)
    spice.figure("coarse_margin_hot_coil_mhz", margins["margin_hot_coil"] / 1e6)

    # Gate filter: settling from a gate at vdd with the switch closed, then the step at its opening
    preset = blocks.preset_step(band, centre["frequency_hz"])
    spice.figure("preset_settle_us", preset["settle_s"] * 1e6)
    spice.figure("preset_gate_step_mv", preset["gate_step_v"] * 1e3)
    spice.figure("preset_tail_step_ua", preset["tail_step_a"] * 1e6)
    spice.figure("tail_khz_per_ua", preset["hz_per_a"] * 1e-9)
    spice.figure("preset_step_khz", preset["step_hz"] / 1e3)
    print(f"total: {blocks.sweep_seconds:.1f} CPU s", file=sys.stderr)


if __name__ == "__main__":
    spice.bench_main(main, "vco")
