# Real-number loop model

The model wraps the real control logic (`rtl/pll_ctrl.sv` with `rtl/mash111.sv`) in real-valued SystemVerilog models of the analog loop and runs in Icarus. Every block is one module in its own file, wired as in the transistor core by `rnm_loop`. The harness `rnm_tb` drives the reference clock and the register bus from a command script and writes a log, and `model/rnm.py` builds it, runs it and reads the log.

| file | block | behaviour |
|---|---|---|
| `rnm_pfd.sv` | pfd | two flops cleared together 0.4 ns after both are set, held clear while en is low |
| `rnm_pump.sv` | cp_fine, cp_coarse | UP and DN at I_cp, offset I_os (0.75 + code/32) while en is high |
| `rnm_filter_fine.sv` | filter_fine | R_th to VCP/2 and C1 on cp, R2 into C2 on vtune_f |
| `rnm_filter_coarse.sv` | filter_coarse | Cc integrates the coarse pump, preset pulls vtune_c to preset_v through 5 kΩ |
| `rnm_sensor.sv` | sensor | DN minus UP averaged by two poles (300 and 100 ns), compared with the tap on the ref rising edge |
| `rnm_vco.sv` | vco | band frequency + K_vf (vtune_f - 0.75) + K_vc (vtune_c - preset_v) |
| `rnm_divider.sv` | divider | each fb period lasts 16 + p VCO cycles, p read just after the fb edge that starts it |

## Numerical method

The pump currents are constant between PFD edges, so both filters are integrated exactly at every change of current and on a 1 ns tick. The fine filter uses the closed-form matrix exponential of its two-node RC network. The divider integrates the VCO frequency by the trapezoidal rule on the same updates and places each fb edge by extrapolation within the last tick before it. With a 0.25 ns tick the fractional spur moved by 0.01 dB, so the 1 ns tick is kept.

Both tuning nodes clamp at 0 and 1.5 V, because the pumps cannot drive past their rail. The VCO uses vtune_c only over 0.3 to 1.2 V, where the coarse varactor still tunes. A die's static-phase shift enters as an extra offset current of I_cp · shift / 360 in both pumps, so it moves the static phase equally at every trim code.

The model leaves out noise, the PFD dead zone and any curvature of the pumps.

## Parameters

`model/rnm.py` passes one dict as plusargs, and a missing plusarg stops the run. The model bench measures every value at its corner. The defaults below are the tt figures.

| key | tt default | meaning |
|---|---|---|
| i_cp_fine_a, i_os_fine_a | 1.0 mA, 150 µA | fine pump current and offset at code 8 |
| i_cp_coarse_a, i_os_coarse_a | 100 µA, 15 µA | coarse pump current and offset at code 8 |
| k_vf_hz_per_v, k_vc_hz_per_v | 32.4 MHz/V, 70 MHz/V | fine and coarse VCO gain |
| band_hz | 2.61 GHz to 2.22 GHz in 26 MHz steps | frequency of each band at vtune_f 0.75 V and vtune_c at preset_v |
| preset_v | 0.75 V | vtune_c held during the search |
| r_thevenin_ohm, c1_f, r2_ohm, c2_f, cc_f | 5 kΩ, 6 pF, 16 kΩ, 1.4 pF, 150 pF | filter elements, C2 with the varactor load |
| static_phase_offset_deg | 0 | static-phase shift of the die |
| sensor_trip_deg | search 54.2, low 48.2, high 60.1 | sensor trip phase at each tap |

## Scripts and logs

A script holds one command a line. Addresses and data are hexadecimal.

| command | action |
|---|---|
| `wait US` | advance the simulation |
| `write ADDR DATA`, `read ADDR` | one register bus transfer |
| `reset 1`, `reset 0` | assert or release rst_n on a ref falling edge |
| `trace 1`, `trace 0` | log the VCO phase at every ref rising edge |
| `ratio 1`, `ratio 0` | log p and the modulator's inputs at every fb rising edge |
| `stop` | close the log and finish |

The log holds status changes (`E`: lock, cal_fail, search_fail, en, preset, band, trim, tap, rst_n), a sample every 200 ns (`S`: VCO phase in cycles, frequency, vtune_f, vtune_c, cp, sensed phase), bus transfers (`W`, `R`), traced phases (`P`), fb edges (`F`: p as the divider reads it 0.05 ns after the edge, then nint, frac in hexadecimal and dither as the modulator sees them after that edge) and a closing `END` line. A run without `END`, or with a line that does not parse, raises `RnmFailed`.

## Use

`make model` runs the assertions below into `build/model/` and fails on any of them. The model bench calls `cold_start_us(params, folder)` and `frac_spur_dbc(params, folder)`, and the logic bench (`bench/logic.py`) runs its cases through `run(case, params, folder)`. A case is a dict made by `make_case` with a name, its script lines and any parameters that differ from the run's.

| assertion | result at tt defaults |
|---|---|
| cold start at 23.4 with band search, lock and trim | lock 43.16 µs after reset, band 10 (0.38 step off), code 8, lock held |
| fractional spur at 24 + 1/64, dither on (its reset value) | -62.0 dBc |
| word 5 MHz beyond the top of band 9 | longest lock after the change 8.37 µs, against 12.41 µs |
| 36° die | code 15 and cal_fail |

With dither off the spur comes from the modulator's own periodic sequence and read -49.3 dBc from reset (make model before dither reset to on). That level depends on the accumulators' start state: a run whose dither was on only for the first few cycles after reset read -61.3 dBc. With dither on throughout, the spur is -62.0 dBc.
