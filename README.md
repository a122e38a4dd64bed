# turret-synth: fractional-N fabric clock synthesiser on SKY130

turret-synth makes the 2.34 to 2.46 GHz fabric clock of a network-switch die from a 100 MHz reference. It is a fractional-N PLL on SKY130 (sky130A) that runs from 1.8 V ±5 % over -40 to 125 °C and carries its own 1.5 V regulator for the charge pumps. The loop uses the linearised charge pump with offset current of Kucharski and Herzel ("Charge pump design in 130 nm SiGe BiCMOS technology for low-noise fractional-N PLLs", Advances in Radio Science, 2015, section 2) in a dual-path loop. One PFD drives a fine pump into a passive filter held near mid-rail and a coarse pump at a tenth of the current into a 150 pF MIM capacitor. A constant offset current makes the loop settle with fb leading the reference by about 54°, so only the DN switch acts in lock and the detector stays far from its dead zone. A third-order MASH modulator clocked by the divider output sets the ratio between 20 and 28 for words of 23.4 to 24.6.

```
 ref ─►┌─────┐ up,dn ┌─────────────┐ cp  ┌───────────────┐ vtune_f ┌──────────────┐ outp,outn ┌─────────┐ clk ┌────────┐
       │ pfd ├──────►│ cp_pair     ├────►│ filter_fine   ├────────►│ vco + coil   ├──────────►│ vco_buf ├────►│ outbuf ├─► clk_out
 fb ──►│     │       │ (drawn)     │     └───────────────┘         │ (vco drawn)  │           └────┬────┘     └────────┘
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
| filter_fine | `spice/filter_fine.spice` | 10.2 kΩ divider to mid-rail, C1 6 pF, R2 26.5 kΩ, C2 1 pF |
| filter_coarse | `spice/filter_coarse.spice` | Cc 150 pF and the preset switch |
| coil | `spice/coil.spice` | 2 nH pi model with Q = 10 |
| vco | `spice/vco.spice`, `layout/vco.py` | the drawn oscillator core: NMOS cross-coupled pair on a 6 mA PMOS tail whose 1 MΩ gate filter an nfet shorts while preset is high, seven fine varactor slices, four coarse slices, 4-bit bank and the fixed capacitors |
| vco_buf | `spice/vco_buf.spice` | AC-coupled self-biased inverters |
| div23_tspc, div23 | `spice/div23_tspc.spice`, `spice/div23.spice` | 2/3 cells, TSPC first, chained in `spice/divider.spice` for 16 to 31 |
| outbuf | `spice/outbuf.spice` | tapered inverters into the spine |
| sensor | `spice/sensor.spice` | averages DN - UP and compares it with a tap on the reference edge |
| pll_ctrl | `rtl/pll_ctrl.sv`, `flow/` | sequencer, band search, lock detect, offset trim, registers, word handshake and mash111, placed and routed by the stock OpenROAD flow |

## Results

The rows table, the jitter table, the fine pump's table, the area table, the oscillator core's tables and the other figures come from the CI run of `.ci/run` on a clean clone of commit 081abea. The CPU table comes from the CI run of b60c63c, and the other tables from the CI runs of fb62412 and eeb5b11, unless a row names another run. The pump pair is simulated from its Magic extraction (capacitance only) in every bench that holds it (pump, supply, trim, model and loop), and so is the oscillator core (vco, pump, model and loop benches, and the tank bench of its own configuration). The other blocks come from their schematics. Model figures come from the model with its parameters measured on those netlists. The benches run at the specification's corners: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low). `make datasheet` writes the table below and `doc/datasheet.md` from that run.

The run of 081abea ended SIGNOFF PASS for the loop and the pump pair, and SIGNOFF OPEN for the oscillator core, whose one open item is Magic's licon.16 on the kit varactors (see Sign-off). Every row and own row was met, and the four planted faults of the loop configuration and the layout faults of both drawn cells were caught. The own goals were met: the model agreement, the phase margin and the bandwidth at every corner, the jitter at tt (0.731 ps against 0.8), the jitter FOM (-228.6 dB against -228) and the trimmed static phase at every corner (53.15 to 54.52° against 51 to 57°). What stays open is listed in `signoff/pending`.

### Specification rows

<!-- datasheet rows: generated by make datasheet -->
| parameter | conditions | minimum | typical | maximum | unit | source | status |
|---|---|---|---|---|---|---|---|
| lock_typical (1) | tt |  | 1 |  |  | loop bench, schematic with extracted cp_pair, vco | met |
| lock (2) | tt, ss, ff | 1 | 1 | 1 |  | loop bench, schematic with extracted cp_pair, vco | met |
| static_phase (3) | tt, ss, ff | 53.15 | 53.15 | 54.52 | deg | loop bench, schematic with extracted cp_pair, vco | met |
| static_phase_untrimmed (4) | tt, ss, ff | 55.6 | 56.8 | 58.15 | deg | loop bench, schematic with extracted cp_pair, vco | measured, stretch |
| power (5) | tt |  | 25.97 |  | mW | loop bench, schematic with extracted cp_pair, vco | met |
| model_agreement (6) | tt, ss, ff | 3.959 | 4.216 | 4.219 | % | loop bench, schematic with extracted cp_pair, vco | met |
| static_phase_mismatch (7) | tt, 8 mismatch samples | 49.96 | 52.78 | 55.11 | deg | trim bench, schematic with extracted cp_pair | met |
| psrr (8) | ss |  | 35.62 |  | dB | supply bench, schematic with extracted cp_pair | met |
| ref_spur (9) | tt, ss, ff | -64.62 | -60.47 | -55.56 | dBc | pump bench, schematic with extracted cp_pair, vco | met |
| pump_linearity (10) | tt, ss, ff | 0.2456 | 0.2737 | 0.3234 | % | pump bench, schematic with extracted cp_pair, vco | met |
| band_low (11) | tt, ss, ff | 2.12 | 2.21 | 2.304 | GHz | vco bench, schematic with extracted vco | met |
| band_high (12) | tt, ss, ff | 2.527 | 2.611 | 2.69 | GHz | vco bench, schematic with extracted vco | met |
| band_overlap (13) | tt, ss, ff | 129.9 | 129.9 | 132 | % | vco bench, schematic with extracted vco | met |
| bandwidth (14) | tt, ss, ff | 0.8116 | 0.8823 | 0.8823 | MHz | model from block simulations, extracted cp_pair, vco | met |
| phase_margin (15) | tt, ss, ff | 59.35 | 62.06 | 65.61 | deg | model from block simulations, extracted cp_pair, vco | met |
| jitter (16) | tt |  | 0.7309 |  | ps | model from block simulations, extracted cp_pair, vco | met |
| cold_start (17) | tt, ss, ff | 43.16 | 43.16 | 43.16 | us | model from block simulations, extracted cp_pair, vco | met, stretch |
| frac_spur (18) | tt, ss, ff | -67.07 | -64.27 | -64.27 | dBc | model from block simulations, extracted cp_pair, vco | met, stretch |
| area (19) | tt, ss, ff | 0.4927 | 0.4927 | 0.4927 | mm2 | model from block simulations, extracted cp_pair, vco | measured, stretch |
| logic_bench (20) | tt |  | 0 |  |  | logic bench (Icarus) | met |
| logic_reset (21) | tt |  | 0 |  |  | logic bench (Icarus) | met |
| flow_setup (22) | tt |  | 0.3591 |  | ns | OpenROAD (routed logic) | met |
| flow_hold (23) | tt |  | 0.112 |  | ns | OpenROAD (routed logic) | met |
| flow_violations (24) | tt |  | 0 |  |  | OpenROAD (routed logic) | met |
| divider_count (25) | tt, ss, ff | 1 | 1 | 1 |  | divider bench, schematic | met |
| coarse_margin (26) | tt, ss, ff | 13.31 | 15.18 | 15.37 | MHz | vco bench, schematic with extracted vco | met |
| coarse_margin_hot_coil (27) | tt, ss, ff | 6.735 | 7.202 | 7.562 | MHz | vco bench, schematic with extracted vco | met |
| divider_overshoot (28) | tt, ss, ff | 0.245 | 0.2617 | 0.2671 | V | divider bench, schematic | met |
| sensor_search (29) | tt, ss, ff | 56.25 | 56.25 | 56.35 | deg | sensor bench, schematic | met |
| sensor_low (30) | tt, ss, ff | 50.25 | 50.25 | 50.41 | deg | sensor bench, schematic | met |
| sensor_high (31) | tt, ss, ff | 61.57 | 61.71 | 62.05 | deg | sensor bench, schematic | met |

1. 1 when the settling run settles and the ten-cycle transistor run counts right and corrects with the right sign. The limit is at least 1.
2. 1 when the settling run settles and the ten-cycle transistor run counts right and corrects with the right sign. The limit is at least 1.
3. Static phase after trim (transistors, ten-cycle run). The limit is 48 to 60 deg.
4. Static phase at the mid-scale trim code, before trim (transistors, ten-cycle run); reported only.
5. Whole IP from vdd, regulator and output buffer included (transistors, ten-cycle run). The limit is at most 90 mW.
6. Largest difference between model and transistors on the response to a phase step, as a share of the step. The limit is at most 20 %.
7. Static phase after trim over mismatch samples (pump pair, PFD and static-phase sensor). The limit is 48 to 60 deg.
8. Worst rejection from vdd to the fine-pump output up to 1 MHz, regulator included (transistors). The limit is at least 26 dB.
9. Reference spur from the ripple on both tuning nodes and the VCO gain of the same corner (pump bench, extracted once drawn). The limit is at most -40 dBc.
10. Largest deviation of the mean pump current from its fitted line over 18 to 90 degrees, as a share of its span (pump bench, extracted once drawn). The limit is at most 1 %.
11. Lowest frequency of the lowest band, coarse control at the low end of its range (transistor VCO bench). The limit is at most 2.34 GHz.
12. Highest frequency of the highest band, coarse control at the high end of its range (transistor VCO bench). The limit is at least 2.46 GHz.
13. Smallest overlap of adjacent bands over 2.34 to 2.46 GHz, as a share of the step between them (transistor VCO bench). The limit is at least 30 %.
14. Open-loop unity-gain frequency (model from block simulations of the same corner). The limit is 0.7 to 1.3 MHz.
15. Phase margin (model from block simulations of the same corner). The limit is at least 55 deg.
16. Rms jitter from 10 kHz to 50 MHz, an estimate from the model and noise budget. The limit is at most 1.5 ps.
17. Cold-start lock time, band search included (model). The stretch limit is at most 50 us.
18. Largest fractional spur at a fractional word of 1/64 (model). The stretch limit is at most -55 dBc.
19. Estimated area of the whole IP; reported only.
20. Failed checks of the self-checking logic bench around the model, the failed-calibration case included. The limit is at most 0.
21. Outputs still unknown after reset in Icarus. The limit is at most 0.
22. Worst setup slack at the slow corner with a 5 % derate (OpenROAD). The limit is at least 0 ns.
23. Worst hold slack at the fast corner with a 5 % derate (OpenROAD). The limit is at least 0 ns.
24. Routing and DRC violations of the routed logic (OpenROAD). The limit is at most 0.
25. 1 when every ratio of 20 to 28, both chain ends and the 23 to 24 change count right with the ratio bits arriving 2.0 ns after the fb edge (divider bench). The limit is at least 1.
26. Coarse range on the shorter side of the preset, less 0.6 band step and the fixed-band drift over -40 to 125 C (vco bench). The limit is at least 0 MHz.
27. Coarse_margin for a die calibrated cold at Q = 10 that runs at 125 C with the coil's Q fallen to 7.5: the shorter coarse side less 0.6 band step and that drift (vco bench). The limit is at least 0 MHz.
28. Largest excursion of any divider node above vdd or below vss while it divides (divider bench). The limit is at most 0.3 V.
29. DN - UP phase from ideal sources at which the sensor trips with the search tap: 15 % of the period plus 2.25 deg for the PFD flip-flops' offset from the input phase and the trim's rounding; the window moved 0.75 deg down with the taps when the sensor moved from the loaded drivers to the flip-flop outputs, and 5.5 deg down when the flip-flops' loads were balanced (sensor bench). The limit is 55.25 to 57.25 deg.
30. DN - UP phase from ideal sources at which the sensor trips with the lower verify tap: 13.3 % plus 2.25 deg as the search tap, moved down with it (sensor bench). The limit is 49.25 to 51.25 deg.
31. DN - UP phase from ideal sources at which the sensor trips with the upper verify tap: 16.7 % plus 1.95 deg, 0.3 deg less than the other taps to hold the crossings inside the row, moved down with the search tap (sensor bench). The limit is 61.25 to 63.25 deg.
<!-- end of datasheet rows -->

The trim logic chose codes 6, 6 and 7 at tt, ss and ff, and codes 5 to 7 over the mismatch samples, with cal_fail low everywhere (CI run of 081abea). The untrimmed phase sits at 55.6 to 58.1° at code 8, and the trim takes it down by one to two codes. The model agreement is the worse of the settling run's recovery from its start and the ten-cycle runs' half difference of the fine node. The linear model steps the loop as a sampled system, in which each comparison's charge lands as one packet at the reference edge, and keeps the half-period lag only for the margins. It takes the settling oscillator's own fine gain, read back from the run's fb periods, the modulator's ratio steps, and the fine pump's leak at its node (8.1 µS at tt from a .dc sweep of the pair). Against the previous model that took the error from 15.1, 12.9 and 18.7 % to 3.6, 3.3 and 4.1 % at tt, ss and ff in loop bench runs alone on this revision, outside CI. The bandwidth fell by 3.5 % and the margin rose by about 1° with the leak. The ten-cycle runs put the routed fb to p delay of the logic (1.31 ns at the ss library) on the modulator's output, and count right at every corner. The fractional spur comes from the model with dither on, its reset value. Without dither the modulator's periodic sequence gave -49.8, -53.2 and -47.5 dBc in the previous revision.

![Settling run at tt](doc/lock_tt.png)

The settling run at tt of the CI run of 081abea (extracted pump pair, schematic regulator, bias, PFD and filters, oscillator and divider fitted to their benches, the oscillator's fit from the extracted core), with the model's recovery from the same start dashed, drawn by `python3 bench/plot_lock.py` from that run's loop folder.

### Noise and jitter

The jitter row is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so `model/budget.py` shapes each device's noise, measured at tt in the model bench, by the loop's transfer from `model/loop.py` with the filters' fitted impedance, and integrates the output phase from 10 kHz to 50 MHz. L(f) is half the one-sided phase density. The budget runs at both ends of the word range and keeps the larger jitter, which is at N = 23.4, where K_vf and the bandwidth are lowest.

| block | how its noise is made | jitter, ps rms | plan |
|---|---|---|---|
| pumps | .noise of each source at its on-state bias, gated by its on-time | 0.34 | 0.15 with the resistors |
| modulator | quantisation of the MASH 1-1-1, computed | 0.59 | 0.6 |
| oscillator | impulse sensitivity function from charge kicks, .noise at 12 bias points | 0.17 | 0.2 |
| regulator | .noise of the regulator and bias through the pumps and the varactor ladder | 0.17 | 0.05 |
| resistors | .noise of the fine filter's divider and R2, the coarse filter's link | 0.07 | with the pumps |
| PFD | .noise of the up and dn drivers at their thresholds over the slew | 0.06 | 0.1 with the buffers and divider |
| folding | the modulator's detector phase through the fine pump's measured curve, computed | 0.03 | 0.3 |
| buffers | the reference and fb receivers and the output buffer, likewise | 0.02 | |
| **total** | root of the summed squares of every source | **0.73** | 0.8 |

The figures come from the model bench at tt in the CI run of 081abea (extracted pump pair and oscillator core, schematic other blocks), at the worse word end, 24.6. The largest sources are the modulator (0.59 ps), the fine DN source (0.23), the fine offset (0.19) and the regulator through the varactor ladder (0.15). The drawn oscillator's loop gain is lower at tt (0.882 against 0.961 MHz with the schematic oscillator of fb62412), which takes the modulator from 0.63 to 0.59 ps, and the oscillator rose from 0.16 to 0.17 ps. Both goals are met, the jitter at 0.731 ps and the FOM at -228.6 dB.

The own goals in `signoff/pll.toml` hold the jitter to 0.8 ps at tt and the jitter FOM, 10 log10((σ / 1 s)² · P / 1 mW), to -228 dB with the loop bench's power. A goal's formula has no logarithm, so that goal bounds σ² · P at 10^-22.8 s² mW, which at the loop bench's 25.97 mW at tt is 0.781 ps. With 0.731 ps, σ² · P is 1.39 · 10⁻²³ s² mW, -228.6 dB.

- **Pumps.** Each source of each pump comes from ngspice .noise into its output held at the lock voltage, with the switch it feeds on, the regulator and bias as transistors, split by device. A gated source counts d² of its density plus (d - d²) of the white density folded from above the reference frequency, where d is its on-time (0.157 for DN alone, where the coarse pump's currents balance, and 0.044 for the PFD's overlap). For white noise this is the plain on-time weighting. The fine DN source's reference mirror dominates. With plain on-time weighting at every offset the pumps and their bias would come to 2.1 ps, and the total would miss 1.5 ps.
- **Oscillator.** 36 charge kicks of 0.33 % of q_max into outp, outn and the tail node in one transient give the impulse sensitivity function (Γ_rms 0.34 and 0.36 on the two sides, 0.69 differential). .noise at 12 bias points of the cycle, each weighted by Γ², gives the white part, and the baseband noise of the tail device, its diode, the gate filter and the bias reference enters through the slow mean of Γ from a DC current step into the tail node. The gate filter's pole near 9 kHz leaves the drawn oscillator at 0.173 ps, of which the cross-coupled pair gives 0.114, the gate resistor and its switch 0.094, the bias reference 0.069, the tank loss 0.043, the tail device 0.025 and its diode 0.018 (model bench at tt, CI run of 081abea). The 210 kΩ filter before it gave 0.57 ps, with 0.35 ps from the resistor and 0.40 from the bias reference (commit 548847f). The switch shorts the resistor while preset is high, which the logic holds from reset through the 12 µs start-up wait and the band search. From a gate at vdd the bias current slews it in about 1 µs, and it is within 1 mV after 1.92 µs at ss. The switch's opening moves the gate by 0.035 mV and the tail by 1.3 µA, 1.3 kHz of f0 (vco bench at ss, run vco_ss_base). Free running, L is -92 dBc/Hz at 100 kHz, -123 at 1 MHz and -145 at 10 MHz. The regulator reaches the varactors through the coarse ladder. Inside the oscillator the devices are grouped by model and nets, read from the netlist that the bench simulates, so the extraction's renumbered devices and its resistors drawn as series segments keep the schematic's groups. A device that no rule claims counts as vco_other.
- **Modulator.** The MASH 1-1-1 quantisation, 2 (2π)² / (12 f_ref) (2 sin(π f / f_ref))⁴, through G / (1 + G). The modulator's real sequence at 23.4, dither on or off, agrees with it within 0.2 % (tests/test_budget.py). Above the bandwidth this noise passes the fine filter's skirt up to its second pole, so R2 went from 16.5 to 26.5 kΩ, which moves the loaded poles from 3.8 and 10.8 MHz to 3.2 and 7.9 MHz. The options below were compared in the loop model with each corner's parameters from the model bench runs at tt, ss and ff on the 16.5 kΩ filter (outside CI), and the modulator column is the larger of the two word ends. R2, R3 and the capacitors scale with each corner's fitted resistor and MIM values, and the oscillator's load moves onto C3 where there is one. ss has the lowest margin in every option.
- **Folding.** The fine pump's curvature turns the modulator's high-frequency phase into noise near the carrier. The model bench at tt reads the fine pump's mean current on transistors at 13 phases from 108 to 0° (code 8, coarse node at 0.75 V), and the budget fits a cubic to the points that bracket the phases the detector visits, because the curve bends below 18°, where the detector never goes. The detector phase is the modulator's real sequence at the word (reset state, dither on) through the loop's error transfer 1 / (1 + G), which swings ±30° at 23.4 and -29 to +45° at 24.6 about the static phase. The current that the tangent at the static phase does not carry enters as a source at the fine pump. It comes to 0.031 ps. In the CI run of fd6b24b the cubic left 83 nA rms between the curve's points, about the scatter of a point, and fits of degree 2 to 5 to the same curve give 0.025 to 0.046 ps.
- **Integer-N.** With a zero fraction and dither off the logic clears the modulator, whose output is then constant. Its own term and the folding are zero, and the mode's jitter is that of the other sources at N = 24.0, 0.43 ps (jitter_integer_n_ps, CI run of 081abea).
- **Edges.** The reference and fb receivers, the PFD's up and dn drivers and the output buffer, from .noise of each stage held at its threshold, referred to its input and divided by the slew.
- **Not in the figure.** The divider chain's and the PFD flip-flops' own jitter (a regenerative latch has no operating point on its edge, and no kick run was built for them), the varactors' series resistance (noiseless in the kit's model, about 12 % of the tank loss, which is 0.04 ps), the reference clock and the bandgap, which lie outside the IP, and the coarse pump's curvature, which folds 0.009 ps through the coarse path (computed outside the bench from the coarse current of the same tt run). 100 fs rms of white jitter on every fb edge would add 19 fs through the same transfer (budget run on that one source).

#### Filter options

| option | modulator tt, ss, ff (ps) | phase margin tt, ss, ff (deg) | bandwidth tt, ss, ff (MHz) |
|---|---|---|---|
| R2 16.5 kΩ, C2 1 pF, C1 6 pF (before) | 0.84, 0.55, 1.11 | 65.4, 62.5, 68.9 | 0.954, 0.885, 0.939 |
| R2 24.8 kΩ | 0.67, 0.44, 0.88 | 62.0, 58.8, 66.1 | 0.946, 0.875, 0.934 |
| **R2 26.5 kΩ (kept)** | 0.64, 0.42, 0.85 | 61.4, 58.0, 65.5 | 0.944, 0.872, 0.933 |
| R2 27.9 kΩ | 0.62, 0.41, 0.82 | 60.8, 57.5, 65.1 | 0.943, 0.870, 0.932 |
| R2 29.8 kΩ | 0.59, 0.39, 0.79 | 60.1, 56.7, 64.5 | 0.940, 0.868, 0.931 |
| C2 1.5 pF | 0.67, 0.44, 0.91 | 61.9, 58.4, 66.3 | 0.944, 0.871, 0.933 |
| C2 2 pF | 0.56, 0.36, 0.77 | 58.7, 54.7, 63.8 | 0.932, 0.854, 0.927 |
| C1 8 pF | 0.69, 0.45, 0.92 | 62.3, 58.9, 66.5 | 0.944, 0.871, 0.934 |
| C1 10 pF | 0.59, 0.39, 0.79 | 59.4, 55.7, 64.2 | 0.933, 0.856, 0.928 |
| R3 16.5 kΩ, C3 0.3 pF | 0.62, 0.41, 0.82 | 60.0, 56.6, 64.5 | 0.945, 0.873, 0.934 |
| R3 8.3 kΩ, C3 0.5 pF | 0.61, 0.39, 0.82 | 59.8, 56.1, 64.5 | 0.941, 0.867, 0.932 |
| R3 8.3 kΩ, C3 1 pF | 0.49, 0.31, 0.67 | 55.4, 51.1, 61.0 | 0.925, 0.846, 0.922 |
| R2 24.8 kΩ, R3 8.3 kΩ, C3 0.1 pF | 0.61, 0.40, 0.81 | 60.0, 56.7, 64.4 | 0.942, 0.870, 0.932 |
| both pump gains × 0.9 | 0.75, 0.49, 0.99 | 67.1, 64.4, 70.1 | 0.863, 0.802, 0.848 |
| both pump gains × 0.85 | 0.71, 0.47, 0.94 | 67.9, 65.4, 70.6 | 0.818, 0.761, 0.802 |

R2 at 26.5 kΩ keeps a degree above the 57° goal at ss. A larger C1 or C2 or a third pole costs more margin for the same modulator term, and a lower loop gain reaches the 0.8 MHz floor at ss first. The model bench gave these figures before the change (commit 0f0fdf7) and after it (commit aaeb2af), each run alone outside CI:

| figure | tt | ss | ff |
|---|---|---|---|
| bandwidth (MHz), before and after | 0.954, 0.944 | 0.885, 0.872 | 0.939, 0.933 |
| phase margin (deg), before and after | 65.4, 61.4 | 62.5, 58.1 | 68.9, 65.6 |
| modulator jitter at 23.4 (ps), before and after | 0.82, 0.62 | | |
| R2 fitted to the .ac run (kΩ) | 26.4 | 32.1 | 21.7 |

The loop bench at tt on the new filter locked and trimmed to code 10, with a static phase of 54.0° after trim and 50.4° at code 8, 24.9 mW and a model agreement of 4.8 % (settling run 4.0 %, ten-cycle runs 4.8 %), run alone on commit aaeb2af outside CI.

![Phase noise at tt](doc/phase_noise_tt.png)

Phase noise at tt by block, an estimate from the model bench of the CI run of 081abea (device noise on the extracted pump pair and oscillator core, and the schematic regulator, PFD and buffers), drawn by `python3 model/budget.py budget.json --png` from that run's `budget.json`.

### Control logic through OpenROAD

`flow/run.sh` takes `pll_ctrl` with `mash111` through the stock OpenROAD flow on sky130hd at the kit's ss 100 °C 1.60 V and ff -40 °C 1.95 V libraries with a 5 % derate. The flow bench times the routed design with one library loaded at a time. Details and the attempts are in `flow/README.md`.

Figures from the flow bench of the clean-clone CI run of 574685f, whose flow is that of b60c63c:

| figure | value |
|---|---|
| setup slack, ss library, 5 % derate (ns) | +0.270 |
| hold slack, ff library, 5 % derate (ns) | +0.102 |
| routing and antenna violations | 0 |
| cells, without fill and well taps | 2877 |
| cell area and die (µm²) | 29651 and 68301 (core utilisation set to 40 %) |
| routed fb to p delay, ss library (ns) | 1.331, against the 1.98 ns that the divider allows |
| flow time | 368 s and 425 s of wall time with 8 threads in the CI runs of 574685f and 5cb9d0e, beside `make check` and the pair's configuration; 298 s alone with 8 threads and 506 s at two threads outside CI (`flow/README.md`) |

### Area

The whole IP comes to 0.49 mm² (model bench of the CI run of 081abea, all three corners alike). Every cell with a layout in `signoff/pll.toml` (now the pump pair and the oscillator core) counts at its drawn size, and the logic counts at its routed die. In every other block the MIM capacitors count at their plates' pitch and the other devices at their footprints times the ratio of the drawn cells taken together, which is their drawn area less their MIM plates over the footprints of their other devices (5.27). The coil, which stays a pi model, is a two-turn square spiral of 10 µm top metal sized by the modified Wheeler expression for 2 nH (239 µm outside) with a 20 µm keep-out. `model/area.py` holds the rule.

| block | area (µm²) |
|---|---|
| ldo | 80346 |
| filter_coarse (150 pF) | 79967 |
| coil | 78045 |
| cp_pair (drawn) | 74981 |
| pll_ctrl (routed die) | 69857 |
| vco (drawn) | 65634 |
| sensor | 26003 |
| bias | 8159 |
| filter_fine | 4554 |
| outbuf, vco_buf, divider cells, pfd and boundary buffers | 5136 |
| **total** | **492681** |

### Drawn pump pair

| figure | value | run |
|---|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no violation | CI, `signoff/cp_pair.toml` |
| LVS, netgen | match, 108 devices and 15 ports | CI |
| area | 302.5 x 247.8 µm, 74981 µm² | CI |
| wiring capacitance, all nets | 5268 fF | CI |
| wiring capacitance on up, upb, dn, dnb | 41.1, 35.9, 51.6, 59.2 fF | extracted netlist, summed by net |
| wiring capacitance on cp, cpc | 95.7, 126.3 fF | extracted netlist, summed by net |
| planted layout fault (a missing via on the fine DN source's gate) | caught by lvs | CI |

![Pump pair layout](doc/cp_pair_layout.png)

The pair is drawn by `layout/cp_pair.py` from the devices of `spice/cp_pair.spice`. The MIM capacitors of the two dump nodes, the coarse cascode bias and the Miller capacitors fill the lower half. Each pump's offset legs are drawn as unit fingers in one mirror-symmetric row around the unit leg at the centre, with the reference MPD split on both sides. In the fine pump MPN closes the same row, and in the coarse pump the rest of MPD and MPN fill a row above and a row below, all centred on one axis. Each DN source's reference MND is interleaved symmetrically among MDN's fingers in one diffusion. The table gives the CI run of fb62412. The fine DN row, 40 fingers of MDN with MND's 20 among them at 15 µm, is 303 µm long and sets the block's width, against 192.6 x 206.7 µm with the earlier 1:20 mirror.

| figure, tt | schematic pair | extracted pair |
|---|---|---|
| pump_linearity (%) and ref_spur (dBc), pump bench | 0.10, -57.0 | 0.09, -57.0 |
| zero-current phase, fine and coarse at 0.75 V, code 8 (deg) | 51.7, 51.9 | 51.2, 50.1 |
| static phase after trim and at code 8 (deg), loop bench | 56.1, 52.5 | 54.1, 50.5 |
| power (mW) and model agreement (%), loop bench | 24.8, 15.0 | 24.9, 15.1 |
| PFD skew seen by the sensor (deg) | 6.6 | 8.2 |
| loop bench CPU (s) | 1585 | 2481 |

The schematic column comes from runs of the pump and loop benches with `--schematic` outside CI, the extracted column from the same benches run alone on the extraction. The extraction adds 4.3 pF of wiring and gives every finger as its own device (509 devices in place of 108). In that run each bench that held the pair took 1.5 to 7 times the CPU. The benches now merge parallel fingers, which brings the pump bench's run at the 0.3 V hold from 3546 to 1236 equations and from 460 to 98 CPU s with figures equal to 4 or 5 digits (pump bench at tt, outside CI).

### Drawn oscillator core

The oscillator core `vco` is drawn by `layout/vco.py` from the devices of `spice/vco.spice`, with the pump pair's drawing of single kit devices shared through `layout/devices.py`. The cell is mirrored about the tank's axis, so every device of the outp side has its twin on the outn side and the two tank nodes see the same wiring (within 1.2 fF). The cross-coupled pair sits at the top in two-finger units in ABBA order, each bank bit's switch straddles the axis between its own capacitors, and the fine and coarse slices follow in rows with their coupling capacitors at the outer edges. outp and outn run on 4 µm met5 spines over the capacitor columns to the top edge, where the coil's pi model connects, and every other port runs on a met4 trunk in one bundle on the axis. The gate filter's 1 MΩ resistor is drawn as 38 straight pieces in series, and the 6 mA tail fills six rows of 100 fingers at the bottom, each row in its own nwell tied to vdd.

| figure | value | run |
|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation, except Magic's licon.16 on the 140 varactor fingers (see Sign-off) | CI, `signoff/vco.toml` |
| LVS, netgen | match, 114 devices and 14 ports | CI |
| size | 182.0 x 360.6 µm, 65634 µm² | CI |
| wiring capacitance, all nets (vco.wiring_fF) | 4750 fF | CI |
| outp, outn | 422.9, 421.7 fF (112.0 between them, 107.4 and 105.6 to vss) | extracted netlist, summed by net |
| vtune_f, vtune_c, ct | 225.9, 281.0, 1160 fF | extracted netlist, summed by net |
| coverage margin about 2.34 to 2.46 GHz (tank bench), tt, ss, ff | 55.5, 55.3, 35.5 MHz | CI |
| planted layout fault (a missing via on bank switch xsw0's gate) | caught by lvs | CI |

The drawn tank runs about 7.5 % slower than its bare schematic. The first extraction put band 7 at 2.217 GHz at tt, so the fixed capacitors were trimmed on the extraction from two 18.98 µm squares (1.46 pF) to two of 16.46 µm (1.1 pF), which puts band 7 at 2.400 GHz. The varactors' wells and the vtune_f wiring add 0.23 pF at vtune_f, which lowered the fine filter's poles and took the phase margin at ss to 56.99°, so the fine filter's C2 went from 1 to 0.78 pF.

The schematic column below is the design as it stood before it was drawn: the four-slice coarse varactor, the fixed capacitors at 1.46 pF with the 30 fF wire estimates a side, and C2 at 1 pF (runs outside CI). The extracted column is the drawn core with the trimmed capacitors and C2 at 0.78 pF in the CI run of 081abea, every other block as in that run.

| figure | tt: schematic, extracted | ss: schematic, extracted | ff: schematic, extracted | bench |
|---|---|---|---|---|
| band_low, band_high (GHz) | 2.167, 2.608; 2.210, 2.611 | 2.067, 2.506; 2.120, 2.527 | 2.273, 2.708; 2.304, 2.690 | vco |
| band overlap (%) | 173, 130 | 142, 132 | 173, 132 | vco |
| band step (MHz) | 25.6, 24.9 | 29.9, 27.0 | 22.2, 20.2 | vco |
| K_vf (MHz/V) | 31.9, 29.7 | 29.6, 29.5 | 31.6, 31.2 | vco |
| K_vc over 0.3 to 1.2 V (MHz/V) | 70 to 90, 66 to 83 | 75 to 88, 70 to 82 | 52 to 92, 49 to 85 | vco |
| coarse_margin (MHz) | 16.3, 15.2 | 15.3, 15.4 | 13.9, 13.3 | vco |
| coarse_margin_hot_coil (MHz) | 8.4, 7.2 | 6.5, 6.7 | 9.1, 7.6 | vco |
| tank swing (V), VCO current (mA) | 1.01, 6.03; 1.04, 6.16 | 0.84, 5.08; 0.86, 5.16 | 1.20, 7.17; 1.22, 7.32 | vco |
| coverage margin (MHz) | 71.2, 55.5 | 45.6, 55.3 | 67.5, 35.5 | tank |
| bandwidth (MHz) | 0.963, 0.882 | 0.821, 0.812 | 0.863, 0.870 | model |
| phase margin (deg) | 60.8, 62.1 | 57.5, 59.4 | 65.2, 65.6 | model |
| model agreement (%) | 4.18, 4.22 | 3.94, 3.96 | 4.42, 4.22 | loop |
| static phase after trim (deg) | 52.28, 53.15 | 53.64, 54.52 | 54.21, 53.78 | loop |
| jitter (ps, estimate) | 0.772, 0.731 | | | model |

With the fourth coarse slice, the shorter coarse side at ss is 34.0 MHz, and a die calibrated cold at Q = 10 that runs hot with the coil's Q at 7.5 keeps 6.7 MHz of it beyond 0.6 step, where the three-slice varactor missed by 3.8 MHz. The preset switch's opening now steps the tail gate by 0.43 to 0.48 mV, against 0.04 mV on the schematic, which moves the oscillator by up to 111 kHz at ff (46 ppm) before the loop takes it up. Its cause is about 4 fF of wiring between preset and the tail gate inside the filter row.

![Oscillator core layout](doc/vco_layout.png)

The oscillator core as `layout/vco.py` of 081abea draws it, the layout that CI checked.

### Fine pump beside the paper

Kucharski and Herzel compare their pumps in Table 1 of their paper (section 5.4). The pump bench prints the same figures for our fine pump at every corner, on the extracted pair. The curvature β = (d²I/dφ²)/(dI/dφ) comes from a linear fit to the gain curve within ±10° of the 54° static phase, from a second sweep in 4.5° steps on the 0.75 V hold. The noise FOM is S_CP/(I_CP · α) at 1 MHz, with S_CP the two-sided density at the fine node from ngspice .noise of each pump state with the offset, regulator and bias, weighted by its time in lock, and α the DN duty in lock. The supply rejection is the small-signal one at 1 MHz with the two held states weighted by α. The supply bench's pulsed run at ss, which the psrr row judges, also carries the charge that the switching nodes take from vcp.

| figure | tt | ss | ff | paper, nMOS pump |
|---|---|---|---|---|
| β (1/rad) | 0.0031 | 0.0156 | 0.0058 | -6 · 10⁻⁵ |
| noise FOM (A/Hz) | 1.14 · 10⁻¹⁸ | 1.43 · 10⁻¹⁸ | 0.98 · 10⁻¹⁸ | 9 · 10⁻²⁰ |
| supply rejection at 1 MHz (dB) | 47.9 | 35.8 | 53.3 | 30 |
| DC current of the pumps with bias and regulator (mA) | 2.32 | 1.97 | 2.79 | 2.9 at 4 mA peak |
| I_CP (mA) and α | 0.99, 0.21 | 0.85, 0.22 | 1.17, 0.19 | 4, 0.15 |

The figures come from the pump bench in the CI run of 081abea (extracted pair and oscillator core, schematic other blocks). The bend that β measures is a few nA over ±10°, against 30 to 80 nA of numerical error in each point, so β is resolved only to about ±0.003 /rad, and our |β| is some 50 to 300 times the paper's. The FOM is 11 to 16 times the paper's, because at 1 MHz the DN source is still in its flicker region. Its reference now carries half of the DN source's 1 mA at L = 4.5 µm, where the 50 µA reference mirrored by 20 gave 3.3 to 3.8 · 10⁻¹⁸ A/Hz (CI run of b60c63c). The DC current is 2.3 times I_CP at tt, against 0.73 in the paper, because both sources steer into the dump node between pulses instead of switching off, and the fine DN reference takes another 0.5 mA.

### Sensor taps

The sensor reads the PFD's flip-flop outputs qu and qd, ahead of the drivers that the pump pair loads, and the PFD gives qd a second inv_8 with its output open so that both flip-flops drive 27 fF of input pins. The low and search taps sit 2.25° above 13.3 and 15 % of the period, and the high tap 1.95° above 16.7 %. DN - UP at the sensor's averager reads the phase between ref and fb plus 1.33, 1.55 and 1.08° at tt, ss and ff (sensor bench, CI run of fb62412), 1.78° at ss and -40 °C and 1.40° at ff, 125 °C and 1.71 V (doc/crossings.md). The trim settles up to one code below the search tap's trip, so the search tap trips at 54.77° of input phase at tt. The trim bench converts the trips to the die's phase with the offset that it measures.

### Other figures

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| K_vf (MHz/V): vco bench and loop core | 29.7, 27.9 | 29.5, 26.6 | 31.2, 27.3 | vco, loop |
| K_vc over 0.3 to 1.2 V (MHz/V) | 66 to 83 | 70 to 82 | 49 to 85 | vco |
| tank swing, peak differential (V) and VCO current (mA) | 1.04, 6.16 | 0.86, 5.16 | 1.22, 7.32 | vco |
| band step (MHz) | 24.9 | 27.0 | 20.2 | vco |
| pump zero-current phase, fine and coarse at 0.75 V, code 8 (deg) | 57.2, 57.5 | 57.0, 58.8 | 58.2, 56.9 | pump |
| pump gain, fine and coarse (µA/deg) | 2.72, 0.261 | 2.34, 0.224 | 3.18, 0.306 | pump |
| ripple on vtune_f at 100 MHz (mV) | 5.7 | 3.5 | 9.7 | pump |
| vcp ripple from the pulsing pump (mV) | | 18.1 | | supply |
| divider and output buffer current (mA) | 0.37, 4.62 | 0.41, 4.46 | 0.43, 5.38 | divider |
| settling run, 150 cycles: corrected phase over the last 50, and its spread (deg) | 56.39, 0.33 | 56.37, 0.31 | 56.36, 0.27 | loop |
| transistor VCO against the fitted model (ppm) | -745 | -1045 | -555 | loop |
| ten-cycle runs: start error (ppm) | +56.9 | +76.1 | +51.9 | loop |
| ten-cycle runs: (late - early) / 2 and (early + late) / 2 of the fine node, drift predicted (mV) | 89.0, -11.3, -1.0 | 80.4, -8.5, -1.0 | 92.2, -11.1, -1.0 | loop |
| trim code, trim gain (deg a code) | 6, 1.83 | 6, 1.81 | 7, 1.82 | loop |

Every figure of this table comes from the CI run of 081abea, with the oscillator core extracted. The ten-cycle runs now start 52 to 76 ppm off the target frequency, against under 11 ppm with the schematic oscillator, and the common part of their fine-node moves (-8.5 to -11.3 mV) is well above the 1 mV that this start error predicts. Lock, counts and signs are not at risk (the half difference stays at 80 to 92 mV), but the start correction and the prediction leave a term out on the drawn core.

![Tuning curves at tt](doc/tuning_tt.png)

Tuning curves at tt, the extracted oscillator core solid and its schematic dashed (coil, vco_buf, div23_tspc, bias and ldo as schematics in both), drawn by `make plots` (`bench/plot_tuning.py`) on the sources of f2445b2, whose oscillator is that of 081abea, outside CI. Band 7 sits at 2.400 GHz on the extraction and 2.595 GHz on the bare schematic at vtune_c = 0.75 V.

### Trim over mismatch

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| untrimmed, code 8 (deg) | 56.1 | 53.5 | 58.1 | 53.8 | 57.9 | 58.8 | 54.5 | 56.8 |
| offset of the sensor from the input phase (deg) | 3.27 | 3.81 | 0.15 | 3.06 | 1.29 | 0.79 | 2.66 | -0.15 |
| search-tap trip on the die (deg) | 52.1 | 51.6 | 55.8 | 52.9 | 55.5 | 56.5 | 52.3 | 55.2 |
| trim code | 5 | 6 | 6 | 7 | 6 | 6 | 6 | 7 |
| static phase after trim (deg) | 50.5 | 50.0 | 54.5 | 52.0 | 54.2 | 55.0 | 51.0 | 55.1 |

Each sample is a fixed-seed mismatch draw at tt (trim bench of the CI run of fb62412, extracted pair, 170 to 183 CPU s a sample). The successive approximation keeps the highest code at or below the search tap's trip, so the trimmed phase lands up to one step (1.8°) under the trip. Every sample meets the static_phase_mismatch row (48 to 60°), but two lie under the 51 to 57° that the own goal asks of the corners (49.96 and 50.50°). With the flip-flops' loads balanced, their mismatch sets the sensor's offset, which runs from -0.15 to 3.81° over the samples. The closed-loop trim (`make trim-closed`) was last run on the schematic pumps of the previous revision and is not repeated here.

### Crossings

The pump, loop, supply and sensor benches on the extracted pair, and the vco bench with the coil's Q at 7.5, ran once outside CI at ss, -40 °C and ff, 125 °C, both at 1.71 V with the passives at the other extreme (`make crossings`). Both crossings lock and meet the pump, spur and static-phase rows. With the sensor on the PFD's flip-flop outputs, their loads balanced, the pump's new DN reference and the 10.2 kΩ divider, the loop bench trims ss, -40 °C to 54.76° and ff, 125 °C to 56.51° (outside CI), inside the project's 51 to 57° target. The sensor's offset from the input phase is 1.33° at tt, 1.78° at ss_cold and 1.40° at ff_hot. The loop and vco benches ran again at both crossings on the extracted oscillator core (081abea, outside CI): both lock, ss_cold trims to 54.61° and ff_hot to 57.65°, 0.65° over the project's 57° target but inside the 48 to 60° row (57.66 and 58.31° on two other words there), and the coarse margin with the hot coil is 7.3 and 10.9 MHz there. The coil's fall to Q = 7.5 hot is now a figure of the vco bench at every corner, with its own row coarse_margin_hot_coil. The figures are in `doc/crossings.md`.

### CPU

The CI run of 081abea on a clean clone, with the oscillator core drawn and three configurations, took 29.9 minutes of wall time and 184.5 CPU minutes on the machine's counters (8 cores). The flow ended 355 s after the build began, `make check` took 159 s, and the configurations of the pump pair (231 s) and the oscillator core (474 s) ran beside the flow. The loop configuration then took 1437 s: 1155 s for its spec check and 280 s for its four faults. The loop bench took 1046, 966 and 1127 CPU s at tt, ss and ff, against 805 CPU s at tt in the CI run of fb62412 with the schematic oscillator. Its early and late ten-cycle runs at tt took 230 and 251 CPU s, and the extracted oscillator adds 557 capacitors to the core. Every bench ended within 21 % of its time-out, the nearest being the pair bench (122 of 600 s), the vco bench (353 of 1800 s) and the tank bench (237 of 1200 s).

Every bench runs one ngspice process at a time on the one core that signoff gives it, and signoff runs eight benches at once on the 8 cores of this machine. The table is the budget as measured in the CI run of `.ci/run` on a clean clone of b60c63c, with the run of 8486e44 beside it (wall minutes of each bench and corner, and the bench's CPU minutes). CPU seconds are not a fixed cost here: the same loop bench took 29.7 CPU minutes at tt in one run and 35.0 in the next with more runs beside it, so the budget is kept in wall time.

| step | tt | ss | ff | CPU (min) | 8486e44 (wall, tt ss ff) |
|---|---|---|---|---|---|
| make build up to the flow (co-simulation images, pair GDS) | 0.1 | | | | |
| flow (8 threads, beside make check and the pair's configuration) | 9.1 | | | 26.0 | 9.0 |
| make check (pytest, testbenches, synthesis, reset test, model), beside the flow | 3.9 | | | | 2.6 |
| pump pair configuration (DRC, LVS, extraction, pair bench at 2.2 to 2.8 a corner, fault), beside the flow | 5.7 | | | 7.3 | 7.1 |
| vco bench | 7.6 | 6.7 | 7.8 | 22.0 | 8.8, 7.4, 9.0 |
| pump bench | 8.6 | 8.5 | 8.6 | 25.7 | 11.3, 11.3, 11.6 |
| trim bench, 8 samples at tt | 7.0 to 7.6 a sample | | | 58.1 | 11.6 to 14.6 a sample |
| supply bench | | 13.3 | | 13.3 | 9.3 |
| loop bench | 35.0 | 30.8 | 34.6 | 100.4 | 29.7, 28.5, 32.1 |
| model bench | 4.9 | 3.1 | 3.0 | 11.0 | 5.4, 3.3, 3.1 |
| sensor bench | 4.7 | 4.4 | 4.6 | 13.7 | 3.8, 3.6, 4.2 |
| divider bench | 1.6 | 2.1 | 2.5 | 6.2 | 2.0, 1.7, 1.8 |
| logic bench (no corners) | 1.7 | | | 1.7 | 1.4 |
| flow bench (no corners) | 0.1 | | | 0.1 | 0.2 |
| loop configuration's spec check, all benches | 49.3 | | | 259 (every bench of both configurations) | 53.6 |
| faults of the loop configuration (3, 2 cores each) | 6.4 | | | | 8.6 |
| whole `.ci/run` | 65.0 | | | | 73.8 |

The cuts of b60c63c were these, each measured beside the slower form:
- The trim bench's mismatch samples run on the merged fingers, because the kit divides every mismatch term of its core devices by sqrt(l·w·mult). A sample fell from 11.6 to 14.6 minutes to 7.0 to 7.6 (pump runs from about 34 to 9 ms a step), so the loop bench's corners started 8.8, 14.4 and 14.6 minutes into the spec check instead of 14.8, 20.0 and 21.4.
- The flow adjusts met1 by 0.9 and runs pin access once, which took it from 619 to 506 s at two threads with the same die and zero violations (`flow/README.md`), and `make check` and the pump pair's configuration now run beside it. With 8 threads beside those runs, global placement took 150 s against 16 s at two threads on a quieter machine, so the flow did not get shorter in CI.
- The pump bench saves only the nodes that it writes (figures equal to every digit), and the model bench runs its kick run with KLU and reads the die area from the routed DEF (figures equal to 6 digits).

A second clean-clone run of the same benches (commit 5cb9d0e, whose only code change reads the die area in the flow module) gave every figure equal and took 58.4 minutes: build 7.1 (the flow ended 425 s after the build began), spec check 45.0, faults 6.3, with the loop bench's corners starting 7.8, 10.9 and 12.1 minutes into the spec check and running 29.2, 28.6 and 32.8 minutes. The same commit's times differ by 10 to 14 % between runs on this machine (58.4 to 66.3 minutes for the schedule of 5cb9d0e).

A third attempt (commit 42609f2) started the loop configuration at once, with the flow routing beside it on every core and holding a lock that the benches reading the routed logic waited on, and `make check` and the pump pair's configuration beside at the lowest priority. It took 63.1 minutes and failed. The flow slowed the eight first benches from 6 to 7.3 minutes to 10 to 12.6 (vco and pump CPU minutes rose by a third as well), so the loop bench's corners started 12.7, 15.7 and 16.5 minutes into the spec check and ran 35.7, 36.1 and 40.9 minutes, and the pair's bench at tt, at the lowest priority beside eight busy cores, ran past its 10 minutes of wall time. Every figure of the loop configuration was equal to the earlier runs. `.ci/run` is back to the schedule of 5cb9d0e, whose 58.4 minutes stay the best figure. The same schedule on a clean clone of 574685f, this revision's code, took 66.3 minutes and 312 CPU minutes on the machine's counters (build 6.1 with the flow ending 368 s in, spec check 54.5, faults 5.7), with the loop bench's corners starting 9.2, 13.0 and 14.3 minutes in and running 40.1, 36.7 and 40.1 minutes: every figure was equal, and the loop bench's CPU minutes at tt were 38.5 against 29.1 in the run of 5cb9d0e, so the machine, not the schedule, moved most of the difference.

The loop bench sets the end of the spec check by itself, and the aim is out of reach for this design of CI. signoff gives each bench command one core; the locked rows put the loop's after the vco, pump, trim and supply rows, so its corners start only once 8 to 10 of those 15 runs have ended (7.8 minutes at best); its chain on one core (at tt in the run of b60c63c fit 5.0, settling run 4.8, first pass 2.7, model parameters 1.3, trim figures 5.9, early run 8.1 and late run 7.1 CPU minutes) took 28.6 to 40.9 minutes in the three runs; and the faults follow the spec check (5.5 to 6.4 minutes). With the build hidden entirely that leaves about 42 minutes. The ten-cycle runs cannot be shortened without dropping cycles or steps a VCO cycle, which the specification's ten reference cycles and the loop runs' 50 steps a VCO cycle rule out, so ci_time stays in `signoff/pending` with its three attempts.

Rows not yet met or not yet built are listed in `signoff/pending` with their reasons, and CI prints that list.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines and in CI. It judges every row of the specification from `signoff/pll.toml`, which includes the locked limits in `signoff/pll.limits.toml`. Each drawn cell has a configuration of its own that includes its locked limits and checks the cell's DRC, LVS, extraction and its bench on the cell alone: `signoff/cp_pair.toml` for the pump pair (pair bench) and `signoff/vco.toml` for the oscillator core (tank bench). The last line of a run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. `.ci/run` builds everything and runs `signoff run` on each configuration in `signoff/`. The routed logic is the one long build step and only the loop configuration reads it, so `make check` and the drawn cells' configurations run while the flow routes, and `.ci/run` then prints `signoff/pending` and runs the loop configuration on every core.

Magic's full rules mark the gate of every kit varactor (cap_var_lvt) as a tap without a contact (licon.16), one mark a finger, and a varactor that the kit's own Magic generator draws is marked the same way, while the kit's KLayout deck passes both. This is a fault of the kit's rule deck, so that one rule on the oscillator core stays listed in `signoff/pending` with a reason that starts with 'tool:', and the oscillator's configuration ends SIGNOFF OPEN rather than PASS while it does. Every other rule of both decks is clean.

## Use

The two commands to run are:

- `make check`: the pytest tests of the bench measurements and models, the modulator's testbench, the lock-detect and trim testbench, synthesis of the logic with Yosys (no latch, no warning), the reset test and the model's assertions (`make model`).
- `make loop` (or `make loop CORNER=ss`): the loop bench at one corner. The settling run keeps the regulator, bias, PFD, pumps and filters as transistors with the oscillator and divider fitted to their own benches at that corner. Its modulator runs with dither on, as the product resets. A first pass of the core, the model's parameters and the trim figures follow it, one run at a time, and two ten-cycle runs of the whole core on transistors then start in lock, 10° early and 10° late, at the trim code that the logic chooses.

Both install the Python packages that they use. `make bench BLOCK=cp CORNER=ff` runs one block bench: cp (the pump bench), ldo (the supply bench), div (the divider bench), pair (the extracted pump pair alone), tank (the extracted oscillator core alone), or any bench's own name (vco, pump, divider, supply, sensor, loop, model, trim, logic, flow). Each bench target builds only what its bench reads, so the vco bench on a fresh clone does not wait for the flow. `make model` runs the real-number model with its assertions, `make trim-closed` runs the trim with every decision taken by the transistor sensor (outside CI, about 50 CPU minutes), and `make plots` redraws `doc/tuning_tt.png` and `doc/lock_tt.png`. `make gds` draws the pump pair and the oscillator core into `build/cp_pair.gds` and `build/vco.gds` with `$PYTHON_EXE` (a Python with the klayout module), and `make layout` then runs `signoff run` on `signoff/cp_pair.toml` and `signoff/vco.toml` (DRC, LVS, extraction and the cell's own bench). `make crossings` runs the pump, loop and vco benches on the extracted cells at the crossings of `bench/crossings.py`, outside CI; the vco bench's own hot-coil point holds the coil at Q = 7.5. `make flow` places and routes the control logic with the stock OpenROAD flow (`flow/run.sh`, part of `make build`, about 26 CPU minutes with 8 threads in CI), and the flow bench times the routed result. `make budget` runs the model bench at tt, which measures every noise source and computes the jitter, and draws `doc/phase_noise_tt.png`. `make datasheet` writes `doc/datasheet.md` and the rows table of this file from the last `signoff run` left in `build/`.

Every bench runs one ngspice process at a time, because signoff gives each bench one core. Each bench folder gets `profile.txt`, one line a run with its CPU seconds and ngspice's own counts (time points, rejected steps, Newton iterations, load and factor time), and each bench prints `bench_cpu_s` and `bench_wall_s`. A deck that holds the drawn pair includes a copy of the extracted netlist in which parallel fingers of equal size are merged into one device of m = count with their junctions summed, as LVS merges them. The merged device also takes mult = count, and the kit divides every mismatch term of its core devices by sqrt(l·w·mult), so a run with mismatch on merges them too and draws each merged device with the spread of its fingers' total area. Kit varactors on the same three nets and of equal size are merged into one device of m = count as well, but only with mismatch off, because the kit divides their mismatch terms by sqrt(vm), which m does not reach. A merged and an unmerged set gave the same .ac capacitance and the same oscillation frequency to 7 digits (21 fingers against 3 devices, outside CI).

## Registers

| address | name | fields |
|---|---|---|
| 0x00 | control | 0 enable (resets to 1), 1 dither (resets to 1), 2 band_override, 3 trim_override, 4 restart (pulse) |
| 0x04 | divide | 24:20 nint, 19:0 frac; words outside 23.4 to 24.6 are refused (resets to 24.0) |
| 0x08 | band | 3:0 override value, 11:8 band in use |
| 0x0c | trim | 3:0 override value, 11:8 code in use |
| 0x10 | status | 3:0 state, 4 lock, 5 cal_fail, 6 search_fail, 7 word_error, 15:8 loss-of-lock count |

The states are idle 0, wait 1, search 2, locking 3, trim 4, track 5 and failed 6. A refused word sets word_error, keeps the word in use and leaves the loop locked, and the next accepted word clears it. A new word starts a new search once its handshake into the fb domain completes. A zero fraction with dither off puts the modulator in integer mode: from the first fb edge at which it sees both, whichever of the word and the dither bit arrives last, its accumulators and carry flops stay at zero and p holds nint, so the ratio is the integer part on every cycle. A search that fails, or a second lock timeout 100 µs after release, ends in the failed state with search_fail set, en low and preset high, until a restart, a new word, an enable toggle or a reset.

## Files

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, plus the parents `divider`, `pump_path` and `pll_core` |
| `layout/` | `cp_pair.py` and `vco.py`, the klayout.db scripts that draw the pump pair and the oscillator core from their schematics' devices, and `devices.py`, their drawing of single kit devices and the netlist reader |
| `rtl/` | the control logic, one module a file, with the modulator `mash111.sv` |
| `flow/` | `synth.ys`, the Yosys check of the logic, and `run.sh`, `config.mk`, `constraint.sdc`, `post_cts.tcl` and `fastroute.tcl`, which take it through the stock OpenROAD flow (see `flow/README.md`) |
| `model/` | `loop.py`, the linear loop, `budget.py`, the noise budget, `area.py`, the area estimate, and `rnm/` with `rnm.py`, the real-number model around the real logic |
| `bench/` | bench scripts run by `signoff`, their measurement code (`measure.py`, `spice.py`, `blocks.py`), the noise runs (`noise.py`, `vco_noise.py`), the flow bench (`flow.py`) and the co-simulation tops in `bench/cosim/` |
| `tests/` | pytest tests, the logic testbenches, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the configurations (`pll.toml` for the loop, `cp_pair.toml` for the drawn pair, `vco.toml` for the drawn oscillator core), the locked limits and the pending list |
| `doc/` | the datasheet and its generator `datasheet.py`, the design review table, the design failures, the crossing runs and the plots |
