# turret-synth: fractional-N fabric clock synthesiser on SKY130

turret-synth makes the 2.34 to 2.46 GHz fabric clock of a network-switch die from a 100 MHz reference. It is a fractional-N PLL on SKY130 (sky130A) that runs from 1.8 V ±5 % over -40 to 125 °C and carries its own 1.5 V regulator for the charge pumps. The loop uses the linearised charge pump with offset current of Kucharski and Herzel ("Charge pump design in 130 nm SiGe BiCMOS technology for low-noise fractional-N PLLs", Advances in Radio Science, 2015, section 2) in a dual-path loop. One PFD drives a fine pump into a passive filter held near mid-rail and a coarse pump at a tenth of the current into a 150 pF MIM capacitor. A constant offset current makes the loop settle with fb leading the reference by about 54°, so only the DN switch acts in lock and the detector stays far from its dead zone. A third-order MASH modulator clocked by the divider output sets the ratio between 20 and 28 for words of 23.4 to 24.6.

```
 ref ─►┌─────┐ up,dn ┌─────────────┐ cp  ┌───────────────┐ vtune_f ┌──────────────┐ outp,outn ┌─────────┐ clk ┌────────┐
       │ pfd ├──────►│ cp_pair     ├────►│ filter_fine   ├────────►│ vco + coil   ├──────────►│ vco_buf ├────►│ outbuf ├─► clk_out
 fb ──►│     │       │ (drawn)     │     └───────────────┘         │ band[3:0]    │           └────┬────┘     └────────┘
       └─────┘       │ fine pump   │ cpc ┌───────────────┐         │              │                │
          ▲          │ coarse pump ├────►│ filter_coarse ├────────►│ vtune_c      │                ▼
          │          └─────────────┘     └───────────────┘         └──────────────┘   ┌──────────────────────────┐
          │   ┌────────┐ trip ┌──────────────────────────────────┐                    │ divider: div23_tspc      │
          │   │ sensor ├─────►│ pll_ctrl: sequencer, band search │───── p[3:0] ──────►│ + 3 x div23 (16 to 31)   │
          │   └────────┘      │ lock, trim, registers, mash111   │                    └────────────┬─────────────┘
          │                   └──────────────────────────────────┘                                 │
          │   ldo: vdd ─► vcp 1.5 V (pumps, pfd, filters, bias, sensor)                            │
          └──────────────────────────────────────────────── fb ◄───────────────────────────────────┘
```

## Ports

| port | direction | domain | range |
|---|---|---|---|
| vdd, vss | supply | | 1.71 to 1.89 V |
| vbg | input | analog | 1.2 V from the chip's bandgap |
| ref | input | ref | 100 MHz CMOS |
| clk_out | output | VCO | 2.34 to 2.46 GHz into the fabric spine (0.2 pF, 150 Ω, 0.8 pF) |
| rst_n | input | ref | asynchronous assert, synchronous release |
| psel, penable, pwrite, paddr[4:0], pwdata[31:0] | input | ref | register bus |
| prdata[31:0] | output | ref | register bus |
| lock, cal_fail, search_fail | output | ref | status |

## Blocks

| block | file | function |
|---|---|---|
| ldo | `spice/ldo.spice` | 1.5 V pump rail vcp from vdd, PMOS pass device and one-stage amplifier |
| bias | `spice/bias.spice` | vbg over a res_high_po resistor, mirrored to the pumps, sensor and VCO |
| pfd | `spice/pfd.spice` | two kit flip-flops reset through one a21oi, held in reset while en is low |
| cp_pair | `spice/cp_pair.spice`, `layout/cp_pair.py` | the drawn pump pair: fine pump (1 mA DN and UP sources, each steered between cp and a dump node held at cp, 150 µA cascoded offset with 4-bit trim), coarse pump (the same at a tenth, dump node held at cpc) and their shared trim decode |
| filter_fine | `spice/filter_fine.spice` | 10 kΩ divider to mid-rail, C1 6 pF, R2 16 kΩ, C2 1 pF |
| filter_coarse | `spice/filter_coarse.spice` | Cc 150 pF and the preset switch |
| coil | `spice/coil.spice` | 2 nH pi model with Q = 10 |
| vco | `spice/vco.spice` | NMOS cross-coupled pair, seven fine varactor slices, coarse varactor, 4-bit bank |
| vco_buf | `spice/vco_buf.spice` | AC-coupled self-biased inverters |
| div23_tspc, div23 | `spice/div23_tspc.spice`, `spice/div23.spice` | 2/3 cells, TSPC first, chained in `spice/divider.spice` for 16 to 31 |
| outbuf | `spice/outbuf.spice` | tapered inverters into the spine |
| sensor | `spice/sensor.spice` | averages DN - UP and compares it with a tap on the reference edge |
| pll_ctrl | `rtl/pll_ctrl.sv` | sequencer, band search, lock detect, offset trim, registers, word handshake and mash111 |

