# Crossings

signoff's corners move the passives with the transistors: ss runs at 1.71 V and 125 °C with resistors and capacitors high, ff at 1.89 V and -40 °C with them low. The specification's ranges also allow the crossings, which we run once outside CI with `bench/crossings.py` (`make crossings`):

| crossing | transistors | temperature | vdd | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | -40 °C | 1.71 V | low |
| ff_hot | ff | 125 °C | 1.71 V | high |
| ss_hot | ss | 125 °C | 1.71 V | high (signoff's ss corner, used for the hot coil only) |

The runner writes a model header in the form of signoff's, takes the bench's cells as `signoff/pll.toml` lists them, the pump pair from its Magic extraction (`signoff extract signoff/cp_pair.toml cp_pair`), and gives ngspice signoff's start-up lines. A figure here is a crossing figure and never stands in for a signoff one. The pump, loop, supply and sensor runs below are on the extracted pump pair of commit e52538e with the other blocks as schematics. The vco runs are schematic, with the coil's q set to 7.5.

## Pump bench

| figure | tt (CI) | ss (CI) | ff (CI) | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pump_linearity, worst sweep (% of span) | 0.09 | 0.31 | 0.16 | 0.22 | 0.43 |
| ref_spur (dBc) | -57.0 | -61.6 | -52.7 | -53.0 | -60.0 |
| zero-current phase, fine and coarse at 0.75 V, code 8 (deg) | 51.2, 50.1 | 51.3, 51.9 | 52.1, 49.3 | 46.1, 43.1 | 53.9, 56.1 |
| coarse gain (µA/deg) | 0.263 | 0.227 | 0.307 | 0.306 | 0.231 |
| ripple on vtune_f at 100 MHz (mV) | 7.9 | 5.1 | 13.3 | 14.8 | 5.0 |

The CI columns come from the CI run of commit 527d555 on a clean clone, whose circuits and benches are those of the crossing runs.

Both rows hold with margin. The slow, cold die has the lowest untrimmed static phase (43°), which the trim must lift by six codes.

## Loop bench

| figure | ss_cold | ff_hot |
|---|---|---|
| lock | 1 | 1 |
| static phase after trim (deg) | 48.4 | 54.7 |
| untrimmed, code 8 (deg) | 43.2 | 56.3 |
| trim code, trim gain (deg a code) | 11, 1.73 | 7, 1.53 |
| PFD skew seen by the sensor (deg) | 14.2 | 7.7 |
| power (mW) | 24.8 | 21.5 |
| model agreement (%) | 18.4 | 12.3 |
| band in use, vtune_c in lock (V) | 15, 0.33 | 4, 0.67 |
| ten-cycle start error (ppm) | -103 | -61 |
| (early + late) / 2 of the fine node, drift predicted (mV) | +16.3, +2.4 | -0.3, +1.0 |
| CPU (s) | 2505 | 2574 |

Both crossings lock and meet the static-phase row. At ss_cold the trimmed phase is only 0.4° inside it, because the sensor sees DN - UP with 14.2° of PFD skew there, against 7.5 to 8.9° at the three signoff corners. The sensor's taps sit 8.5° above the die's targets, so the search tap trips on the die at about 48.3° and the trim stops at code 11 instead of about 14. No mismatch sample was run at the crossing. These loop runs predate the sensor on the PFD's flip-flop outputs, whose trim runs follow below.

The ss_cold ten-cycle runs start 103 ppm off, over the aim of 50 ppm, and the common part of their fine-node moves (+16.3 mV) is well above the 2.4 mV that the start error predicts. The sign and count checks still pass.

The first ss_cold loop run failed: the coarse pump's zero at code 15 lay below the sweep window that the trim steps centre on the nominal die (57 to 75°). The trim steps of the loop and trim benches now move the window to the zero of the line through a sweep that missed it, at most twice. The second run moved it once, to 45 to 63°.

## Sensor on the flip-flop outputs

The sensor now reads qu and qd, the PFD's flip-flop outputs, ahead of the drivers that the pump pair loads. Its ladder taps sit 7.75° above 48, 54 and 60° of ideal DN - UP, 0.75° lower than before. The offset in the table is the phase that the sensor's averager sees less the phase between ref and fb. qu carries the larger driver load (the upb inverter), so it rises later after ref than qd after fb, and the offset grows as the logic slows.

The trim rounds down: it keeps the largest code whose phase lies below the search tap's trip, so the trimmed phase sits up to one code (1.5 to 1.7°) below that trip. We placed the search tap to centre the two crossings on 51 to 57° after this rounding, because their offsets (9.4 and 4.9°) span more than the three signoff corners do (5.2 to 5.9°).

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| offset from the input phase at 54° (deg) | 5.74 | 5.25 | 5.92 | 9.44 | 4.90 |
| search tap trip, referred to the input phase (deg) | 55.90 | 56.32 | 55.78 | 52.63 | 56.58 |
| static phase after trim (deg) | 52.05 to 56.61 | | | 52.36 | 55.43 |
| trim code | 10 to 12 | | | 14 | 8 |
| untrimmed, code 8 (deg) | 45.4 to 51.4 | | | 42.1 | 55.1 |
| CPU (s) | 136 | 125 | 147 | 249 | 199 |

All runs in this table are on the schematic with the extracted pump pair (commit a1ebbe8, before the pump's new DN reference), outside CI:

- tt, ss and ff: the sensor bench (`signoff sim signoff/pll.toml sensor --corner X`, runs sensor_tt, sensor_ss and sensor_ff). It runs the receivers and PFD at 48, 54 and 60° for the offset and refers its ideal-source trips to the input phase with it. The sensor bench holds no pump pair, because nothing of it loads qu or qd.
- tt trim: the trim bench's 8 mismatch samples (run trim_tt). The offset over the samples is 4.19 to 7.56°, and each sample took 171 to 196 CPU s.
- ss_cold and ff_hot: `python3 bench/crossings.py /work/runs/sensor/cross trim CROSSING`, nominal dies. Offset and trip are the trim bench's own (`pfd_skew_deg` and `trip_search_deg`).

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| offset (deg) | 7.05 | 7.38 | 4.48 | 7.55 | 5.46 | 5.02 | 7.56 | 4.19 |
| trim code | 10 | 11 | 11 | 12 | 11 | 12 | 12 | 12 |
| static phase after trim (deg) | 52.32 | 52.05 | 56.61 | 53.16 | 55.75 | 56.00 | 52.05 | 55.62 |

Every sample and both crossings trim inside 51 to 57° in the trim bench.

### Loop bench at the crossings with balanced flip-flop loads

The loop and sensor benches were then run at both crossings with the pump's new DN reference and the 10.2 kΩ divider. On commit 6ede803, whose sensor is the one in the table above, the loop trimmed ss_cold to 51.62° and ff_hot to 57.30°, 0.30° over 57°, with the sensor's offset at 9.94 and 4.80°. qu drives about 16 fF more than qd at its input pins (27.0 against 11.0 fF in the kit's tt Liberty: the inv_8 for upb against the buf_2 of the dnb chain), so qu rises later after ref than qd after fb, and more so as the logic slows. The PFD now gives qd a second inv_8 with its output open, and the taps moved 5.5° down (2.3° above 48, 54 and 60° of DN - UP). The table is from that design, with `python3 bench/crossings.py OUT loop CROSSING` and `... sensor CROSSING` on the extracted pump pair and schematic other blocks, outside CI.

| figure | ss_cold | ff_hot |
|---|---|---|
| lock | 1 | 1 |
| static phase after trim (deg) | 54.76 | 56.51 |
| untrimmed, code 8 (deg) | 54.76 | 62.69 |
| trim code, trim gain (deg a code) | 8, 1.77 | 4, 1.55 |
| sensor offset from the input phase at 54° (sensor bench, deg) | 1.78 | 1.40 |
| power (mW) | 26.0 | 22.1 |
| model agreement, ten-cycle run (%) | 5.9 | 3.9 |
| band in use, vtune_c in lock (V) | 15, 0.40 | 4, 0.71 |
| ten-cycle start error (ppm) | 17 | -11 |
| CPU (s) | 1233 | 1148 |

Both crossings trim inside 51 to 57°, ss_cold with 3.76° to spare and ff_hot with 0.49°. The sensor bench at tt gives an offset of 1.33° and a search-tap trip of 54.77° of input phase. The sensor's offsets in this table were read with the taps before the 5.5° move, which does not change them.

The trim bench's 8 mismatch samples at tt on this design trim to 49.96 to 55.11° (codes 5 to 7), inside the locked 48 to 60° row, but two samples lie under 51° (49.96 and 50.50°). The flip-flops' mismatch now sets the spread: the offset over the samples runs from -0.15 to 3.81°, against 4.19 to 7.56° with the unbalanced loads. The target of 51 to 57° is set on the corners and crossings, and it is not met over mismatch at tt.

## Supply bench

| figure | ss_cold | ff_hot |
|---|---|---|
| psrr, vdd to the fine-pump output (dB) | 61.0 | 33.7 |
| regulator rejection, small signal and pulsed (dB) | 40.1, 39.6 | 27.7, 27.3 |
| vcp ripple in the pulsed run (mV) | 3.8 | 10.4 |
| dropout (mV), quiescent (µA) | 66, 114 | 67, 76 |
| load step (mV), settling (ns) | 76, 22 | 103, 72 |

Before the fine pump's dump moved off vcp, the supply bench read 26.0 dB and 52 mV of vcp ripple at ff, 125 °C and 1.71 V with the passives low (schematic). The same circuit after the change read 29.7 dB and 7.3 mV there.

## Sensor bench

| tap: own row (deg) | ss_cold | ff_hot |
|---|---|---|
| low: 55.5 to 57.5 | 57.08 | 56.64 |
| search: 61.5 to 63.5 | 63.36 | 62.28 |
| high: 67.5 to 69.5 | 69.62 | 68.00 |
| averager lag at the search tap (deg) | 1.34 | 2.46 |

The sensor is a schematic in these runs, driven by ideal DN and UP as in its bench. At ss_cold the high tap tripped 0.12° above its own row and the search tap 0.14° inside it, because the low and high taps lie 12.5° apart there against 11.7° at tt (sensor bench, tt, schematic). The trim's decisions at ss_cold are set far more by the 14.2° skew above than by this spread.

The step from the search tap to the high tap is now 1.9 units of the ladder instead of 2, which lowers the high tap by about 0.3°. Rerun once at ss_cold (`python3 bench/crossings.py OUT sensor ss_cold`, schematic sensor), the taps trip at 57.14, 63.36 and 69.32°, all inside their rows, and the sensor bench at tt reads 56.58, 62.56 and 68.08°. ff_hot was not rerun.

## Drawn oscillator core

The loop and vco benches ran once at both crossings with the oscillator core from its Magic extraction (`signoff extract signoff/vco.toml vco`) and the pump pair from its own, the other blocks as schematics, on the sources of 081abea (`python3 bench/crossings.py OUT loop CROSSING` and `... vco CROSSING`, outside CI). The vco bench's hot-coil point runs the centre band at 125 °C with the coil's Q at 7.5, so no `--coil-q` is given.

| figure, loop bench | ss_cold | ff_hot |
|---|---|---|
| lock | 1 | 1 |
| static phase after trim (deg) | 54.61 | 57.65 |
| untrimmed, code 8 (deg) | 54.61 | 63.83 |
| trim code, trim gain (deg a code) | 8, 1.77 | 4, 1.55 |
| power (mW) | 26.3 | 22.2 |
| model agreement (%) | 5.8 | 9.8 |
| band in use, vtune_c in lock (V) | 15, 0.33 | 5, 0.90 |
| ten-cycle start error (ppm) | +78 | -118 |
| (late - early) / 2 and (early + late) / 2 of the fine node, drift predicted (mV) | 92.2, -7.4, -1.6 | 78.5, -4.5, +1.5 |
| CPU (s) | 1473 | 1410 |

| figure, vco bench | ss_cold | ff_hot |
|---|---|---|
| band_low, band_high (GHz) | 2.338, 2.730 | 2.094, 2.498 |
| overlap (% of a step) | 155 | 150 |
| centre band, band step (MHz) | 13, 18.2 | 2, 25.2 |
| K_vf (MHz/V), K_vc over 0.3 to 1.2 V (MHz/V) | 25.6, 57 to 75 | 33.2, 64 to 90 |
| tank swing (V), VCO current (mA) | 1.24, 7.37 | 0.82, 5.05 |
| coarse_margin, coarse_margin_hot_coil (MHz) | 15.0, 7.3 | 18.8, 10.9 |
| tail gate step and oscillator step when preset opens (mV, kHz) | -0.40, +21.9 | -0.41, -12.9 |

Both crossings lock, and the hot coil keeps its coarse margin at both. ff_hot trims to 57.65°, inside the 48 to 60° row but 0.65° over the project's 51 to 57° target, against 56.51° with the schematic oscillator. Its untrimmed phase rose from 62.7 to 63.8°, and the trim chose code 4. ss_cold is the one case that needs band 15 at the bottom of its coarse range: band_low reaches 2.338 GHz, 2 MHz under 2.34 GHz, and the loop holds 23.4 with vtune_c at 0.33 V. The signoff corners' coverage row (at least 20 MHz below 2.34 GHz, tank bench) is met at tt, ss and ff, but at this crossing the bands would cover a word of 23.4 with only 2 MHz to spare.

### Other words and starts

The loop bench ran once more on patched copies of 081abea whose bench/loop.py takes another word, start error or dither (not committed), with the drawn oscillator core, outside CI. CI runs 23.4 with dither on and a +20° start.

| run | word, dither, start | lock, counts, signs | static phase after trim (deg), code | model agreement (%) | band, vtune_c in lock (V) | start error (ppm) |
|---|---|---|---|---|---|---|
| tt | 24.5, on, -15° | 1, 1, 1 | 52.27, 6 | 4.66 | 5, 0.81 | +33 |
| ff_hot | 24.6, on, +20° | 1, 1, 1 | 57.66, 4 | 9.94 | 0, 0.81 | -131 |
| ff_hot | 23.9, on, -20° | 1, 1, 1 | 58.31, 4 | 6.50 | 3, 0.89 | -192 |
| ss_cold | 24.2, off, -20° | 1, 1, 1 | 55.34, 8 | 6.78 | 12, 0.79 | +12 |
| ss_cold | 24.6, on, +15° | 1, 1, 1 | 54.07, 8 | 6.86 | 10, 0.77 | -78 |

Every run locks, counts right and corrects with the right sign, and every static phase lies inside the 48 to 60° row. ff_hot trims to 57.66 to 58.31° on every word tried, over the project's 51 to 57° target, as it did at 23.4 (57.65°).

## Oscillator with the coil's Q at 7.5

The coil's Q falls as it heats, so the case that matters is a die calibrated cold at Q = 10 that then runs hot at Q = 7.5. The vco bench measures it at every corner. It runs the centre band at mid-range tuning at 125 °C with the coil's `q` at 7.5 and compares it with the same band at -40 °C and Q = 10. The own row coarse_margin_hot_coil in `signoff/pll.toml` asks for at least 0 MHz at every corner.

| figure, vco bench | tt | ss | ff |
|---|---|---|---|
| centre band at -40 °C and Q = 10 (MHz) | 2396.1 | 2409.3 | 2399.1 |
| the same band at 125 °C, Q = 10 and Q = 7.5 (MHz) | 2394.0, 2386.2 | 2406.3, 2397.5 | 2398.3, 2393.5 |
| drift_hot_coil (MHz) | 9.9 | 11.8 | 5.5 |
| shorter coarse side, band step (MHz) | 33.7, 25.6 | 36.3, 29.9 | 28.0, 22.2 |
| coarse_margin_hot_coil (MHz) | 8.4 | 6.5 | 9.1 |

These are runs of the four-slice coarse varactor (commit 08c717f, `signoff sim` outside CI). The coil's series loss alone lowers the resonance by 1/(2 Q²), 9.3 MHz between Q = 10 and 7.5, and the smaller swing gives back 0.6 MHz of it at ss, 1.4 at tt and 4.5 at ff. The three-slice varactor had 25.4 MHz above the preset at ss and missed by 3.8 MHz in the same bench. The 5.6 MHz short that was reported before came from the runs of ce77cf7.

The runs below put Q = 7.5 on every point of the bench (`python3 bench/crossings.py OUT vco ss_cold,ss_hot --coil-q 7.5`, schematic, commit 08c717f), so their drift is taken at Q = 7.5 at both temperatures.

| figure | ss_cold | ss_hot |
|---|---|---|
| band_low, band_high (GHz) | 2.300, 2.759 | 2.052, 2.500 |
| overlap (% of a step) | 188 | 154 |
| centre band, band step (MHz) | 12, 22.4 | 2, 29.8 |
| tank swing (V), VCO current (mA) | 1.00, 7.18 | 0.64, 5.05 |
| drift over -40 to 125 °C at Q = 7.5 (MHz) | 6.2 | 4.7 |
| coarse_margin at Q = 7.5 (MHz) | 12.6 | 15.1 |

Band 15 at ss_hot still starts with the coil at Q = 7.5, with 0.35 V of tank swing at vtune_c = 0.3 V.

## Oscillator with the gate filter

The oscillator's 1 MΩ gate filter with its preset switch ran once at ss_cold with the coil at Q = 10 (`python3 bench/crossings.py OUT vco ss_cold`, schematic, commit bf86b89, whose oscillator is that of this revision). The slow, cold die at 1.71 V gives the switch its least gate drive.

| figure | ss_cold |
|---|---|
| band_low, band_high (GHz) | 2.335, 2.781 |
| overlap (% of a step) | 128 |
| coarse_margin (MHz) | 9.85 |
| VCO current (mA) | 7.19 |
| gate settled with the switch closed (µs) | 1.13 |
| VCO step when the switch opens (kHz) | -8.3 |

The gate settles within 1 mV well before the 2.5 µs that the settling run allows, against 1.93 µs at ss (vco bench). band_low is 5.3 MHz inside its row.

## Earlier runs

In the previous step the divider bench ran at ss, -40 °C, 1.71 V and at ff, 125 °C, 1.71 V with the passives at the transistors' extreme. It counted right at both, with 0.258 and 0.251 V of overshoot beyond the rails.
