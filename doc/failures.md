# Design failures

Each entry is a failure met while building the design, with its cause and the fix that is now in the design or its benches.

## Oscillator

- **Varactor overflow at the operating point.** The kit's cap_var_lvt model evaluates `log(cosh(v/0.125))`, and the first Newton steps of a gmin search put its gates at hundreds of volts, so ngspice stopped with "out of range for cosh". A shunt resistor is no cure because it changes the varactor's charge (16.6 fF fell to 4.4 fF at 0.3 V). Every deck that holds the VCO now sets the varactor gates at their taps with `.nodeset` and uses `gminsteps=0`.
- **Latched tank between points.** A second operating point in one ngspice session converged to a latched tank (outp 1.75 V, outn 0.11 V). Each tuning point now runs in its own process.
- **Slow drift after start-up.** With 55 kΩ gate resistors and a ladder of 2.9 kΩ segments the frequency still moved by 6 to 9 MHz after 50 ns, as rectified gate charge relaxed. Gate resistors are now 10 kΩ and 3.5 kΩ, ladder segments 0.5 kΩ, and the coarse coupling capacitors are smaller.
- **Weak start at ss.** The first pair (W = 48 µm) reached only 0.14 V at band 15 at ss and 125 °C, where the bias current is 16 % low. The pair is now 96 µm with switches doubled.
- **Model bin fault at ff and -40 °C.** An nfet with w=6 nf=2 (3 µm fingers) stopped with "u0 is not positive". The device uses nf=1.
- **Numerical damping.** An 8 ps step with trap gave a Newton overflow mid-run, and lowering xmu damped the tank by 15 %. Benches use a 5 ps step with plain trap.
- **Bias flicker at the loop bandwidth.** The first noise budget put the oscillator at 0.80 ps against its 0.2 ps line, 82 % of it flicker of the bias reference mirrored 300 times into the tail. The 21 kΩ gate resistor and 8 pF of tail gate made a 0.95 MHz pole, right at the loop bandwidth. The resistor is now 210 kΩ (95 kHz, 1.7 µs, inside the start-up wait), which took the oscillator to 0.55 ps (model bench noise runs at tt, outside CI).
- **Warm start of the tank.** A uic start fails because ngspice cannot set the body nodes of the kit MOSFETs, and `.ic` on outp and outn fails at the operating point because the coil shorts them. The all-transistor loop runs start the tank with a short current pulse of about C times the swing instead, which brings it within about 2 ns of its settled swing.
- **Gate resistor noise taken for the tail's.** The budget's tail group held the tail device, its diode and the 210 kΩ gate resistor together, and its 0.39 ps was read as the tail device's own flicker, to be cut with a longer device. Split by device at tt, the resistor's thermal noise gave 0.35 ps, the diode 0.15 ps and the tail device 0.03 ps. The resistor is now 1 MΩ and the tail is 1 µm long at twice the width, which gives about 16 pF of gate, so the pole falls to about 9 kHz. An nfet shorts the resistor while preset is high. The oscillator fell from 0.57 to 0.16 ps (model bench at tt, outside CI), and the budget now reports the tail, its diode and the gate filter apart.
- **Mirror headroom cold at ss.** A tail lengthened to 1 µm at the same width raised its overdrive, and the gate and the bias output fell to 0.27 V at ss, -40 °C and 1.71 V, 50 mV above that output's saturation. It also ran 2 % less current in the tank than the 0.5 µm tail, which cost 0.5 MHz of coarse margin at ss. The tail and its diode are now twice as wide, which keeps the overdrive of the 0.5 µm device and puts the gate at 0.36 V there.

## Divider

- **Late p3 at ss.** At 2.7 GHz the ratio bits arrived 2.4 ns after fb and p3 was missed, so the first cycle divided by 31 instead of 23 and the sequence slipped. The last cell samples p3 one of its own clock periods after the edge that makes fb, less its clock-to-fb delay. The ratio bits must now settle within 2.0 ns of the fb rising edge at the divider pins, and the divider bench alternates changes at 0.2 ns and 2.0 ns.
- **Bench crash instead of a reading.** A wrong power-up count raised an error, so a planted fault would have crashed the bench rather than been caught. The bench now prints count_ok = 0 and its other figures.
- **Large waveform file.** The count run wrote 153 MB. It now saves clk, fb and p only (1.3 MB), which also cut its CPU time from 88 s to 61 s.
- **Device multiplier.** The kit's subcircuit models ignore `mult=`, so an instance with mult=4 simulates as one unit. Every multiple device uses `m=` or separate instances.
- **Nodes beyond the rails.** At ff and -40 °C the node between the two series devices of a clocked keeper in div23 rose 0.34 V over vdd, and a stack node of the first cell's modulus flip-flop fell 0.47 V below vss when modin fell with clk. The keepers are now an inverter and a transmission gate, and the an device sits next to xm with modin at vss.
- **Stack node between clk and an.** In the first cell's toggle stage an turning off dumped its channel charge onto the isolated node between it and the clocked device, 0.30 V over vdd at ff. The stack is now clk, then m and p in parallel, then an at vdd.
- **Steady run hid the worst case.** After that reorder a run at a fixed ratio read 0.23 V, but the count run read 0.307 V where a p edge met a clk edge, and the ff crossing at 125 °C read 0.327 V where p met an. The clocked PMOS and the p PMOS of the first stage are 2 µm instead of 4 µm, and the p NMOS of div23 is 0.5 µm. The divider bench now reads the excursion of every chain node over the whole count run.

