# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix that is now in the design or its benches.

## Oscillator

- **Varactor overflow at the operating point.** The kit's cap_var_lvt model evaluates `log(cosh(v/0.125))`, and the first Newton steps of a gmin search put its gates at hundreds of volts, so ngspice stopped with "out of range for cosh". A shunt resistor is no cure because it changes the varactor's charge (16.6 fF fell to 4.4 fF at 0.3 V). Every deck that holds the VCO now sets the varactor gates at their taps with `.nodeset` and uses `gminsteps=0`.
- **Latched tank between points.** A second operating point in one ngspice session converged to a latched tank (outp 1.75 V, outn 0.11 V). Each tuning point now runs in its own process.
- **Slow drift after start-up.** With 55 kΩ gate resistors and a ladder of 2.9 kΩ segments the frequency still moved by 6 to 9 MHz after 50 ns, as rectified gate charge relaxed. Gate resistors are now 10 kΩ and 3.5 kΩ, ladder segments 0.5 kΩ, and the coarse coupling capacitors are smaller.
- **Weak start at ss.** The first pair (W = 48 µm) reached only 0.14 V at band 15 at ss and 125 °C, where the bias current is 16 % low. The pair is now 96 µm with switches doubled.
- **Model bin fault at ff and -40 °C.** An nfet with w=6 nf=2 (3 µm fingers) stopped with "u0 is not positive". The device uses nf=1.
- **Numerical damping.** An 8 ps step with trap gave a Newton overflow mid-run, and lowering xmu damped the tank by 15 %. Benches use a 5 ps step with plain trap.
- **Warm start of the tank.** A uic start fails because ngspice cannot set the body nodes of the kit MOSFETs, and `.ic` on outp and outn fails at the operating point because the coil shorts them. The all-transistor loop runs start the tank with a short current pulse of about C times the swing instead, which brings it within about 2 ns of its settled swing.

## Divider

- **Late p3 at ss.** At 2.7 GHz the ratio bits arrived 2.4 ns after fb and p3 was missed, so the first cycle divided by 31 instead of 23 and the sequence slipped. The last cell samples p3 one of its own clock periods after the edge that makes fb, less its clock-to-fb delay. The ratio bits must now settle within 2.0 ns of the fb rising edge at the divider pins, and the divider bench alternates changes at 0.2 ns and 2.0 ns.
- **Bench crash instead of a reading.** A wrong power-up count raised an error, so a planted fault would have crashed the bench rather than been caught. The bench now prints count_ok = 0 and its other figures.
- **Large waveform file.** The count run wrote 153 MB. It now saves clk, fb and p only (1.3 MB), which also cut its CPU time from 88 s to 61 s.
- **Device multiplier.** The kit's subcircuit models ignore `mult=`, so an instance with mult=4 simulates as one unit. Every multiple device uses `m=` or separate instances.

## Charge pumps and PFD

- **UP switch on the drain side.** It dumped its node's charge into the output at every reset pulse (+13 µA coarse, +14 µA fine), and the coarse pump's static phase sat near 100°. UP is now steered like DN.
- **PFD reset pulse.** A NAND, two buffers and an AND gave 0.65 ns pulses, and an a21oi with buf_4 drivers gave an up pulse that never reached full swing. The reset is one a21oi with buf_8 and inv_8 drivers, and the pulse is 0.30 to 0.54 ns over the corners.
- **Coarse static phase followed vtune_c.** It read 64°, 47° and 30° at 0.3, 0.75 and 1.2 V, because switches dumping to fixed levels let the source nodes follow cpc. The sources are cascoded and the switches steer into a dump node that an amplifier holds at cpc. The spread is now 0.7 to 2.1°.
- **Cascode switches from local rails.** Gate charge drew about 6 µA from a 10 µA replica rail and pulled the DN source node to 0.05 V. Bleed currents compressed at 1.2 V. Both were removed.
- **Drain dependence in weak inversion.** The coarse DN current fell 4 % at 0.3 V even at L = 2 to 4 µm. The MCN cascode, biased 0.15 V above ground from a replica, fixed it.
- **Bias amplifier overshoot.** With 0.46 pF of compensation a vbg step overshot by 50 %. The amplifier has 4 pF.
- **Kit device limits.** pfet_01v8_lvt needs L of at least 0.35 µm, and plain pfet_01v8 has a threshold near 1 V at ff and -40 °C, so every analog PMOS on the 1.5 V rail is lvt.
- **Pump bench settling.** The coarse 150 pF and the 100 µH hold inductor ring at 1.3 MHz with little damping, so the hold source's current never settled in a few cycles. The bench reads the mean current at a zero-volt meter in series with each pump and feeds each hold inductor the nominal current of its phase.