## Results

Every figure below comes from the schematic (no block is drawn yet) or from the model, as its bench column says, and from the CI run of `signoff run signoff/pll.toml` on a clean clone of commit ce77cf7, whose circuits, logic, benches and model are those of this revision. The benches run at the specification's corners: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low). The verdict of that run was SIGNOFF OPEN, with the jitter row and the three flow rows failing and on the pending list.

### Specification rows

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| band_low: lowest band, vtune_c 0.3 V (GHz) | at most 2.34 | 2.196 | 2.090 | 2.306 | vco (schematic) | met |
| band_high: highest band, vtune_c 1.2 V (GHz) | at least 2.46 | 2.639 | 2.528 | 2.741 | vco (schematic) | met |
| band_overlap: adjacent bands over 2.34 to 2.46 GHz (% of a step) | at least 30 | 128.0 | 94.8 | 135.0 | vco (schematic) | met |
| ref_spur (dBc) | at most -40 | -57.6 | -62.5 | -53.1 | pump (schematic) | met |
| pump_linearity: 18° to 90°, worst sweep (% of span) | at most 1 | 0.21 | 0.37 | 0.44 | pump (schematic) | met |
| psrr: vdd to the fine-pump output, up to 1 MHz (dB) | at least 26 at ss | | 31.8 | | supply (schematic) | met |
| lock_typical and lock | 1 | 1 | 1 | 1 | loop (schematic) | met |
| static_phase, after trim (deg) | 48 to 60 | 54.3 | 51.1 | 53.2 | loop (schematic) | met |
| static_phase_untrimmed, code 8 (deg) | reported | 54.3 | 53.0 | 55.2 | loop (schematic) | reported |
| static_phase_mismatch, 8 samples at tt (deg) | 48 to 60 | 51.5 to 54.8 | | | trim (schematic) | met |
| power from vdd, regulator and output buffer included (mW) | at most 90 at tt | 25.8 | 21.4 | 31.2 | loop (schematic) | met |
| model_agreement (% of the step) | at most 20 | 16.8 | 19.0 | 18.9 | loop (schematic and model) | met |
| bandwidth, worst of N 23.4 and 24.6 and both ends of K_vc (MHz) | 0.7 to 1.3 | 0.91 | 0.84 | 0.92 | model | met |
| phase_margin, same cases (deg) | at least 55 | 65.6 | 62.9 | 68.7 | model | met |
| jitter, 10 kHz to 50 MHz (ps) | at most 1.5 at tt | | | | model and budget | not built |
| cold_start, band search included (µs) | at most 50, stretch | 43.2 | 43.2 | 43.2 | model | met |
| frac_spur at a word of 24 + 1/64 (dBc) | at most -55, stretch | -50.3 | -53.8 | -47.9 | model | missed |
| area | reported | | | | | not built |
| logic_bench: failed checks of 88 | 0 | 0 | | | logic (model) | met |
| logic_reset: unknown outputs after reset | 0 | 0 | | | logic (Icarus) | met |
| flow_setup, flow_hold, flow_violations | | | | | flow | not built |

The trim logic chose code 8, 7 and 7 at tt, ss and ff, and codes 6 to 8 over the mismatch samples, with cal_fail low everywhere. The closed-loop trim with every decision taken by the transistor sensor is recorded under the trim below. The model agreement is the worse of two comparisons: the settling run's recovery from its 20° start (16.8, 19.0 and 16.2 %) and the ten-cycle runs' half difference of the fine node (14.4, 11.9 and 18.9 %). The transistors recover more slowly than the model, with no overshoot. Cold start takes the same 43.2 µs at every corner, because the sequencer's fixed counts set it and pull-in ends within the first lock window. The fractional spur comes from the modulator's periodic sequence with dither off, its reset value. With dither on it was -64.7 dBc at tt in a model run outside CI.

![Settling run at tt](doc/lock_tt.png)

The settling run at tt of that CI run (schematic pump path, oscillator and divider fitted to their benches), with the model's recovery from the same start dashed.

### Own rows

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| divider_count: ratios 20 to 28, 16, 31 and 23 to 24, bits 2.0 ns after fb | 1 | 1 | 1 | 1 | divider (schematic) |
| divider_overshoot: any divider node beyond the rails (V) | at most 0.3 | 0.262 | 0.245 | 0.267 | divider (schematic) |
| coarse_margin: shorter coarse side less 0.6 step and the fixed-band drift (MHz) | at least 0 | 11.3 | 3.8 | 8.4 | vco (schematic) |
| sensor_low, sensor_search, sensor_high: trip from ideal DN and UP (deg) | 52 to 54, 58 to 60, 64 to 66 | 53.1, 59.1, 64.9 | 53.3, 59.1, 64.7 | 53.1, 59.2, 64.8 | sensor (schematic) |