## Charge pumps and PFD

- **UP switch on the drain side.** It dumped its node's charge into the output at every reset pulse (+13 µA coarse, +14 µA fine), and the coarse pump's static phase sat near 100°. UP is now steered like DN.
- **PFD reset pulse.** A NAND, two buffers and an AND gave 0.65 ns pulses, and an a21oi with buf_4 drivers gave an up pulse that never reached full swing. The reset is one a21oi with buf_8 and inv_8 drivers, and the pulse is 0.30 to 0.54 ns over the corners.
- **Coarse static phase followed vtune_c.** It read 64°, 47° and 30° at 0.3, 0.75 and 1.2 V, because switches dumping to fixed levels let the source nodes follow cpc. The sources are cascoded and the switches steer into a dump node that an amplifier holds at cpc. The spread is now 0.7 to 2.1°.
- **Cascode switches from local rails.** Gate charge drew about 6 µA from a 10 µA replica rail and pulled the DN source node to 0.05 V. Bleed currents compressed at 1.2 V. Both were removed.
- **Drain dependence in weak inversion.** The coarse DN current fell 4 % at 0.3 V even at L = 2 to 4 µm. The MCN cascode, biased 0.15 V above ground from a replica, fixed it.
- **Bias amplifier overshoot.** With 0.46 pF of compensation a vbg step overshot by 50 %. The amplifier has 4 pF.
- **Kit device limits.** pfet_01v8_lvt needs L of at least 0.35 µm, and plain pfet_01v8 has a threshold near 1 V at ff and -40 °C, so every analog PMOS on the 1.5 V rail is lvt.
- **Pump bench settling.** The coarse 150 pF and the 100 µH hold inductor ring at 1.3 MHz with little damping, so the hold source's current never settled in a few cycles. The bench reads the mean current at a zero-volt meter in series with each pump and feeds each hold inductor the nominal current of its phase.
- **Fine DN dump into vcp.** While dn was low the fine pump sank its 1 mA from vcp, which put 42 to 58 mV of 100 MHz ripple on vcp, and supply rejection at ff, 125 °C and 1.71 V read 26.0 dB against 26. Both fine sources now dump into dmp, which an amplifier holds at cp as in the coarse pump. Between pulses the UP current feeds the DN source there. The ripple on vcp fell to 4.4 mV at tt and the rejection at that crossing rose to 29.7 dB (supply bench, schematic).
- **Three-way UP steering.** Steering the UP current to dmp between pulses and to vss during a DN pulse needed an nfet switch into dmp with 0.75 V of gate drive. It dropped 0.39 V and MUP fell to 0.72 mA. UP now dumps straight into dmp, and a 6 pF capacitor takes the charge of each DN pulse.
- **Fine dump pull-up too weak.** With a 160 to 240 µA pull-up, dmp sagged to 0.86 V at ss with cp at 0.9 V, because MUP runs up to 155 µA short of MDN with 0.4 V of headroom. The pull-up is now 220 to 320 µA.
- **Model bins moved the static phase.** Drawing the coarse offset legs as unit fingers of 2.36 µm put them in another width bin of the kit's model than their reference MPD (10.6 µm fingers). signoff runs ngspice in its HSPICE-compatible mode, where the bin follows the finger width, and the coarse static phase read 68° instead of 54°. A run without signoff's start-up file still read 54°. MPD, MPN and the legs now share one finger width in each pump, and the mirrors of iref with wider fingers (MUP, MPP, MPF, MPT) were widened by the 30 % that their bin gives away. Crossing runs use signoff's start-up lines.
- **PFD skew grew with the drawn pair.** The sensor reads DN and UP on the nets that drive the pumps, and with the extracted pair's wiring (up 50 fF, dn 33 fF) and the new dump path it saw the die's phase plus 8.2° at tt instead of 4.5°. The trim then stopped at 48.3° at tt, 0.3° inside its row. The sensor's taps moved 3.5° higher (8.5° above the die's targets), and the trimmed phase is 52.2 to 54.1° over the corners. At ss and -40 °C the skew is 14.2°, which leaves 48.4° there (doc/crossings.md).
- **Trim window missed a cold die.** At ss and -40 °C the coarse pump's zero at code 15 lay under the sweep window that the trim steps centre on a nominal die, and the loop bench stopped with "y never changes sign". The window now moves to the zero of the line through a sweep that missed it, at most twice.
- **Bench time-outs after extraction.** The extracted pair has 509 devices in place of 108, and the supply bench took 7 times its CPU. In the first CI run with the pair the model bench (three corners) and the supply bench (ss) ran past their time-outs while the loop and trim benches loaded the machine, so bandwidth, phase margin and psrr gave no value. The time-outs are now set from the extracted runs' CPU with room for that load.

