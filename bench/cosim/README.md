# Co-simulated divider for the settling run

In the settling run the VCO is an XSPICE `d_osc` and the divider chain is `settle_divider`, a behavioural Verilog top that runs in Icarus under ngspice's `d_cosim`. It counts rising VCO edges and divides by 16 + p. The p value comes from an instance of the real `rtl/mash111.sv`, which is clocked by the divider's own fb. The ratio is compared at the end of each cycle. This means the cycle that starts at an fb edge lasts 16 + p VCO cycles, where p is the value the modulator loads on that edge. The real chain behaves the same way.

fb stays high for 8 VCO cycles. Because p resets to 7, the first fb edge comes on the 23rd rising VCO edge. That edge also gets the card's `delay`. After that, fb and p change together, `delay` after the VCO edge that ends each cycle.

## Build

```
iverilog -g2012 -o settle_divider.vvp rtl/mash111.sv bench/cosim/settle_divider.sv
```

This is the same command that `make build` runs into `build/cosim/`. Before the run, the bench must copy the result into its own folder under a lower-case name.

## Deck

```
adivider [vco_d] [fb_d p3_d p2_d p1_d p0_d] divider_cosim
.model divider_cosim d_cosim simulation="ivlng" delay=10e-12
+ sim_args=["settle_divider.vvp" "+nint:23" "+frac:66666" "+trace:trace.txt"]
```

The input is the single VCO bit. The output is the vector `word` = {fb, p[3:0]}, which d_cosim maps most significant bit first:

| position in the card | signal |
|---|---|
| 1 | fb |
| 2 | p3 |
| 3 | p2 |
| 4 | p1 |
| 5 | p0 |

Every bridge that brings these signals into the analog deck needs its own delay and edge times, because the defaults are 1 ns.

## Run-time settings

The plusargs in `sim_args` override the parameters, so a deck can change the word without a rebuild.

| plusarg | parameter | form | default |
|---|---|---|---|
| `+nint:N` | NINT | decimal, 19 to 27 | 23 |
| `+frac:H` | FRAC | hexadecimal, 20 bits | 66666 |
| `+dither:B` | DITHER | 0 or 1 | 0 |
| `+trace:FILE` | none | file name | no trace |

For each fb edge the trace file holds one line: the edge time in seconds (Verilog time, without the card's `delay`) and the p loaded on that edge. The ratio offset of the cycle that starts at that edge is y = p + 16 - nint.

## Pitfalls

- ngspice lower-cases every string in the model card. For that reason the `.vvp` file, the trace file and every directory in their paths must have lower-case names.
- A `=` inside a `sim_args` string goes to the parameter parser and stops the run, so the plusargs use `:` instead.
- If the `.vvp` file is missing, ngspice only prints `Unable to open input file` and `mismatched XSPICE/co-simulator input counts`. Sometimes it then hangs. The bench must check that the file exists before the run, and it must treat either message as a failure.
- d_cosim is called at every analog time step. It costs about 30 µs of CPU a step, and half of that is system time spent switching to the Icarus thread.
- `d_osc` places its edges from the analog time points. With a 1 ns step, a single period can be off by up to 0.004 VCO cycles. With a 10 ps step the error falls to 2e-5.

## Sequence known in advance

The modulator's words after reset depend only on the word, so the loop bench also steps `mash111` in Python (`mash_words` in `bench/loop.py`). It uses them to place the settling run's first reference edge, so that the corrected phase starts exactly 20° from 54°. A test compares them with a recorded trace of a 150-cycle settling run (`tests/cases/loop_settle_trace.txt`).