## Regulator and sensor

- **Regulator mirror in triode.** The first mirror used the regular pfet, whose threshold is near 1.0 V, so the feedback device sat in triode with 0.1 V across it and the rejection was only 14 dB at 1 MHz. The input pair and the mirror are lvt devices.
- **No rejection at dropout.** At ss and 125 °C the pass device has 0.21 V across it and a gm/gds of only 2 to 3, so a plain output capacitor gave almost no rejection and left two integrators in the loop. The output has 100 pF behind about 160 Ω plus 22 pF direct, with the pass gate as the dominant node.
- **Pass device leakage.** An lvt pass device at L = 0.35 µm leaked 62 µA at ff and 125 °C, and vcp rose to 1.62 V at 0.1 mA. It is W = 640 µm, L = 0.5 µm (13 µA), and the amplifier mirror was widened from 8 to 16 µm to win back rejection at ff, 125 °C, 1.71 V.
- **Sensor pulse stretching.** DN through a buffer and UP through an inverter were stretched by different amounts (35 ps against 67 ps), which moved the threshold by 1.2°. Both go through matched inverters into two averagers that are compared with each other.
- **Sensor tap switches.** 1 µm switches against 500 kΩ resistors gave a +0.65° offset. They are 4 µm wide, with an always-on copy in the other averager, and the ladder sections were trimmed for the averagers' load.
- **Optimistic rejection figure.** A small-signal run with the pump held still gave 36.3 dB at ss where the pump pulsing gives 31.8 dB, because it leaves out the charge that the switched nodes take from vcp at every edge. The supply bench judges the pulsed transient, with reltol 1e-4 so that the numerical floor stays below the response.
- **Kit resistor facts.** res_high_po is about 325 Ω a square (the 0p35 size about 1 kΩ per µm plus about 1 kΩ of contacts), not the 2 kΩ of res_xhigh_po, and `m=` on a res_high_po instance is ignored while it does multiply cap_mim_m3_1.

## Modulator and co-simulation

- **Parameters in the model card.** `"+frac=66666"` in `sim_args` stopped ngspice with "Undefined parameter", because the parser evaluates `=` inside the string. Plusargs use `:`.
- **Case of file names.** ngspice lowers the case of every string in a card, so `ArgTest.vvp` became `argtest.vvp`, and the run printed only a warning and sometimes hung. The benches copy the images into the run folder under lower-case names and check that they exist.
- **Trace with an expression.** `$fstrobe` with an expression compiles in Icarus and fails at run time. The trace stores the edge time and writes one VCO cycle later.
- **Weak sum check.** The sum of y over 2^20 cycles missed a sign flip of the second stage and a misaligned carry, because those terms telescope out. The testbench adds an exact triple-integral check.
- **Repeated fb edges in co-simulation.** When ngspice backs up over a rejected time step it replays the bridge event, and the Icarus shim cannot take the first one back. The modulator in the all-transistor runs stepped twice per fb edge, which showed as every second value of the expected sequence. The co-simulation top drops an fb edge within 2 ns of the last one it accepted. The settling run's counts are checked against the fitted oscillator every cycle for the same reason.
- **Slip hidden by pairing.** The first pairing of ref and fb edges dropped a ref edge that had no fb partner, so a missing fb edge went unnoticed. The corrected phase now also requires consecutive ref edges, and a test removes one fb edge.

## Loop runs

- **Tank state at the operating point.** Setting tank and varactor nodes of the all-transistor core from the VCO bench's peak state stopped the first time step (cosh overflow in a coarse varactor, then "timestep too small"). The runs now start the tank with the current pulse above and leave the oscillator's nodes to the operating point.
- **Start frequency of the ten-cycle runs.** The runs start at the lock voltages of the settling run, whose oscillator is the model fitted on the VCO bench with ideal tuning sources. In the core the transistor VCO runs +282 ppm at tt, -728 ppm at ss and +1036 ppm at ff off that model, and at ff both runs pulled the fine node down. With 300 settling cycles the late run still moved it up (+23 mV), but with 200 cycles it moved down (-22 mV) and the ff lock row read 0. The settling run stays at 300 cycles. The fix, still open, is to correct vtune_c from the frequency that the first pass measures, so that the transistor loop starts in lock.