## Regulator and sensor

- **Regulator mirror in triode.** The first mirror used the regular pfet, whose threshold is near 1.0 V, so the feedback device sat in triode with 0.1 V across it and the rejection was only 14 dB at 1 MHz. The input pair and the mirror are lvt devices.
- **No rejection at dropout.** At ss and 125 °C the pass device has 0.21 V across it and a gm/gds of only 2 to 3, so a plain output capacitor gave almost no rejection and left two integrators in the loop. The output has 100 pF behind about 160 Ω plus 22 pF direct, with the pass gate as the dominant node.
- **Pass device leakage.** An lvt pass device at L = 0.35 µm leaked 62 µA at ff and 125 °C, and vcp rose to 1.62 V at 0.1 mA. It is W = 640 µm, L = 0.5 µm (13 µA), and the amplifier mirror was widened from 8 to 16 µm to win back rejection at ff, 125 °C, 1.71 V.
- **Sensor pulse stretching.** DN through a buffer and UP through an inverter were stretched by different amounts (35 ps against 67 ps), which moved the threshold by 1.2°. Both go through matched inverters into two averagers that are compared with each other.
- **Sensor tap switches.** 1 µm switches against 500 kΩ resistors gave a +0.65° offset. They are 4 µm wide, with an always-on copy in the other averager, and the ladder sections were trimmed for the averagers' load.
- **Trim settled about 4° low.** The sensor's taps were set against ideal DN and UP pulses. On the die the PFD's up output, loaded by the pump switches, rises 0.75 ns after ref while dn rises 0.56 ns after fb and ends 0.06 ns earlier, so the sensor sees the phase plus about 4.5° while the pumps' own switching leaves their zero-current phase at the offset ratio. The search tap tripped near 49.4° on a nominal die, and 3 of 8 mismatch samples trimmed below 48° (47.09° the lowest). The ladder now places every tap 5° higher.
- **Sensor ramps too narrow for mismatch.** The sensor bench's ±4° ramps leave about 2° for offset, while a sample's offset reaches 1.6° and the PFD skew alone is 4°, so a sensor driven from the PFD fell off the ramp. The trim bench ramps ±8° at 8°/µs, which takes the same number of cycles.
- **Mismatch order.** The kit draws mismatch in instance order, so a sample's devices differ between decks whose instances come in another order. The sensor comes first in every trim deck, so it keeps the same devices in every run of a sample.
- **Closed trim run out of memory.** The closed-loop trim run kept every node and took 8.3 GB. Its deck saves only the nodes it reads.
- **Optimistic rejection figure.** A small-signal run with the pump held still gave 36.3 dB at ss where the pump pulsing gives 31.8 dB, because it leaves out the charge that the switched nodes take from vcp at every edge. The supply bench judges the pulsed transient, with reltol 1e-4 so that the numerical floor stays below the response.
- **Shorter sensor runs read high.** Each threshold flip falls about 1.4 µs after its ramp start or turn, the averagers' settling, whatever the ramp rate. Every shorter plan tried (a faster ramp with a narrower span, a 30-cycle lead after the first tap, no lead) read one tap 0.1 to 0.2° higher, and a 2 ns largest step let the latch resolve 4 ns after the edge at ff, exactly when the bench reads trip. The sensor run keeps its plan and its 0.5 ns step.
- **Kit resistor facts.** res_high_po is about 325 Ω a square (the 0p35 size about 1 kΩ per µm plus about 1 kΩ of contacts), not the 2 kΩ of res_xhigh_po, and `m=` on a res_high_po instance is ignored while it does multiply cap_mim_m3_1.

## Modulator and co-simulation

