# turret-synth: fractional-N fabric clock synthesiser on SKY130

turret-synth makes the 2.34 to 2.46 GHz fabric clock of a network-switch die from a 100 MHz reference. It is a fractional-N PLL on SKY130 (sky130A) that runs from 1.8 V ±5 % over -40 to 125 °C and carries its own 1.5 V regulator for the charge pumps. The loop uses the linearised charge pump with offset current of Kucharski and Herzel ("Charge pump design in 130 nm SiGe BiCMOS technology for low-noise fractional-N PLLs", Advances in Radio Science, 2015, section 2) in a dual-path loop. One PFD drives a fine pump into a passive filter held near mid-rail and a coarse pump at a tenth of the current into a 150 pF MIM capacitor. A constant offset current makes the loop settle with fb leading the reference by about 54°, so only the DN switch acts in lock and the detector stays far from its dead zone. A third-order MASH modulator clocked by the divider output sets the ratio between 20 and 28 for words of 23.4 to 24.6.

```
 ref ─►┌─────┐ up,dn ┌─────────┐ cp ┌─────────────┐ vtune_f ┌──────────────┐ outp,outn ┌─────────┐ clk ┌────────┐
       │ pfd ├──────►│ cp_fine ├───►│ filter_fine ├────────►│ vco + coil   ├──────────►│ vco_buf ├────►│ outbuf ├─► clk_out
 fb ──►│     │   │   └─────────┘    └─────────────┘         │ band[3:0]    │           └────┬────┘     └────────┘
       └─────┘   │   ┌───────────┐ cpc ┌───────────────┐    │              │                │
          ▲      └──►│ cp_coarse ├────►│ filter_coarse ├───►│ vtune_c      │                ▼
          │          └───────────┘     └───────────────┘    └──────────────┘   ┌──────────────────────────┐
          │   ┌────────┐ trip                                         p[3:0]   │ divider: div23_tspc      │
          │   │ sensor ├──────► logic              mash111 (clocked by fb) ───►│ + 3 x div23 (16 to 31)   │
          │   └────────┘                                                        └────────────┬─────────────┘
          │   ldo: vdd ─► vcp 1.5 V (pumps, pfd, filters, bias, sensor)                      │
          └────────────────────────────────────────── fb ◄───────────────────────────────────┘
```

## Results

Every figure below comes from the schematic (no block is drawn yet) and names the bench run that made it. The benches run under `signoff`, at the specification's corners: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low).

### Specification rows

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| band_low: lowest band, vtune_c 0.3 V | at most 2.34 GHz | 2.196 | 2.090 | 2.306 | vco |
| band_high: highest band, vtune_c 1.2 V | at least 2.46 GHz | 2.639 | 2.529 | 2.741 | vco |
| band_overlap: adjacent bands over 2.34 to 2.46 GHz | at least 30 % of a step | 128.9 | 91.5 | 134.1 | vco |
| ref_spur | at most -40 dBc | -57.6 | -62.5 | -53.1 | pump |
| pump_linearity: 18° to 90°, worst sweep | at most 1 % of span | 0.21 | 0.37 | 0.44 | pump |
| psrr: vdd to the fine-pump output, up to 1 MHz | at least 26 dB at ss | | 31.8 | | supply |
| lock_typical and lock | 1 | 1 | 1 | 1 | loop |
| static_phase, trim code 8 | 48° to 60° | 54.8 | 53.2 | 54.7 | loop |
| power from vdd, regulator and output buffer included | at most 90 mW at tt | 25.8 | 21.4 | 31.1 | loop |

The static phase is read at trim code 8 because the trim logic is not built yet, so the same figure stands for the trimmed and the untrimmed row. At ff the late ten-cycle run moves the fine node by only +23 mV, because the transistor VCO runs 1036 ppm faster than the model that the settling run fitted, and the runs start at that model's lock voltages. A shorter settling run turned that move negative and the ff lock row to 0, so the start-frequency correction is on the pending list.

