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

RESULTS_TABLE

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