- **Parameters in the model card.** `"+frac=66666"` in `sim_args` stopped ngspice with "Undefined parameter", because the parser evaluates `=` inside the string. Plusargs use `:`.
- **Case of file names.** ngspice lowers the case of every string in a card, so `ArgTest.vvp` became `argtest.vvp`, and the run printed only a warning and sometimes hung. The benches copy the images into the run folder under lower-case names and check that they exist.
- **Trace with an expression.** `$fstrobe` with an expression compiles in Icarus and fails at run time. The trace stores the edge time and writes one VCO cycle later.
- **Weak sum check.** The sum of y over 2^20 cycles missed a sign flip of the second stage and a misaligned carry, because those terms telescope out. The testbench adds an exact triple-integral check.
- **Repeated fb edges in co-simulation.** When ngspice backs up over a rejected time step it replays the bridge event, and the Icarus shim cannot take the first one back. The modulator in the all-transistor runs stepped twice per fb edge, which showed as every second value of the expected sequence. The co-simulation top drops an fb edge within 2 ns of the last one it accepted. The settling run's counts are checked against the fitted oscillator every cycle for the same reason.
- **Slip hidden by pairing.** The first pairing of ref and fb edges dropped a ref edge that had no fb partner, so a missing fb edge went unnoticed. The corrected phase now also requires consecutive ref edges, and a test removes one fb edge.
- **Spur of a start state.** With dither reset to on, the model's spur case still wrote the control register without the dither bit when it set its trim override, so dither ran only for the first cycles after reset. The spur read -61.3 dBc, not the -49.3 dBc of a modulator without dither from reset, because a periodic sequence's spurs depend on the accumulators' start state. Overrides in the model's scripts now keep enable and dither at their reset values (-62.0 dBc with dither on throughout).
- **Residue in integer mode.** A switch from a dithered 23.4 to 24.0 with dither off left p moving, because the first accumulator kept the residue of the earlier word and fed it to the second and third stages on every cycle. In `tests/mash111_tb.sv`, 48588 of the 65536 outputs after the switch (74 %) were not ratio 24, and in the logic bench 4238 of 6225 fb edges. mash111 now holds its accumulators and carry flops at zero and p at nint while the fraction is zero and dither is off, and both check p on every fb edge after the entry.

## Loop runs

- **Tank state at the operating point.** Setting tank and varactor nodes of the all-transistor core from the VCO bench's peak state stopped the first time step (cosh overflow in a coarse varactor, then "timestep too small"). The runs now start the tank with the current pulse above and leave the oscillator's nodes to the operating point.
- **Start frequency of the ten-cycle runs.** The runs started at the lock voltages of the settling run, whose oscillator is the model fitted on the VCO bench with ideal tuning sources. In the core the transistor VCO ran +282 ppm at tt, -728 ppm at ss and +1036 ppm at ff off that model, and at ff both runs pulled the fine node down. vtune_c is now corrected from the transistor VCO's ratio to the model, measured in a first pass beside the settling run, and the runs start within 8, 45 and 61 ppm of the target at tt, ss and ff.
- **Start charge of the fine filter.** The runs started cp at its cycle mean in lock, but en rose where cp sits about 47 mV below its mean at the bottom of the offset sawtooth. The fine filter held about 0.3 pC too much and drained it through the 5 kΩ divider, a common move of about -24 mV in both runs. The runs start from the settling run's own node voltages at the moment of the lock cycle that maps onto en rising, 0.4 ns after that cycle's DN pulse.
- **Start-up transient of the VCO.** The transistor VCO runs up to about 1000 ppm fast for about 20 ns while its varactor gate bias settles, so a 14 to 18 ns first pass overstated its frequency and one tt run started 580 ppm off. The first pass lasts 34 ns and is read from 20 ns on.
- **Alternating clock periods.** The first divider cell loads alternate clock edges differently, so consecutive periods read 425.9 and 427.8 ps at tt. Frequencies are counted over even numbers of periods.
- **First fb edge and the start word.** The first fb edge moves by one VCO period for each unit of the ratio bits at the start (7 after reset in the first pass, the carried word in the runs), and one tt attempt landed 15° low. The edge is shifted by the word difference.
- **Settling run started at 32.5°.** The modulator's phase at the first compared edge (+12.2°) was not taken off the start error. The word sequence is computed in the bench and checked against the co-simulation trace.
- **Rectified offset on the fine node.** The fine varactor holds vtune_f about 5.5 mV above cp in the core, which the first pass now measures and the start state includes.
- **Model compared from the wrong start.** The settling run starts from preset voltages, 15 to 19 mV below the lock value of vtune_f and 6 to 7 mV above that of vtune_c, while the model started in lock. The model now starts from the same offsets, and both curves are referred to the mean of their last 50 cycles.
- **Steps rejected at digital edges.** An XSPICE device in a deck makes ngspice cut trtol from 7 to 1. In the all-transistor core that rejected 1879 of 7325 time points of the first pass and 6261 of 25975 in an early run at tt, where the maximum step alone asks for about 4100 and 13700. The loop's decks set `xtrtol=7`, which keeps the default, and the step stays at 50 a VCO cycle. The early run then took 15290 points with 186 rejected.
- **Unit fingers of the extraction.** The drawn pair's 490 unit fingers are separate devices in the extraction, and each bench that held the pair spent most of its time evaluating them (the pump bench's run at the 0.3 V hold took 460 s with 3546 equations). The benches now include a copy of the netlist in which parallel fingers of equal size are one device of m = count with their junctions summed, as LVS merges them. The same run takes 98 s with 1236 equations, and its figures agree to 4 or 5 digits. Runs with mismatch first kept every finger, on the reasoning that a merged device takes one random draw for all of them. The kit divides each mismatch term by sqrt(l·w·mult), so that draw has the spread of the fingers' total area, and the mismatch runs now merge them too (see below).
- **KLU lost a varactor node.** With the merged fingers and KLU, the early run at tt stopped at 1.3 ns with a cosh overflow in a fine varactor and "timestep too small". The same deck ran with the default solver, and so did the unmerged one with KLU. The loop runs use the default solver.
- **KLU in the oscillator runs.** With KLU, the oscillator's free-running runs stopped at the first step ("timestep too small" at a varactor node, once a cosh overflow). KLU is used only in the model bench's kick run, which runs again with the default solver if it stops, and its waveforms agree to 1.1 µV.
- **Trim samples on every finger.** The trim bench's pump runs under mismatch kept all 509 devices of the extraction and cost about 34 ms a step, against 8 ms merged. The kit divides every mismatch term of its core devices by sqrt(l·w·mult), so a merged device of m = mult = N draws the spread of its fingers' total area. Over 337 samples of the pair alone the fine and coarse currents agreed in mean and sigma within their sampling errors (largest difference 1.7 combined errors, in the coarse DN sigma), and the mismatch runs now merge those families. A trim sample fell from about 690 to 355 CPU s. Over 8 samples the trimmed phase read 52.64 ± 0.66° merged against 53.30 ± 0.53° before, a difference that 8 samples cannot resolve.
- **Benches beyond their core.** signoff gives each bench one core, but the vco, pump, sensor and loop benches ran two to four ngspice processes each, so CI ran up to 16 on 8 cores and benches ran past their time-outs on an idle machine. Every bench now runs its decks one after another.
- **Trim sample stopped at 40 ps.** With the trim bench's pump runs at steps of up to 40 ps, mismatch sample 7 at tt stopped with "Timestep too small" at 113.6 ns of its sweep at the chosen code, on the coarse meter's branch, in the CI run of 8486e44, and the mismatch row had no value. The same deck runs at 20 ps. A run that stops so is now run again at 20 ps, which gave code 10 and 51.81° for that sample. The first form of the retry echoed ngspice's words in the bench's own output, which signoff reads as a failed run, so the message now only says that the run stopped short. Why the 40 ps run stops on that die alone was not found.
- **Supply rejection moved by an exact change.** Merging the parallel fingers of the PFD's kit cells moved the supply bench's pulsed rejection at ss from 37.44 to 38.08 dB, although the netlists are equal device for device. The figure is a fraction of a millivolt on a switching node, so its numerical error is about that size. The pulsed run keeps the kit cells' fingers.

