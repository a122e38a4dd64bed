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

The figures below come from the CI run of `.ci/run` on a clean clone of commit 527d555, whose circuits, logic, benches and model are those of this revision, unless a row names another run. The pump pair is simulated from its Magic extraction (capacitance only) in every bench that holds it (pump, supply, trim, model and loop), and the other blocks from their schematics. Model figures come from the model with its parameters measured on those netlists. The benches run at the specification's corners: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low).

That run ended SIGNOFF PASS for `signoff/cp_pair.toml` and SIGNOFF FAIL for `signoff/pll.toml`. The model bench at all three corners and the supply bench at ss ran past their time-outs of 18 and 30 minutes while the loop and trim benches loaded the machine, so bandwidth, phase margin and psrr gave no value there, and the planted fault on the bandwidth row could not be judged. Run alone, the model bench takes about 3 CPU minutes a corner. The time-outs are now longer, and the model and psrr figures below come from the model bench and the supply bench run alone on the same netlists (`signoff sim`, outside CI). Every other row passed, and jitter and the three flow rows failed as listed in `signoff/pending`.

### Specification rows

<!-- datasheet rows: generated by make datasheet -->
| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| band_low: lowest band, vtune_c 0.3 V (GHz) | at most 2.34 | 2.196 | 2.090 | 2.306 | vco (schematic) | met |
| band_high: highest band, vtune_c 1.2 V (GHz) | at least 2.46 | 2.639 | 2.528 | 2.741 | vco (schematic) | met |
| band_overlap: adjacent bands over 2.34 to 2.46 GHz (% of a step) | at least 30 | 128.0 | 94.8 | 135.0 | vco (schematic) | met |
| ref_spur (dBc) | at most -40 | -57.0 | -61.6 | -52.7 | pump (extracted pair) | met |
| pump_linearity: 18° to 90°, worst sweep (% of span) | at most 1 | 0.09 | 0.31 | 0.16 | pump (extracted pair) | met |
| pair_linearity: the pair alone (% of span) | at most 1 | 0.08 | 0.06 | 0.13 | pair (extracted pair), `signoff/cp_pair.toml` | met |
| psrr: vdd to the fine-pump output, up to 1 MHz (dB) | at least 26 at ss | | 38.8 | | supply (extracted pair), run alone | met |
| lock_typical and lock | 1 | 1 | 1 | 1 | loop (extracted pair) | met |
| static_phase, after trim (deg) | 48 to 60 | 54.1 | 52.9 | 52.2 | loop (extracted pair) | met |
| static_phase_untrimmed, code 8 (deg) | reported | 50.5 | 51.1 | 48.6 | loop (extracted pair) | reported |
| static_phase_mismatch, 8 samples at tt (deg) | 48 to 60 | 51.4 to 55.1 | | | trim (extracted pair) | met |
| power from vdd, regulator and output buffer included (mW) | at most 90 at tt | 24.9 | 20.8 | 29.8 | loop (extracted pair) | met |
| model_agreement (% of the step) | at most 20 | 15.1 | 12.9 | 18.7 | loop (extracted pair and model) | met |
| bandwidth, worst of N 23.4 and 24.6 and both ends of K_vc (MHz) | 0.7 to 1.3 | 0.96 | 0.89 | 0.96 | model, run alone | met |
| phase_margin, same cases (deg) | at least 55 | 64.8 | 61.7 | 68.3 | model, run alone | met |
| jitter, 10 kHz to 50 MHz (ps) | at most 1.5 at tt | | | | model and budget | not built |
| cold_start, band search included (µs) | at most 50, stretch | 43.2 | 43.2 | 43.2 | model, run alone | met |
| frac_spur at a word of 24 + 1/64 (dBc) | at most -55, stretch | -49.8 | -53.2 | -47.5 | model, run alone | missed |
| area | reported | | | | | not built |
| logic_bench: failed checks of 88 | 0 | 0 | | | logic (model) | met |
| logic_reset: unknown outputs after reset | 0 | 0 | | | logic (Icarus) | met |
| flow_setup, flow_hold, flow_violations | | | | | flow | not built |
<!-- end of datasheet rows -->

