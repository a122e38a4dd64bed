Design review
=============

The plan was reviewed before design work by three passes that had only the specification and the plan. They worked concrete cases by hand and with short scripts on the kit's model equations, and simulated no circuit. A second reading of the plan added cases 14 to 17, and a further pass over the plan for the logic, the model and the trim, with the first loop's netlists, benches and results, added 18 to 26. One pass over the plan's second phase (CI time, margins, the pump figures of the paper, the integer-N mode and the drawn oscillator) added 27 to 31. Each row gives the failing case, its severity, what we changed, and the bench, row or test that covers it. Rows marked *planned* name the work that will add the cover.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With C1 6 pF, R2 4 kΩ and C2 4 pF the fine filter's poles fall at 2.8 and 19 MHz, not 5 and 10 MHz, because C2 loads the pump node through R2. At ss with the highest coarse gain the phase margin drops to 53 to 55°.
     - serious
     - R2 16 kΩ, C2 1 pF including the fine varactor, Cc 150 pF. Poles near 4.1 and 12.8 MHz, margin at least 57.9° over the listed spreads.
     - model bench, rows bandwidth and phase_margin at every corner, each the worst of N 23.4 and 24.6 at both ends of the measured K_vc range
   * - 2
     - The cap_var_lvt C-V curve moves by about ±112 mV at ss and ff, and its steep part is only 0.13 V wide. A varactor biased at one point loses a third of its slope at ss, and the bandwidth falls to 0.63 to 0.70 MHz.
     - serious
     - Fine varactor split into AC-coupled slices biased 0.15 V apart from a res_high_po ladder on vcp.
     - vco bench figure kvf_mhz_v at every corner; model bench, row bandwidth, with K_vf measured at the bands in use for 23.4 and 24.6
   * - 3
     - A 3 mA tail gives only 0.58 V peak differential with Q = 10, which moves K_vf, the coarse range and the VCO noise.
     - serious
     - VCO current about 6 mA for 1 V peak differential.
     - vco bench figures amplitude_v and current_ma; loop bench row power
   * - 4
     - A coarse range of 1.6 steps at tt shrinks to about 1.25 steps at ss, because the bank step grows with the MIM density while the captured varactor swing falls. The band overlap drops to about 25 %.
     - serious
     - Coarse range at least 2 steps at tt, with the coarse varactor's transition centred in 0.3 to 1.2 V.
     - vco bench, row band_overlap at every corner
   * - 5
     - With a fractional word the modulator alone moves the PFD phase by about ±30°, so no 50-cycle window stays within ±2° and both lock rows would read 0 on a locked loop.
     - serious
     - The loop bench judges the PFD phase less the modulator's own quantisation phase, read from the co-simulated modulator's output.
     - loop bench, rows lock_typical and lock, with a word of 23.4; test of corrected_phase_deg in tests/test_measure.py
   * - 6
     - With only the real filter as its load, the pump's linearity sweep measures headroom. The fine node runs to 1.25 V at 18° and 0.25 V at 90°, and the coarse node to a rail.
     - serious
     - Each output is held at its lock voltage through a 100 µH bench inductor from a source, with the real filter kept for the ripple. The coarse pump is swept at 0.3, 0.75 and 1.2 V. Because 150 pF and 100 µH ring at 1.3 MHz with little damping, the mean current is read at a zero-volt meter in series with each pump rather than at the hold source.
     - pump bench, row pump_linearity
   * - 7
     - A triode DN switch with large overdrive droops with C1, and over a 90° pulse the mean current bends by 1.6 to 2.1 % of span.
     - serious
     - DN current from a saturated NMOS source with at least 10 kΩ output resistance at 1 mA down to 0.43 V, steered by the switch.
     - pump bench, row pump_linearity at every corner
   * - 8
     - During band search the live pumps drag the fine node toward vcp, and a 256-cycle count resolves only 0.375 of a step. Many channels end with the coarse node at its limit and the loop slips.
     - serious
     - PFD held in reset and offsets off during the search (en low), vtune_c preset at mid-range, and a fifth step over 1024 cycles comparing the chosen band with its neighbour.
     - en and preset inputs built into pfd, cp_fine, cp_coarse and filter_coarse; logic bench cold-start cases at both ends of each band around the model; model bench, row cold_start
   * - 9
     - The ten-cycle transistor runs cannot start in lock from the settling run, which holds no tank or divider state. The tank takes 14 to 80 ns to start at ss and the first edge falls anywhere.
     - serious
     - The divider starts at one known state right after an fb edge, the modulator's state is carried over from the settling run, and the reference delay is set from a short first pass so the first compared edge is 10° early or late of the settled phase. The plan's start of the tank at a voltage peak does not work in ngspice: the coil shorts outp and outn at the operating point, and a uic start cannot set the kit MOSFETs' body nodes. A current pulse of about C times the swing across the tank starts it within about 2 ns instead, and en is held low for the first 1.5 ns so that the PFD flops start clear.
     - loop bench, rows lock and static_phase; figures early_first_phase_deg, late_first_phase_deg and vco_fit_error_ppm
   * - 10
     - cal_fail cannot tell a good trim at an end code from a failed one (42° trims to 51.2° at code 15).
     - moderate
     - Sensor taps at 13.3 % and 16.7 % (48° and 60°) for two verify decisions after the search. cal_fail only outside them.
     - taps built into sensor, sensor bench; logic bench cases at 42° (code 15, no flag) and 36° (flag); tests/lock_trim_tb.sv
   * - 11
     - A plain 150 µA PMOS offset source adds about 30 µS from vcp, so the fine node misses 26 dB of supply rejection with a flat 22 dB regulator.
     - moderate
     - Offset and trim legs cascoded and biased from vcp (at most 15 µS), regulator at least 25 dB to 1 MHz at ss. The fine pump's DN current no longer dumps into vcp: both fine sources dump into a node held at cp, which took the pulsed ripple on vcp from 58 to 4 mV.
     - supply bench, row psrr at ss, and its vcp_ripple_mv figure; the supply bench at ff, 125 °C and 1.71 V outside CI (doc/crossings.md)
   * - 12
     - The modulator's term of the jitter budget is about 1.0 ps, not 0.3 ps, because 93 % of it lies from 3 to 50 MHz where the filter has two poles. The margin to 1.5 ps is 1.35x.
     - moderate
     - The budget computes the modulator's noise through the real transfer and keeps 0.3 ps for folding by the pump's residual curvature.
     - model bench at tt with `model/budget.py`, row jitter; the modulator comes to 0.80 ps at N = 23.4, and its real sequence, dither on or off, agrees with the formula within 0.2 % (tests/test_budget.py). The budget found the pumps (0.62 ps) and the oscillator over their lines of 0.15 and 0.2 ps; the oscillator's bias filter was lowered to 95 kHz. The 0.3 ps allowance for folding is not computed and is not in the jitter figure.
   * - 13
     - About 550 devices at 50 steps a cycle put each ten-cycle run near 4 minutes and the loop bench at 18 to 36 minutes a corner, so CI could pass its time on 2 cores.
     - moderate
     - Each loop run is its own ngspice process with its CPU time printed, and the transistor runs go in parallel.
     - loop bench figures cpu_*_s
   * - 14
     - A steady frequency error below one edge in 256 reference cycles (up to 9.4 MHz) never makes two windows differ by 2, so lock stays asserted with the clock 2000 ppm low.
     - serious
     - Loss of lock compares fb and reference counts accumulated since lock, and drops lock at a difference of 2.
     - logic bench case at a steady 5 MHz error, and the planted fault that restarts the counts every window; tests/lock_trim_tb.sv
   * - 15
     - At ss the coarse range after the search may leave about 1 MHz, while the fixed-band drift as the die heats (coil Q 10 to 7.5) is about 9.4 MHz. The fine path then shifts the static phase toward the dead zone and no search runs.
     - serious
     - The coarse range on each side of the preset must cover 0.6 step plus the fixed-band drift over -40 to 125 °C at every corner, and the drift with the coil's Q fallen to 7.5 hot as well.
     - vco bench, own rows coarse_margin and coarse_margin_hot_coil at every corner. The second takes the drift of a die calibrated cold at Q = 10 that runs at 125 °C with the coil's Q at 7.5, from one more point of the bench. The three-slice coarse varactor missed it by 3.8 MHz at ss. A fourth slice with its gate on vcp and the second slice moved to 0.9 V give the range above the preset that ss lacked, and the extracted oscillator meets it at every corner (vco bench on the drawn core; doc/crossings.md)
   * - 16
     - Nothing bounds the arrival of p at the divider. At a change from 23 to 24 a late p3 with the new lower bits makes the chain divide by 16.
     - serious
     - fb is the last cell's modout, and its rising edge is the feedback edge. The cells read p3, p2, p1 and p0 in that order after it, and the bits must settle within 2.0 ns of that edge at the divider pins.
     - divider bench, own row divider_count, with the bits arriving 2.0 ns after fb; `flow/constraint.sdc` bounds p at 1.98 ns from the fb port (rows flow_setup and flow_hold), and the loop bench's ten-cycle runs put the routed delay at the slow library (1.33 ns) on the modulator's output
   * - 17
     - Trim can start while the static phase still settles on the coarse path's 7.5 µs time constant, so a 62° die trims to a code that leaves it outside 48 to 60°.
     - serious
     - The first trim decision waits five coarse time constants at the lowest K_vc (about 40 µs) after the pumps are released.
     - logic bench case of a 62° die with the target 0.6 step from the band centre at the lowest K_vc (code 3, no flag); tests/lock_trim_tb.sv checks the first decision 4000 cycles after en rises. The case also passes with the wait cut to 3 µs in a copy of the logic, because lock and the first 5 µs step already hold the first decision back by about 10 µs, so it does not prove the wait by itself.
   * - 18
     - A second early and late pair for the trimmed phase, a trim bench whose every decision waits for the sensor's averager in a closed loop, and the model with its fault at every corner bring CI to about 290 CPU minutes.
     - serious
     - The ten-cycle runs run at the trimmed code only, and the code-8 value is shifted by the measured trim gain. The trim bench measures each sample's zero-current phase at two codes and its trip phase at each tap on transistors, runs the trim logic on those figures and measures the static phase at the chosen code. The closed-loop transistor trim is a make target outside CI. The model bench stays under 3 CPU minutes a corner.
     - CPU of every bench run, printed as cpu_*_s; trim bench, row static_phase_mismatch
   * - 19
     - Ten cycles last 100 ns against 160 ns for 1/(2π f_c), so the ten-cycle fine-node moves change by only 4 to 6 % when K_vf is off by 30 %, and the moves carry the modulator's charge and the oscillator's offset, which the linear model lacks.
     - serious
     - The model follows the settling run's corrected phase through its recovery from the 20° start. The ten-cycle runs are compared as (late - early) / 2, which cancels the terms common to both. K_vf in the core is printed from the early and late runs.
     - loop bench, row model_agreement (figures settle_model_error_pct and ten_cycle_model_error_pct) and figure k_vf_core_mhz_per_v beside k_vf_bench_mhz_per_v
   * - 20
     - The frequency error of the transistor VCO (up to 1036 ppm) drifts the PFD phase by only 0.37° a cycle, so it explains only part of the lopsided ten-cycle moves (-30, -6 and -49 mV common to both runs at tt, ss and ff against about -6, +16 and -23 mV of drift). The ff lock row rested on a late move of +23 mV.
     - serious
     - The start voltages of the ten-cycle runs are corrected from the first pass's measured frequency, the sign is judged on (late - early) / 2, and (early + late) / 2 is printed beside the predicted drift.
     - loop bench, rows lock and lock_typical; figures start_error_ppm, half_fine_move_mv, common_fine_move_mv and drift_fine_move_mv. The other cause of the common part was the start state. The runs started cp at its cycle mean, but en rose where cp sits about 47 mV below its mean at the bottom of the offset sawtooth, so the fine filter held about 0.3 pC too much and drained it through the 5 kΩ divider during the run. The runs now start from the settling run's own node voltages at the moment of the lock cycle that maps onto en rising.
   * - 21
     - A divide write from 23.4 to 24.6 after the fourth search step, or a band override that cannot reach the target, leaves the coarse node at a rail and the sequencer waiting for lock with no flag raised.
     - serious
     - A new divide word restarts the search once its handshake completes. A lock timeout 100 µs after release reruns the search once and then raises search_fail.
     - logic bench cases for a word change in mid-search and an unreachable band override
   * - 22
     - The sensor's latch decides on the reference edge that also clocks the logic, and trip arrives 0.4 to 0.9 ns later, near the logic's clock delay at ss, while the last decisions sit near threshold.
     - minor
     - trip passes two synchroniser flops in offset_trim.
     - tests/lock_trim_tb.sv; logic bench trim cases
   * - 23
     - Fourteen varactors add 0.3 to 0.5 pF at vtune_f. A filter model without them reads the phase margin 2.5 to 4° high.
     - minor
     - The model's filter impedance comes from an .ac run loaded with the oscillator's measured tuning-port capacitance.
     - model bench, row phase_margin
   * - 24
     - The modulator's charge moves vtune_c by up to ±0.28 mV in a ten-cycle run against a 1.85 mV move from the 10° step, which shifts the interpolated static phase by up to ±1.5°.
     - minor
     - I_cp2 times the quantisation time from the modulator trace is taken off each coarse move before the interpolation.
     - loop bench, rows static_phase and static_phase_untrimmed; figures early_coarse_free_mv and late_coarse_free_mv
   * - 25
     - A 20 µs regulator wait, four 256-cycle steps, two 1024-cycle counts and four lock windows add up to 61 µs before any pull-in, so cold start cannot fit in 50 µs.
     - minor
     - The wait is 12 µs, the lock windows are 128 cycles, and the final compare uses two contiguous 768-cycle windows that share their middle sample, which carries one quantisation error instead of two and still leaves the target within 0.58 of a 23 MHz step. Release to lock is 43.2 µs before pull-in.
     - model bench, row cold_start; logic bench cold-start cases
   * - 26
     - A steady 5 MHz error is caught after 2 · N / Δf = 9.4 µs (940 reference cycles), not after 40 cycles, so a case with a deadline from the wrong formula would fail.
     - minor
     - The deadline is 2 · N / Δf.
     - logic bench case at a steady 5 MHz error; tests/lock_trim_tb.sv
   * - 27
     - A third filter pole near 8 MHz, with R3 and C3 loading C2 and the dual-path zero moved to f_c/8, costs 9.8 to 13.3° and takes the worst corner from 61.7° to 48 to 52°. A four-times larger Cc to rescue it stretches the coarse time constant to 30 µs, and the 40 µs trim wait then leaves -9.5° at the first decision.
     - serious
     - Any filter change is sized from the loaded ladder at the worst corner and keeps the margin at 57° or more. Of fifteen options run through the loop model with each corner's measured parameters, R2 at 26.5 kΩ lowers the loaded second pole from 10.8 to 7.9 MHz and the modulator term from 0.82 to 0.62 ps with 58.1° at ss. Third poles reached only 56.1 to 56.7° for the same term. Cc is unchanged, so the trim wait and the lock timeout stay. With the oscillator's tail change and the pump's new DN reference the bandwidth at ss fell to 0.796 MHz, and the divider at the pump node went from 10 to 10.2 kΩ a side, which gives 0.808 MHz and 57.9° at ss (model bench at each corner on eddbd04).
     - model bench, rows bandwidth and phase_margin and the own goals of 57° and 0.8 to 1.2 MHz at every corner; loop bench at tt on the new filter; the options table in the README
   * - 28
     - The CI budget did not close on its own lines, and the ten-cycle runs cost 69 ms a time step, six times what their devices predict. The serial chain of a loop corner was 27.5 minutes, and benches started up to four ngspice processes on one core token, so CI ran 16 processes on 8 cores and lost benches to their time-outs.
     - serious
     - ngspice's own counts showed two causes: the extraction gives every unit finger of the pump pair as its own device (509 in place of 108), and an XSPICE device in a deck cuts trtol from 7 to 1, which rejected a quarter of the steps at digital edges. The benches merge parallel fingers as LVS does, under mismatch too, because the kit divides every mismatch term of its core devices by sqrt(l·w·mult). The loop's decks keep trtol at 7 with the step held at 50 a VCO cycle, and every bench runs one ngspice process at a time. Time-outs are twice the wall time of a measured run. With the trim samples at half their cost, the loop bench's own chain of about 31 to 35 minutes on one core now sets the spec check's end, so the aim is not met: 65.0 and 58.4 minutes in the CI runs of b60c63c and 5cb9d0e, and 63.1 minutes with the loop configuration started first and the flow beside it (42609f2, not kept). With one core a bench and the loop's rows after 15 earlier runs, about 42 minutes remain even with the build hidden, so the aim stays listed with its three attempts.
     - profile.txt in every bench folder; loop bench figures cpu_*_s; the README's CPU table; ci_time in signoff/pending with its three attempts and best figure
   * - 29
     - Nothing clears mash111's accumulators at a word change, so after a dithered 23.4 a switch to 24.0 with dither off leaves 70 % of the outputs nonzero. The integer-N mode keeps the modulator's noise.
     - serious
     - While the fraction is zero and dither is off, mash111 holds its accumulators and carry alignment flops at zero and p at nint on every fb edge, so the clear acts whether the word or the dither bit reaches the fb domain last. The LFSR steps on, so every sequence from reset is unchanged.
     - logic bench cases integer_by_word and integer_by_dither (p on every fb edge after the entry, from a locked, dithered 23.4); tests/mash111_tb.sv; fault tests/faults/mash_integer_clear_dropped.patch on logic_bench; model bench figure jitter_integer_n_ps at 24.0, from the model's own modulator output
   * - 30
     - In lock the coarse path forces the pump's DN on-time to I_os2/I_cp2, so a sensor on the pump's drive nets reads the current ratio, and the phase at the PFD inputs lands at the tap less the drivers' skew (7.5 to 14.2°). The die at ss, -40 °C and 1.71 V trims to 48.4 to 49.8°.
     - serious
     - The sensor reads qu and qd, the PFD's flip-flop outputs ahead of the loaded drivers, and a second inv_8 on qd gives both flip-flops the same 27 fF of input pins. Its offset from the input phase is 1.33° at tt, 1.78° at ss, -40 °C, 1.71 V and 1.40° at ff, 125 °C, 1.71 V (sensor bench), against 4.8 to 9.9° with the unbalanced loads, and its taps sit 2.25° above 48, 54 and 60° of DN - UP. The loop bench at the crossings trims to 54.76 and 56.51°. The trim bench's 8 samples at tt trim to 49.96 to 55.11°, two of them under 51°, because the flip-flops' mismatch spreads the offset over 4°. A replica detector trimmed both crossings inside but was too slow for CI.
     - sensor bench offset and trips at every corner; trim bench at tt; loop bench static_phase and the own goal of 51 to 57° at every corner; crossing runs in doc/crossings.md
   * - 31
     - At 0.7 ps and 24.9 mW the jitter FOM is -229.1 dB, not -230 dB, and a bias filter lowers the reference's noise but not the tail device's own 0.37 ps.
     - minor
     - The targets are set together at 0.8 ps and -228 dB as own goals. Splitting the noise runs by device showed that the 0.37 ps given to the tail was mostly the 210 kΩ gate resistor's thermal noise (0.35 ps), with the tail device at 0.03 ps. The gate filter is now 1 MΩ, shorted by an nfet while preset is high, with the tail at L = 1 µm. It took the oscillator from 0.57 to 0.16 ps and the loop from 1.05 to 0.93 ps in the model bench at tt. The fine pump's DN reference now carries half of the DN source's 1 mA at L = 4.5 µm, which took the pumps from 0.61 to 0.34 ps and the loop to 0.764 ps at tt (model bench on 7bd5fa6, extracted pair), and the FOM to -228.2 dB at 25.77 mW (loop bench at tt), so both goals are met.
     - model bench jitter_ps, jitter_vco_ps, jitter_pumps_ps and the goals on jitter and the FOM; vco bench rows and its gate-filter settling run at every corner; loop bench rows at every corner