## Control logic

- **Keyword port.** `ref` is a SystemVerilog keyword, so a plain port of that name does not compile. The port is the escaped identifier `\ref`.
- **Lock kept across a restart.** A restart with the band overridden kept en high, so lock_detect kept its old lock and the sequencer went straight to trim on a band that could not reach the target. Every new search now clears the lock detector.
- **Pair compare too coarse.** Two separate 1024-cycle counts carry two quantisation errors, which leave the kept band up to 0.605 of a 23 MHz step from the target. The compare uses two contiguous 768-cycle windows that share their middle sample, so their sum carries one error (0.58 step), and it is shorter.
- **End bands refused too early.** band_search raised search_fail when an end band's own count missed the target by two counts of the compare window (about 6.4 MHz, a quarter of a step), so targets at 2.34 and 2.46 GHz that the end bands reach were refused. An end band now fails only when its miss exceeds 0.6 of the step measured between the pair's counts.
- **Synthesis environment.** A Yosys script does not expand `$PDK_ROOT`, so the Makefile links the Liberty file into `build/flow/`. `logger -werror` does not see slang's diagnostics, so read_slang also gets `-Weverything -Werror`.
- **Reset at time zero.** With reset held low from time 0 in Icarus, the fb-domain flops never saw a reset edge and p stayed unknown. The testbenches and the model's harness drive reset low 1 ps to 1 ns in.

## Loop model

- **Divider stalled while the loop was open.** The real-number divider advanced only when the VCO frequency changed, so with en low and vtune_c settled band 7 counted 159 edges instead of 259. It now advances on its own 1 ns tick.
- **Tuning node past the rail.** Only cp was clamped in the real-number model, so vtune_f reached 1.57 V and the steady-error case saw 4.1 MHz instead of 5 MHz. vtune_f clamps too.
- **Trim-delay case in the harmless direction.** With the target below the band centre the phase read high and the case could not catch an early trim. The target now sits 0.6 step above the centre at the lowest K_vc.
- **Coarse leak at ss and 125 °C.** vtune_c leaks 186 nS there, so a plain capacitor fitted to the coarse filter's .ac run left a 1.76 % error. The coarse model fits a leak and the lag of the link to the varactor line (0.003 %).
- **Fault crashed the bench.** The pump sweep's zero-crossing search raised when a half-width DN source moved the zero to 130°, so a planted fault would have crashed the model bench. The model bench fits the line itself and needs no crossing.

## Noise budget

