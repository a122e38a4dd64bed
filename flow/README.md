# Control logic through OpenROAD

The control logic `pll_ctrl`, with the modulator `mash111` inside it, is placed and routed on sky130hd by the stock OpenROAD-flow-scripts in `$FLOW_HOME`. `flow/run.sh` calls the stock Makefile with `flow/config.mk` as its design configuration and writes every work folder (results, logs, reports, objects) under one folder, `build/flow/orfs` unless another is given as its argument. Nothing is written into `$FLOW_HOME`. The script fails if the stock flow fails or if the routed database, netlist, parasitics, SDC or GDS is missing at the end.

```
flow/run.sh                      # into build/flow/orfs
flow/run.sh /tmp/pll_ctrl_flow   # anywhere else
NUM_CORES=4 flow/run.sh          # threads for OpenROAD, 2 by default
```

The RTL is read by the stock synthesis with `SYNTH_HDL_FRONTEND = slang`, so Yosys reads the SystemVerilog with `read_slang`, as `flow/synth.ys` does in `make check`.

## Settings

| variable | value | reason |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs both corners in one session |
| SLOW_LIB_FILES | `sky130_fd_sc_hd__ss_100C_1v60.lib` | the kit's hot slow library, below the 1.71 V supply minimum |
| FAST_LIB_FILES | `sky130_fd_sc_hd__ff_n40C_1v95.lib` | the kit's cold fast library, above the 1.89 V maximum |
| ADDER_MAP_FILE | empty | the kit's full adders form a 20-bit ripple carry of 16 ns at the slow corner |
| SYNTH_HIERARCHICAL | 1 | ABC maps each module alone and keeps the modulator's parallel-prefix carries |
| DONT_USE_CELLS | adds dfstp, dfsbp, dfbbp, dfbbn | set flip-flops take 1.35 ns from clock to output at the slow corner, so registers that reset to 1 become reset flip-flops between inverters |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | routes with no violation, and a larger die shortens routing little (see Run time) |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | port budgets follow the clock tree, so timing is repaired after the SDC is read again on the built tree |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | repair aims slightly past zero at both corners |
| FASTROUTE_TCL | `flow/fastroute.tcl` | the kit's script with met1 held back to 0.9, so global routing puts the long horizontal wires on met3 instead of among the cell pins |
| DETAILED_ROUTE_ARGS | the stock arguments and `-no_pin_access` | detailed routing reuses the pin access of the global routing step, which its repairs keep up to date |

`flow/post_cts.tcl` also moves the clock pins of the four p registers from their leaf of the fb tree to the fb port net ahead of the root buffer. The tree takes about 0.8 ns at the slow corner, and without this skew the ratio bits miss their budget by 0.65 ns. The paths into those registers give up the same time and keep at least 0.71 ns of slack.

## Constraints