The sensor's taps sit 5° above 13.3, 15 and 16.7 % of the period, because on the die the PFD's up output, loaded by the pump switches, rises later than dn, and the sensor sees the phase plus 3.2 to 5.0°. The trim bench converts the trips to the die's phase with the skew that it measures, and the search tap then trips at 53.1 to 55.9° over the samples.

### Other figures

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| K_vf (MHz/V): vco bench, model at 23.4 and 24.6, loop core | 32.5, 30.1 and 34.1, 31.3 | 29.5, 28.1 and 31.1, 29.0 | 32.2, 30.0 and 33.7, 30.3 | vco, model, loop |
| K_vc over 0.3 to 1.2 V (MHz/V) | 57 to 83 | 45 to 83 | 41 to 80 | vco |
| tank swing, peak differential (V) and VCO current (mA) | 1.04, 6.05 | 0.87, 5.10 | 1.21, 7.18 | vco |
| band step (MHz) | 26.1 | 29.3 | 22.7 | vco |
| pump gain, fine and coarse (µA/rad) | 144, 15.0 | 121, 12.9 | 171, 17.5 | model |
| fitted filter: R_th, C1, R2, C2 with loads, Cc | 5.0 kΩ, 6.0 pF, 16.6 kΩ, 1.22 pF, 151 pF | 5.9 kΩ, 6.8 pF, 20.1 kΩ, 1.26 pF, 169 pF | 4.2 kΩ, 5.3 pF, 13.6 kΩ, 1.20 pF, 134 pF | model |
| pump zero-current phase, fine and coarse at 0.75 V (deg) | 54.9, 54.1 | 55.9, 54.9 | 54.7, 54.4 | pump |
| ripple on vtune_f at 100 MHz (mV) | 7.4 | 4.5 | 12.8 | pump |
| regulator: rejection to vcp, dropout, quiescent | | 28.7 dB, 79 mV, 80 µA | | supply |
| divider and output buffer current (mA) | 0.37, 4.62 | 0.41, 4.46 | 0.43, 5.38 | divider |
| settling run, 150 cycles: corrected phase over the last 50 (deg) | 53.5 ± 0.2 | 54.0 ± 0.1 | 53.2 ± 0.2 | loop |
| transistor VCO against the fitted model (ppm) | +203 | -747 | +875 | loop |
| ten-cycle runs: start error (ppm) | 0.0 | -47.0 | +61.3 | loop |
| ten-cycle runs: (late - early) / 2 and (early + late) / 2 of the fine node, drift predicted (mV) | 76.7, -0.3, 0.0 | 72.4, +1.3, +0.7 | 74.9, -2.8, -1.3 | loop |
| trim code, trim gain (deg a code) | 8, 1.94 | 7, 1.89 | 7, 1.96 | loop |

The ten-cycle runs start from the settling run's own node voltages at the moment of the lock cycle that maps onto en rising, with vtune_c corrected from the transistor VCO's frequency measured in a first pass. The ff runs start 61 ppm off, over the aim of 50 ppm, because the first pass runs at a vtune_c 31 mV away from the runs', and the common part of their fine-node moves (-2.8 mV) is still within 1.5 mV of the predicted drift.

![Tuning curves at tt](doc/tuning_tt.png)

Tuning curves of the transistor VCO at tt (vco bench cells, schematic), redrawn by `make plots` after that CI run.

### Trim over mismatch

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| untrimmed, code 8 (deg) | 55.6 | 56.1 | 53.6 | 56.2 | 54.3 | 55.7 | 55.2 | 55.4 |
| search-tap trip on the die (deg) | 53.3 | 55.9 | 55.3 | 55.8 | 54.4 | 54.1 | 53.1 | 54.8 |
| trim code | 6 | 7 | 8 | 7 | 8 | 7 | 6 | 7 |
| static phase after trim (deg) | 51.7 | 54.8 | 53.2 | 54.8 | 53.7 | 54.6 | 51.5 | 54.2 |

Each sample is a fixed-seed mismatch draw at tt (trim bench, schematic, 325 to 353 CPU s a sample). The successive approximation keeps the highest code at or below the search tap's trip, so the trimmed phase lands up to one step (1.9°) under the trip.

The closed-loop trim (the step that `make trim-closed` runs, `python3 bench/trim.py --closed` on a trim bench sample, outside CI) was run once on sample 7 of that run, the lowest above: pumps, filters, PFD and sensor on transistors with the sample's mismatch and offset_trim in co-simulation. It took the codes 8, 4, 6 and 7, passed both verify decisions and kept code 7 with cal_fail low, and the static phase at code 7 is 54.5°. The trim bench chose code 6 (51.5°) for the same sample, one step lower, so the bench's ramped trip figures err on the low side of the closed decisions by up to one step. It took 2981 CPU s.