- **Kick phases bunched.** The oscillator's period from the model's band table was 0.08 % off, and a golden-ratio phase step between kicks collapsed the 36 kick phases into five clusters. The kicks step by 0.117 of a cycle, which leaves no gap over 0.16 cycle for a period error up to ±0.2 %.
- **Close-in oscillator noise too low.** The ISF's mean, read 2 to 5.5 cycles after each kick, missed a slow conversion of amplitude to phase through the varactor ties and bank nodes and was 3 to 7 times too small. The mean now comes from a DC current step into the tail node.
- **Edge jitter of 12 ps.** Holding a two-stage kit buffer at its threshold and reading its output noise let the second stage amplify the first stage's noise, and integrating from 10 kHz gave 12 ps an edge. Each stage's own devices are now referred to its input by its gain and divided by the input slew.
- **Slow pump noise overstated.** Weighting every pump density by its on-time counts flicker as d times its density, where a gated source gives d² below the reference frequency plus the white part folded from above it. For white noise the two agree. The plain weighting gave 2.1 ps for the pumps and their bias against 0.64 ps.
- **Regulator counted twice.** The pump and oscillator noise runs each returned the regulator's noise through the varactor ladder. The oscillator's run keeps it.
- **Threshold sweeps with the regulator.** With the regulator in the edge decks every point needed gmin stepping and the runs took over 10 CPU minutes. vcp is forced at the regulator's level there.
- **A test that could not fail.** pytest.approx keeps an absolute tolerance of 1e-12, far above densities near 1e-17, so a missing factor of 2 in L passed. Every density comparison sets abs=0.
- **Pump gain from an unsettled first point.** The model bench's three-phase sweep started at 45° straight after the operating point, where the pumps still settle by 0.5 to 1.2 µA a cycle. That point sat off the line (linearity 0.38 % against 0.02 %), and K_PD came to 153.0 µA/rad at tt against 157.0 in the pump bench. Every sweep now starts two 9° steps above its first kept phase and drops those two, which gives 157.5 µA/rad at tt and raises the bandwidth by 2 to 3 % at the three corners.
- **Detector swing of the raw sequence.** The modulator's phase alone swings ±40° at 23.4 and ±46° at 24.6 about its mean, because the sequence wanders slowly, and driving the pump curve with it overstated the folding. The loop follows the wander, so the budget passes the sequence through 1 / (1 + G) first, which leaves ±30° at 23.4 and -29 to +45° at 24.6 at tt. The folded noise fell from 0.044 to 0.025 ps.
- **Modulator noise through the filter's skirt.** With R2 at 16.5 kΩ the fine filter's loaded poles sat at 3.8 and 10.8 MHz, and the modulator's noise came to 0.82 ps at tt, over its 0.6 ps line. R2 is now 26.5 kΩ, which puts the second pole at 7.9 MHz and gives 0.62 ps with 58.1° of margin at ss, the worst corner. A third pole or a larger C1 or C2 cost more margin for the same term.


## Logic through OpenROAD

- **Ripple carries.** The kit's full-adder map made the modulator's 20-bit adders ripple carries of 16 ns at the slow library. The adder map is off, and hierarchical synthesis keeps ABC from turning the parallel-prefix carries back into chains (-2.4 ns when flattened).
- **Late ratio bits.** The set flip-flops' 1.35 ns clock-to-output and 0.8 ns of fb tree made p miss its 2.0 ns by 0.67 ns. Set flip-flops are not used, and the p registers are clocked from the fb port net ahead of the tree.
- **Band search decision too long.** The pair decision subtracted the window start, took five times the step and compared, 9.7 ns of logic, and missed setup by 0.18 ns at the slow library. The second count is registered and judged one cycle later (+0.27 ns).
- **Routes on met1.** At the kit's 0.2 routing adjustment, global routing left half of the wire on met1 among the cell pins, and detailed routing began with 1330 shorts and spacing violations and took five iterations and 3.7 minutes in CI. met1 is adjusted by 0.9 in `flow/fastroute.tcl`, so detailed routing begins with 699. Pin access also ran twice (about 2 minutes at two threads in global routing, and again in detailed routing), so detailed routing takes `-no_pin_access` and reuses the access points that global routing kept current.
- **Flow beside other runs.** With `make check` and the pump pair's configuration beside it in CI, the flow with 8 threads took 552 s, and global placement alone 151 s (513 CPU s). Alone on the same machine it took 298 s, with 15 s of global placement, so its threads lost most of their time to the runs beside them, and the build phase did not get shorter. The order in `.ci/run` stays: the reverse order, with the flow beside the loop configuration's first benches, measured worse (next note).
- **Flow beside the loop configuration.** With the loop configuration started at once and the flow routing beside it on every core (CI run of 42609f2), the flow took 616 s, and the eight benches beside it took 10 to 12.6 minutes in place of 6 to 7.3, so the loop bench's corners started 12.7 to 16.5 minutes in, later than the 7.8 to 12.1 of the run with the flow first. CI took 63.1 minutes against 58.4. Not kept: `.ci/run` builds the flow first again.
- **A sign-off run at the lowest priority.** In the same run the pump pair's configuration ran at nice 19 beside the loop configuration's eight benches, and its pair bench at tt had not ended after its 10 minutes, so the configuration failed. signoff's time-outs are wall time, so a configuration whose benches can time out never runs at a lower priority than the runs beside it. `make check`, which has no time-out, ran at nice 19 and passed in 1540 s.
- **Stock ABC has no delay target.** ABC_CLOCK_PERIOD_IN_PS changed nothing, and the stock flow reads the literal `$ref_period` from the SDC. Recorded, not worked round.