The trim logic chose codes 10, 9 and 10 at tt, ss and ff, and codes 9 to 11 over the mismatch samples, with cal_fail low everywhere. The untrimmed phase now sits at 48.6 to 51.1°, lower than the 54° of the previous revision, because the reference and the offset legs of each pump are now drawn as fingers of one width (see the failure note on model bins), and the trim lifts it by one to two codes. The model agreement is the worse of the settling run's recovery from its start and the ten-cycle runs' half difference of the fine node. The fractional spur comes from the modulator's periodic sequence with dither off, its reset value.

![Settling run at tt](doc/lock_tt.png)

The settling run at tt of the CI run of ce77cf7 (schematic pump path, oscillator and divider fitted to their benches), with the model's recovery from the same start dashed. It has not been redrawn for the extracted pair.

### Drawn pump pair

| figure | value | run |
|---|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no violation | CI, `signoff/cp_pair.toml` |
| LVS, netgen | match, 108 devices and 15 ports | CI |
| area | 192.6 x 206.7 µm, 39800 µm² | CI |
| wiring capacitance, all nets | 4328 fF | CI |
| wiring capacitance on up, upb, dn, dnb | 49.7, 44.8, 33.4, 42.2 fF | extracted netlist, summed by net |
| wiring capacitance on cp, cpc | 88.6, 134.2 fF | extracted netlist, summed by net |
| planted layout fault (a missing via on the fine DN source's gate) | caught by lvs | CI |

![Pump pair layout](doc/cp_pair_layout.png)

The pair is drawn by `layout/cp_pair.py` from the devices of `spice/cp_pair.spice`. The MIM capacitors of the two dump nodes, the coarse cascode bias and the Miller capacitors fill the lower half. Each pump's offset legs are drawn as unit fingers in one mirror-symmetric row around the unit leg at the centre, with the reference MPD split on both sides. In the fine pump MPN closes the same row, and in the coarse pump the rest of MPD and MPN fill a row above and a row below, all centred on one axis. Each DN source's reference MND is interleaved symmetrically among MDN's fingers in one diffusion.

| figure, tt | schematic pair | extracted pair |
|---|---|---|
| pump_linearity (%) and ref_spur (dBc), pump bench | 0.10, -57.0 | 0.09, -57.0 |
| zero-current phase, fine and coarse at 0.75 V, code 8 (deg) | 51.7, 51.9 | 51.2, 50.1 |
| static phase after trim and at code 8 (deg), loop bench | 56.1, 52.5 | 54.1, 50.5 |
| power (mW) and model agreement (%), loop bench | 24.8, 15.0 | 24.9, 15.1 |
| PFD skew seen by the sensor (deg) | 6.6 | 8.2 |
| loop bench CPU (s) | 1585 | 2481 |

The schematic column comes from runs of the pump and loop benches with `--schematic` outside CI, the extracted column from the same benches run alone on the extraction. The extraction adds 4.3 pF of wiring, and splits every finger into its own device (509 devices in place of 108), so each bench that holds the pair takes 1.5 to 7 times the CPU.

### Sensor taps

The sensor's taps sit 8.5° above 13.3, 15 and 16.7 % of the period. With the PFD's outputs loaded by the extracted pair, DN - UP at the sensor's input drivers reads the die's phase plus 7.5 to 8.9° at the three corners (8.2° at tt, 14.2° at ss and -40 °C). The trim bench converts the trips to the die's phase with the skew that it measures, and the search tap then trips at 52.6 to 55.6° over the samples.

### Other figures

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| K_vf (MHz/V): vco bench and loop core | 32.5, 30.9 | 29.5, 28.5 | 32.2, 30.4 | vco, loop |
| K_vc over 0.3 to 1.2 V (MHz/V) | 57 to 83 | 45 to 83 | 41 to 80 | vco |
| tank swing, peak differential (V) and VCO current (mA) | 1.04, 6.05 | 0.87, 5.10 | 1.21, 7.18 | vco |
| band step (MHz) | 26.1 | 29.3 | 22.7 | vco |
| pump zero-current phase, fine and coarse at 0.75 V, code 8 (deg) | 51.2, 50.1 | 51.3, 51.9 | 52.1, 49.3 | pump |
| pump gain, fine and coarse (µA/deg) | 2.74, 0.263 | 2.36, 0.227 | 3.19, 0.307 | pump |
| ripple on vtune_f at 100 MHz (mV) | 7.9 | 5.1 | 13.3 | pump |
| vcp ripple from the pulsing pump (mV) | | 8.0 | | supply (extracted pair), run alone |
| divider and output buffer current (mA) | 0.37, 4.62 | 0.41, 4.46 | 0.43, 5.38 | divider |
| settling run, 150 cycles: corrected phase over the last 50 (deg) | 49.9 ± 0.1 | 50.1 ± 0.1 | 49.8 ± 0.1 | loop |
| transistor VCO against the fitted model (ppm) | +211 | -717 | +873 | loop |
| ten-cycle runs: start error (ppm) | -1.1 | -8.1 | +65.3 | loop |
| ten-cycle runs: (late - early) / 2 and (early + late) / 2 of the fine node, drift predicted (mV) | 89.6, +1.5, 0.0 | 86.5, 0.0, +0.1 | 86.7, -2.3, -1.5 | loop |
| trim code, trim gain (deg a code) | 10, 1.79 | 9, 1.78 | 10, 1.79 | loop |

The vco and divider figures, which do not involve the pair, equal those of the previous revision's CI run.

![Tuning curves at tt](doc/tuning_tt.png)

Tuning curves of the transistor VCO at tt (vco bench cells, schematic), drawn by `make plots` after the CI run of ce77cf7.

### Trim over mismatch

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| untrimmed, code 8 (deg) | 49.7 | 49.8 | 49.4 | 51.4 | 48.5 | 50.6 | 48.4 | 52.0 |
| search-tap trip on the die (deg) | 52.6 | 55.6 | 54.7 | 55.4 | 53.8 | 54.0 | 52.9 | 54.8 |
| trim code | 9 | 11 | 10 | 10 | 10 | 9 | 10 | 9 |
| static phase after trim (deg) | 51.4 | 55.1 | 53.0 | 54.8 | 51.9 | 52.3 | 51.8 | 53.7 |

Each sample is a fixed-seed mismatch draw at tt (trim bench, extracted pair, 659 to 754 CPU s a sample). The successive approximation keeps the highest code at or below the search tap's trip, so the trimmed phase lands up to one step (1.8°) under the trip. The closed-loop trim (`make trim-closed`) was last run on the schematic pumps of the previous revision and is not repeated here.

### Crossings

The pump, loop, supply and sensor benches on the extracted pair, and the vco bench with the coil's Q at 7.5, ran once outside CI at ss, -40 °C and ff, 125 °C, both at 1.71 V with the passives at the other extreme (`make crossings`). Both crossings lock and meet the pump, spur and static-phase rows. At ss and -40 °C the trimmed phase is 48.4°, 0.4° inside its row, and the sensor's high tap trips 0.12° above its own row. A coil whose Q falls to 7.5 hot leaves the coarse range 5.6 MHz short at ss. The figures, and the two misses listed in `signoff/pending`, are in `doc/crossings.md`.

### CPU

The CI run took 73.8 minutes of wall time and 406 CPU minutes on 8 cores. The loop bench took 3873, 3332 and 4421 CPU s at tt, ss and ff, the trim bench 5540 CPU s for its 8 samples, the pump bench about 1000 s a corner, the vco bench 270, 258 and 317 s, the sensor bench 205, 190 and 211 s, the divider bench 104 to 107 s and the logic bench 60 s. The pair configuration took about 4 minutes, its bench 212 s of wall time for three corners.

Rows not yet met or not yet built are listed in `signoff/pending` with their reasons, and CI prints that list.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines and in CI. It judges every row of the specification from `signoff/pll.toml`, which includes the locked limits in `signoff/pll.limits.toml`, and the drawn pump pair from `signoff/cp_pair.toml`, which includes `signoff/cp_pair.limits.toml` and checks the pair's DRC, LVS, extraction and pair bench. The last line of a run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. `.ci/run` builds everything, runs `make check`, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

## Use

The two commands to run are:

- `make check`: the pytest tests of the bench measurements and models, the modulator's testbench, the lock-detect and trim testbench, synthesis of the logic with Yosys (no latch, no warning), the reset test and the model's assertions (`make model`).
- `make loop` (or `make loop CORNER=ss`): the loop bench at one corner. The settling run keeps the regulator, bias, PFD, pumps and filters as transistors with the oscillator and divider fitted to their own benches at that corner. The trim figures and the model's parameters are measured beside it, and two ten-cycle runs of the whole core on transistors then start in lock, 10° early and 10° late, at the trim code that the logic chooses.

Both install the Python packages that they use. `make bench BLOCK=cp CORNER=ff` runs one block bench: cp (the pump bench), ldo (the supply bench), div (the divider bench), pair (the extracted pump pair alone), or any bench's own name (vco, pump, divider, supply, sensor, loop, model, trim, logic). `make model` runs the real-number model with its assertions, `make trim-closed` runs the trim with every decision taken by the transistor sensor (outside CI, about 50 CPU minutes), and `make plots` redraws `doc/tuning_tt.png` and `doc/lock_tt.png`. `make gds` draws the pump pair into `build/cp_pair.gds` with `$PYTHON_EXE` (a Python with the klayout module), and `make layout` then runs `signoff run signoff/cp_pair.toml` (DRC, LVS, extraction and the pair bench). `make crossings` runs the pump and loop benches on the extracted pair and the vco bench with the coil's Q at 7.5 at the crossings of `bench/crossings.py`, outside CI. `make flow` places and routes the control logic with the stock OpenROAD flow (`flow/run.sh`, part of `make build`, about 17 CPU minutes), and the flow bench times the routed result. `make budget` runs the model bench at tt, which measures every noise source and computes the jitter, and draws `doc/phase_noise_tt.png`. `make datasheet` writes `doc/datasheet.md` and the rows table of this file from the last `signoff run` left in `build/`.

## Registers

| address | name | fields |
|---|---|---|
| 0x00 | control | 0 enable (resets to 1), 1 dither (resets to 1), 2 band_override, 3 trim_override, 4 restart (pulse) |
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
| `flow/` | `synth.ys`, the Yosys check of the logic, and `run.sh`, `config.mk`, `constraint.sdc` and `post_cts.tcl`, which take it through the stock OpenROAD flow (see `flow/README.md`) |
| `model/` | `loop.py`, the linear loop, `budget.py`, the noise budget, `area.py`, the area estimate, and `rnm/` with `rnm.py`, the real-number model around the real logic |
| `bench/` | bench scripts run by `signoff`, their measurement code (`measure.py`, `spice.py`, `blocks.py`), the noise runs (`noise.py`, `vco_noise.py`), the flow bench (`flow.py`) and the co-simulation tops in `bench/cosim/` |
| `tests/` | pytest tests, the logic testbenches, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the configurations (`pll.toml` for the loop, `cp_pair.toml` for the drawn pair), the locked limits and the pending list |
| `doc/` | the datasheet and its generator `datasheet.py`, the design review table, the design failures, the crossing runs and the plots |