### CPU

The CI run took 38.8 minutes of wall time and 221 CPU minutes on 8 cores. The loop bench took 2071, 1768 and 2466 CPU s at tt, ss and ff (fit 148 to 222, settling run 247 to 275, first pass 130 to 225, model and trim beside the settling run 417 to 458, early and late runs 386 to 655 each), the trim bench 2736 CPU s for its 8 samples, the vco bench 654, 607 and 747 s, the pump bench 368, 367 and 376 s, the sensor bench 195, 192 and 214 s, the model bench 131, 129 and 140 s, the divider bench 92, 74 and 84 s, the supply bench 68 s and the logic bench 57 s. The three planted faults took 216 s of wall time.

Rows not yet met or not yet built are listed in `signoff/pending` with their reasons, and CI prints that list.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines and in CI. It judges every row of the specification from `signoff/pll.toml`, which includes the locked limits in `signoff/pll.limits.toml`, and the lock also holds `signoff/cp_pair.limits.toml` for the drawn pump pair. The last line of a run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. `.ci/run` builds everything, runs `make check`, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

## Use

The two commands to run are:

- `make check`: the pytest tests of the bench measurements and models, the modulator's testbench, the lock-detect and trim testbench, synthesis of the logic with Yosys (no latch, no warning), the reset test and the model's assertions (`make model`).
- `make loop` (or `make loop CORNER=ss`): the loop bench at one corner. The settling run keeps the regulator, bias, PFD, pumps and filters as transistors with the oscillator and divider fitted to their own benches at that corner. The trim figures and the model's parameters are measured beside it, and two ten-cycle runs of the whole core on transistors then start in lock, 10° early and 10° late, at the trim code that the logic chooses.

Both install the Python packages that they use. `make bench BLOCK=cp CORNER=ff` runs one block bench: cp (the pump bench), ldo (the supply bench), div (the divider bench), pair (the extracted pump pair alone), or any bench's own name (vco, pump, divider, supply, sensor, loop, model, trim, logic). `make model` runs the real-number model with its assertions, `make trim-closed` runs the trim with every decision taken by the transistor sensor (outside CI, about 50 CPU minutes), and `make plots` redraws `doc/tuning_tt.png` and `doc/lock_tt.png`. `make gds` draws the pump pair into `build/cp_pair.gds` with `$PYTHON_EXE` (a Python with the klayout module), and `make layout` then runs `signoff run signoff/cp_pair.toml` (DRC, LVS, extraction and the pair bench). `make crossings` runs the pump and loop benches on the extracted pair and the vco bench with the coil's Q at 7.5 at the crossings of `bench/crossings.py`, outside CI. The targets budget, flow and datasheet are not built yet and say so.

## Registers

| address | name | fields |
|---|---|---|
| 0x00 | control | 0 enable (resets to 1), 1 dither, 2 band_override, 3 trim_override, 4 restart (pulse) |
| 0x04 | divide | 24:20 nint, 19:0 frac; words outside 23.4 to 24.6 are refused (resets to 24.0) |
| 0x08 | band | 3:0 override value, 11:8 band in use |
| 0x0c | trim | 3:0 override value, 11:8 code in use |
| 0x10 | status | 3:0 state, 4 lock, 5 cal_fail, 6 search_fail, 7 word_error, 15:8 loss-of-lock count |

The states are idle 0, wait 1, search 2, locking 3, trim 4, track 5 and failed 6. A refused word sets word_error, keeps the word in use and leaves the loop locked, and the next accepted word clears it. A new word starts a new search once its handshake into the fb domain completes. A search that fails, or a second lock timeout 100 µs after release, ends in the failed state with search_fail set, en low and preset high, until a restart, a new word, an enable toggle or a reset.

## Files

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, plus the parents `divider`, `pump_path` and `pll_core` |
| `layout/` | `cp_pair.py`, the klayout.db script that draws the pump pair from its schematic's devices |
| `rtl/` | the control logic, one module a file, with the modulator `mash111.sv` |
| `flow/` | `synth.ys`, the Yosys synthesis of the logic to sky130_fd_sc_hd |
| `model/` | `loop.py`, the linear loop, and `rnm/` with `rnm.py`, the real-number model around the real logic |
| `bench/` | bench scripts run by `signoff`, their measurement code (`measure.py`, `spice.py`, `blocks.py`) and the co-simulation tops in `bench/cosim/` |
| `tests/` | pytest tests, the logic testbenches, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the configurations (`pll.toml` for the loop, `cp_pair.toml` for the drawn pair), the locked limits and the pending list |
| `doc/` | the design review table, the design failures, the crossing runs and the plots |