## Pump pair layout

- **Minimum metal area.** The first drawing failed m3.6 on the met3 tracks of the decode's series nodes, which each reach only one strip. A net that meets one strip now gets no track.
- **Via3 enclosure.** The capacitor tracks ended 0.2 µm past the centre of the 1 µm met4 risers and failed via3.4_a and via3.5. Tracks now reach the riser's half width plus 0.1 µm.
- **Long coarse mirror row.** With the coarse reference and the offset legs in unit fingers, one row made the block 287 µm wide. The legs sit between two quarters of MPD, and the rest of MPD and MPN fill mirrored rows above and below.
- **Wide capacitor strip.** The fine dump buffer's two capacitor groups made the strip of MIM capacitors 243 µm wide. The capacitors are now stacked in columns with met4 riser lanes, and the block width is chosen for the smallest enclosing square (192.6 x 206.7 µm).

## Oscillator layout

- **Varactor well too small.** Magic's varac.5 asks for the nwell 0.15 µm beyond the gate poly, and a varactor drawn with the 0.015 µm that the kit's own Magic generator leaves failed it. The well now runs 0.16 µm past the poly ends.
- **Varactor gates as uncontacted taps.** Magic's full rules mark the gate region of every cap_var_lvt as a tap without a contact (licon.16), 112 marks on the oscillator, and a varactor drawn by the kit's own Magic generator gets the same marks while the kit's KLayout deck passes both. It is a fault of the kit's Magic rules, listed in `signoff/pending` with a reason that starts with 'tool:', and the drawing is unchanged.
- **MIM via3 under via4.** Magic clips a via3 that a via4 overlaps on a MIM top plate and reported the cap contact width. The MIM's via3 array now stays out of the met5 spine's strip, and the pair's via3 sits beside its via4.
- **Ladder rpm spacing.** The ladder's resistors in a line with 0.6 µm between poly ends broke the 0.84 µm rpm spacing (rpm.2). The gap is now 1.3 µm.
- **Via1 enclosure on the varactor gate riser.** The met2 riser enclosed via1 by 0.075 and 0.065 µm on adjacent sides. It now starts 0.1 µm lower.
- **Lone MIM risers open.** xcgate and xcct, which sit alone in the gate filter row, got no via2 and no met2 pads and were open in LVS. The pads and vias are now drawn for them too.
- **Unequal twin tracks.** outn carried 19.6 fF more than outp, because only the upper twin track lay next to the vss track, and bankn3 11.5 fF more than bankp3, because its risers climbed one track further. Twin tracks are now stacked between two vss tracks and every bank node's riser climbs to the upper node track, which leaves outp and outn within 1.1 fF and each bank, fine and coarse node within 0.5 fF of its twin.

- **Tank 8 % slow on the first extraction.** With the fourth coarse slice and the fixed capacitors at 1.46 pF, the first extraction put band 7 at 2.217 GHz against 2.37 GHz on the schematic with its 30 fF wire estimates, and the tank bench's coverage at tt fell to -52 MHz. The drawn tank carries 112 fF between outp and outn, 107 fF from each side to vss, and Magic's met3 to met4 overlap over every MIM (about 4.4 % of each plate), about 0.4 pF of differential capacitance in all. The fixed capacitors were trimmed on the extraction from 18.98 to 16.46 µm squares (1.1 pF), which puts band 7 at 2.400 GHz at tt.
- **Phase margin under the goal with the drawn oscillator.** The model bench at ss on the extraction gave 56.99° against the 57° goal, with 0.434 pF at vtune_f where the schematic gave 0.206 pF. The varactors' wells and the vtune_f wiring load C2 through R2 and lower the filter's poles. C2 in the fine filter is now 0.78 pF, so the node holds what it held before, and the model bench at ss gives 59.35° and 0.812 MHz.
- **Varactor overflow in the kick run.** On the extraction the model bench at tt stopped in the oscillator's kick run with "-764.601 out of range for cosh" after the transient had started, and the retry without KLU did not run, because it looked only for the time-step message. The kick run now retries without KLU on either message, and the noise runs hold every varactor gate that the netlist has, the fourth coarse slice included, instead of a list written out by hand.

## Jitter margins