Both clocks and every port are constrained in `flow/constraint.sdc`. A 5 % derate (0.95 early, 1.05 late) applies to cells and nets at both corners, with a clock uncertainty of 0.10 ns for setup and 0.05 ns for hold. Every input is driven by a buf_2, and every output carries 55 fF (300 µm of met1 at the kit's 0.172 fF/µm and one buf_2 input).

| ports | clock | budget | reason |
|---|---|---|---|
| ref | ref, 10 ns | | 100 MHz reference |
| fb | fb, 8.1 ns | | ratio 20 at 2.46 GHz, the shortest fb period |
| psel penable pwrite paddr pwdata | ref, at the mean register arrival | input delay 3.0 ns max, 0.3 ns min | a bus master on the same die, behind a tree from the same root: its clock to output, decode and route |
| prdata | ref, at the mean register arrival | output delay 3.0 ns max, 0 min | the master's read mux and setup |
| en preset band trim tap lock cal_fail search_fail | ref, at the mean register arrival | output delay 5.0 ns max, 0 min | analog controls and status, taken at leisure, settle within half a reference period |
| p[3:0] | fb, from the fb port | arrival at most 1.98 ns, at least 0.2 ns | see below |
| trip, rst_n | none | 5.0 ns from the port, no hold check | two-flop synchronisers |

The ratio bits must settle within 2.0 ns of the fb rising edge at the divider's pins, so they count from the fb port with the tree inside the budget. The logic sits beside the divider with about 300 µm of route each way. At the kit's met1 RC (0.893 Ω/µm, 0.172 fF/µm) each wire is 268 Ω and 52 fF, an Elmore delay of 8 ps into a buf_2 pin, so 0.02 ns comes off the 2.0 ns. The divider bench proves the chain with bits that change as early as 0.2 ns after fb, which sets the hold requirement.

The register bus, status and analog ports use `at_mean_arrival` from the sign-off tool's `sdc.tcl`, which gives `-clock ref` before the tree and a reference pin at the mean register arrival after it.

ref and fb are asynchronous. The fb count crosses into ref in Gray code through two flops, the request, acknowledge and dither bits cross through two flops each, and the divide word is copied only while the handshake holds it still. We cut hold between the clocks and keep a setup bound of one fb period (`set_max_delay -ignore_clock_latency`) in each direction instead of declaring clock groups, because a group would also drop the bound that keeps the Gray bits within one count of each other.

## Bench

`bench/flow.py` is a command bench with no corners, and it does not run the flow. `make flow` runs `flow/run.sh` in the build step, and the bench opens the routed result (`6_final.odb` with the flow's `6_final.spef`) in one OpenROAD session for each library with the SDC read on the built tree. A missing file, report line or number fails the bench.

| figure | source |
|---|---|
| setup_slack_ns | worst setup slack, slow library, derated |
| hold_slack_ns | worst hold slack, fast library, derated |
| violations | the detailed router's last violation count in `5_2_route.log` plus `check_antennas` on the routed database |
| area_um2, cells | cell area and instance count without fill and well taps |
| die_area_um2 | die area |
| clock_to_p_ns | latest arrival at p[3:0] less the arrival at the fb port, slow library with the late derate |
| slow_hold_slack_ns, fast_setup_slack_ns | the other check at each library, for information |

`flow.clock_to_p_s()` gives the same delay to the loop bench, whose ten-cycle runs put it on the modulator's d_cosim card in place of the former 10 ps. It fails when the routed design is missing. The settling run's divider card is left alone, because its delay moves fb and its ratio bits are used inside the model.

## Results

Last run: `flow/run.sh` from an empty work folder with NUM_CORES=2, then `bench/flow.py`, on the RTL whose band search registers its second pair count (run 8 below) and whose dither bit resets to 1, with the routing settings of run F under Run time.

| figure | value |
|---|---|
| setup slack, slow (ns) | +0.270 |
| hold slack, fast (ns) | +0.102 |
| routing and antenna violations | 0 |
| cell area (µm²) | 29651 |
| cells | 2877 |
| die (µm²) | 68301, 261 µm square |
| clock to p, slow (ns) | 1.331, against 1.98 allowed |
| hold slack, slow, and setup slack, fast (ns) | +0.286, +1.312 |
| flow CPU and wall time | 876 s (849 user, 27 system), 9 min 0 s |
| bench CPU | 12 s |

The flow takes about 15 CPU minutes against the 10 budgeted. Pin access, run once in global routing, takes 2 minutes of it at two threads and detailed routing 3 minutes. These times were measured with other jobs on the machine and vary by about 15 % from run to run.

### Run time

We measured each change with NUM_CORES=2 from an empty work folder. Every run routed with no violation, and the flow's final report gave positive setup and hold slack in each.

| run | change | global route (s) | detailed route (s) | whole flow (s) | first-pass violations |
|---|---|---|---|---|---|
| A | CORE_UTILIZATION 40, PLACE_DENSITY 0.60 | 141 | 382 | 619 | 1330 |
| B | A with PLACE_DENSITY 0.50 | 135 | 366 | 598 | 1259 |
| C | A with CORE_UTILIZATION 30 and PLACE_DENSITY 0.40, a 301 µm die | 159 | 310 | 572 | 1207 |
| D | A with met1 held back to 0.9 in global routing | 158 | 324 | 579 | 699 |
| E | D without routability-driven placement | 171 | 429 | 703 | 775 |
| F | D with the pin access of global routing reused (this configuration) | 183 | 204 | 506 | 699 |
| G | F without timing-driven placement | 166 | 207 | 487 | 618 |
| H | F with PLACE_DENSITY 0.50 | 197 | 260 | 582 | 728 |

Global routing overflows nowhere even in run A (18 % of its capacity in use), so a larger die barely helps. The first-pass violations are met1 shorts and spacing among the cell pins, and they fall only when the global routes leave met1. Run F gives the same netlist and parasitics as run D. Run G saves a few seconds of placement, which is within the spread between runs, and its repair adds 430 µm² of cells, so timing-driven placement stays on.

In the CI run of b60c63c the flow ran with 8 threads beside `make check` and the pump pair's configuration and took 9.1 minutes, as long as before the change. Global placement took 151 s and 513 CPU s there against 18 s and 27 CPU s at two threads, global routing 93 s and detailed routing 129 s. Alone on the same machine after that run, `flow/run.sh` of b60c63c took 298 s with 8 threads (global placement 15 s and 44 CPU s, global routing 75 s, detailed routing 100 s) and 329 s with 4, so the flow's threads lose most of their time to the runs beside them. The reverse order, with the loop configuration started first and the flow beside its eight first benches, was measured in the CI run of 42609f2: the flow took 616 s there, the benches beside it slowed by about half, and CI took longer (63.1 against 58.4 minutes), so `.ci/run` keeps the flow first.

### Attempts

| run | change | worst setup slack, slow |
|---|---|---|
| 1 | stock synthesis with the kit's adder map | -6.5 ns after CTS, modulator carry (20 full adders in a row) |
| 2 | no adder map | -2.6 ns after CTS repair, modulator carry |
| 3 | ABC_CLOCK_PERIOD_IN_PS = 2700 | no change, the stock ABC script has no delay target |
| 4 | wrapped operators, Kogge-Stone adders, OpenROAD hierarchical | -3.4 ns routed, band_search `fail`; ABC aborted (code 134) on the top module, so the netlist was not kept |
| 5 | run 2 with the p registers on the fb port and no set flip-flops | -2.4 ns after CTS repair, modulator carry |
| 6 | run 5 with hierarchical synthesis | -0.177 ns routed, band_search `fail` |
| 7 | run 6 with Han-Carlson carries (SYNTH_OPERATIONS_ARGS) | -0.308 ns routed, band_search `fail` |
| 8 | run 6 with band_search's second pair count registered and judged one cycle later | +0.270 ns routed, +0.311 ns with dither resetting to 1 (this configuration) |

In run 6 the worst path ran from the fb count through band_search's subtraction of the window start, the 5x step and the comparisons into `fail`, about 9.7 ns of logic at the slow library. Run 8 registers the second count, so the decision starts from flops, and the search ends one reference cycle later.

## Not done

- Parasitics come from the flow's own OpenRCX extraction at nominal RC for both libraries. No RC corner is applied.
- The kit has no slow library at 125 °C or 1.71 V. The 100 °C, 1.60 V library is used.
- No LVS and no KLayout DRC of the routed logic (the stock `make lvs` fails as installed). The violation count is the router's DRC and the antenna check only.
- No equivalence check between the RTL and the routed netlist, and no gate-level simulation.