### Own rows and other figures

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| divider_count: ratios 20 to 28, 16, 31 and 23 to 24, bits 2.0 ns after fb (at least 1) | 1 | 1 | 1 | divider |
| coarse_margin: shorter coarse side less 0.6 step and the fixed-band drift (at least 0 MHz) | 11.1 | 4.4 | 8.3 | vco |
| sensor trip phase at the 13.3 %, 15 % and 16.7 % taps (deg) | 48.2, 54.2, 60.1 | 48.3, 54.3, 59.8 | 48.2, 54.3, 59.9 | sensor |
| K_vf (MHz/V) | 32.4 | 29.5 | 32.1 | vco |
| K_vc over 0.3 to 1.2 V (MHz/V) | 57 to 85 | 47 to 79 | 41 to 80 | vco |
| tank swing, peak differential (V) | 1.04 | 0.87 | 1.21 | vco |
| VCO current (mA) | 6.05 | 5.10 | 7.18 | vco |
| band step (MHz) | 26.4 | 29.3 | 22.9 | vco |
| pump zero-current phase, fine and coarse at 0.75 V (deg) | 54.9, 54.1 | 55.9, 54.9 | 54.7, 54.4 | pump |
| ripple on vtune_f at 100 MHz (mV) | 7.4 | 4.5 | 12.8 | pump |
| regulator: rejection to vcp, dropout, quiescent | 40.6 dB, 63 mV, 100 µA | 28.7 dB, 79 mV, 80 µA | 46.1 dB, 49 mV, 124 µA | supply |
| divider and output buffer current (mA) | 0.36, 4.62 | 0.40, 4.47 | 0.41, 5.38 | divider |
| settling run: corrected phase over the last 50 cycles (deg) | 53.5 ± 0.3 | 53.4 ± 0.2 | 53.3 ± 0.3 | loop |
| transistor VCO against the fitted model (ppm) | +282 | -728 | +1036 | loop |
| loop CPU: settling run, first pass, early run, late run (s) | 500, 102, 547, 555 | 463, 86, 427, 391 | 542, 137, 689, 749 | loop |

Each figure comes from the schematic netlists of this revision, through `signoff run` in CI on a clean clone (commit fd3bd08, whose circuits and benches are those of this revision) or `signoff sim signoff/pll.toml BENCH --corner C`, which gave the same figures. The loop CPU times are those of the CI run, with the benches sharing 8 cores. The divider bench runs at 2.4 GHz at tt and 2.7 GHz at ss and ff. The divider, sensor and regulator were also run once at the two crossings (ss at -40 °C, ff at 125 °C and 1.71 V) outside CI, and every count was right there. At ff, 125 °C and 1.71 V the supply rejection was 26.4 dB, only 0.4 dB over its limit.

Not built yet, and listed in `signoff/pending`: the trim logic and its mismatch row, the loop model with its bandwidth, phase margin, jitter and agreement rows, the rest of the logic with its bench, reset test and flow, the drawn pump pair, and three of the four planted faults.

Rows not yet met or not yet built are listed in `signoff/pending` with their reasons, and CI prints that list.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines and in CI. It judges every row of the specification from `signoff/pll.toml`, which includes the locked limits in `signoff/pll.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Use

The two commands to run are:

- `make loop` (or `make loop CORNER=ss`): the loop bench at one corner. The settling run keeps the regulator, bias, PFD, pumps and filters as transistors with the oscillator and divider fitted to their own benches at that corner, and then two ten-cycle runs of the whole core on transistors start in lock 10° early and 10° late.
- `make check`: the tests of the bench measurements and the modulator's self-checking testbench.

`make bench BLOCK=vco CORNER=ff` runs one block bench (vco, pump, divider, loop). `make plots` redraws `doc/tuning_tt.png` and `doc/lock_tt.png`, the second from the last tt loop run. The targets model, budget, layout, flow and datasheet are not built yet and say so.

## Files

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, plus the parents `divider`, `pump_path` and `pll_core` |
| `rtl/` | `mash111.sv`, the modulator |
| `bench/` | bench scripts run by `signoff`, their measurement code (`measure.py`, `spice.py`) and the co-simulation tops in `bench/cosim/` |
| `tests/` | pytest tests of the measurements, the modulator's testbench and planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table, the design failures met so far and the plots |