- **Long DN fingers and latch-up.** The fine DN source and its reference at 30 µm fingers and L = 4.5 µm put diffusion more than 15 µm from the tap ring, and Magic's DRC failed LU.2. Both are now drawn in 15 µm fingers (MND nf = 20, MDN nf = 40), which passes DRC and LVS. The fine DN row is 303 µm long and sets the block's width (302.5 x 247.8 µm, against 192.6 x 206.7 µm with the 1:20 mirror).
- **Time step at the 0.3 V coarse hold.** A build that kept the coarse DN source at 160 µm when its length went from 2 to 4 µm stopped in the pair bench's deck that holds cpc at 0.3 V, at the dn edge at 122.2 ns, at tt and ss ("trouble with node vhold_c#branch"). That source's Vdsat rose from 0.10 to 0.13 V, against the 0.15 V that the cascode replica leaves it. In hand decks on the extracted pair, the hold's current alternated between about +58 and -28 µA on successive steps from the 80 ns edge on while every node stood still, which is trapezoidal ringing, and the Newton iteration failed at the next dn edge. reltol 1e-4, trtol 1 or gear let the tt deck finish, but the fix is in the circuit. The coarse DN source is 320 µm wide at L = 4 µm, so it keeps its current density per square and its Vdsat of 0.10 V, and its reference is 128 µm (1:2.5). The ringing is then gone (under 0.3 µA), the deck runs to its end with no rejected step at tt, ss and ff, and the bench keeps its options.
- **Gate filter counted as the tail.** The oscillator's tail group held the tail device, its diode and the 210 kΩ gate resistor. Split by device, the resistor's thermal noise gave 0.35 ps and the tail 0.03 ps, so a longer tail alone would not have helped. The gate resistor is now 1 MΩ, shorted while preset is high, and the tail device is at L = 1 µm.
- **Sensor on the flip-flop outputs.** Taking the sensor's inputs from the PFD's flip-flop outputs instead of a replica detector brought its bench back to 215 CPU s at tt and a trim sample to 6 to 7 minutes. Its offset from the input phase was 4.2 to 7.6° over 8 trim samples at tt, the receivers' and flip-flops' own skew, so with the taps left at 48, 54 and 60° the samples trimmed to 44.84 to 49.75°. The change was reverted. The taps would have to move up by that offset, and its spread over corners is not measured.
- **Bandwidth at ss under its goal.** With the pump's new DN reference the model bench at ss gave 0.796 MHz at N = 23.4 and the lowest K_vc, under the 0.8 MHz floor (0.807 in the CI run of fd6b24b). The loop's gain at ss is the lowest of the corners, because the fine pump gives 0.827 mA there and K_vf at the low word is 25.8 MHz/V, against 28.4 in the loop core of the CI run of b60c63c, before the oscillator's tail and gate filter changed. Both divider resistors at the pump node are now 10.2 kΩ, which raises the proportional gain by 2 % and gives 0.808 MHz and 57.9° at ss, 0.962 MHz and 61.0° at tt and 0.937 MHz and 65.3° at ff, with the jitter at tt 0.768 ps (model bench at each corner on the sources of eddbd04, outside CI, extracted pair, schematic other blocks).
- **Flip-flop offset spreads over the crossings.** With the sensor on qu and qd again, the offset from the input phase is 5.2 to 5.9° at tt, ss and ff but 9.4° at ss_cold and 4.9° at ff_hot, because qu drives the upb inverter as well as the up buffer and rises late by an amount that follows the logic's speed. Taps centred on the three signoff corners alone would put the search tap's trip at ss_cold near 51.5°, and the rounding of the trim below it could leave that crossing under 51°. The ladder was re-sized so that the search tap trips 7.75° above 54° of ideal DN - UP, which trims ss_cold to 52.36°, ff_hot to 55.43° and the 8 samples at tt to 52.05 to 56.61° (doc/crossings.md).
- **Unequal flip-flop loads in the sensor's offset.** With the sensor on qu and qd, its offset from the input phase ran from 4.8° at ff, 125 °C to 9.9° at ss, -40 °C (sensor bench at the crossings), and the loop trimmed ff_hot to 57.30°, over the 51 to 57° target, with ss_cold at 51.62°. qu drives the inv_8 of upb and qd the buf_2 of the dnb chain, 27.0 against 11.0 fF of input pins, so qu rises later after ref than qd after fb, and more so as the logic slows. A second inv_8 on qd with its output open balances the loads, which brought the offset to 1.31° at tt, 1.78° at ss_cold and 1.40° at ff_hot (sensor bench, commit f66b0b5 with that inverter). The taps moved 5.5° down with it.
- **Folding curve short of the detector.** With the flip-flops' loads balanced, the static phase at code 8 rose to about 57.4° at tt, and at 24.6 the detector visits it -29 to +45°, up to 102.4°. The model bench's pump curve ended at 99°, so the budget stopped in the CI run of 8230725 and the jitter, bandwidth and phase margin at tt went unmeasured. The curve now spans 108 to 0°. With the point at 108° the cubic through the whole curve took the folding from 0.03 to 0.28 ps, because the curve bends between 0 and 18°, where the detector never goes (24.4 to 24.8 µA a step from 18 to 108°, 30.1 from 0 to 9°). The budget now fits only the points that bracket the visited phases, which gives 0.031 ps at a static phase of 57.3° and 0.029 ps at 54° (budget rerun on the model bench's tt output, outside CI).
