current_design pll_ctrl

# CLOCKS
# fb is timed at its shortest period, ratio 20 at 2.46 GHz.
set ref_period 10.0
set fb_period  8.1
create_clock -name ref -period $ref_period [get_ports ref]
create_clock -name fb  -period $fb_period  [get_ports fb]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# DRIVERS AND LOADS
# Every input comes from a buf_2 (the boundary buffers of pll_core, or a bus master's
# output stage). Every output sees about 300 um of met1 (52 fF at the kit's 0.172 fF/um)
# and one buf_2 input (2.4 fF).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.055 [all_outputs]

# PORT BUDGETS
# Ports on ref count from the mean clock arrival at the registers, because the bus
# master and the analog blocks' consumers sit on the same die behind a tree from the
# same root. Before the tree is built this is a plain -clock ref.
source /opt/signoff/sdc.tcl
set ref_clock [at_mean_arrival ref]

# register bus
# A bus master's clock-to-output, its decode and the route take up to 3.0 ns, and its
# flop sees prdata 3.0 ns before the edge. Its fastest output changes 0.3 ns after it.
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay  {*}$ref_clock -max 3.0 $bus_inputs
set_input_delay  {*}$ref_clock -min 0.3 $bus_inputs
set_output_delay {*}$ref_clock -max 3.0 [get_ports {prdata[*]}]
set_output_delay {*}$ref_clock -min 0.0 [get_ports {prdata[*]}]

# analog controls and status
# These settle within half a reference period. The analog blocks and the status
# readers take them at leisure, so there is no hold requirement.
set slow_outputs [get_ports {en preset band[*] trim[*] tap[*] lock cal_fail search_fail}]
set_output_delay {*}$ref_clock -max 5.0 $slow_outputs
set_output_delay {*}$ref_clock -min 0.0 $slow_outputs

# RATIO BITS
# p must settle within 2.0 ns of the fb edge at the divider's pins, counted from fb at
# the port, so the tree's insertion delay is inside the budget. The logic sits beside
# the divider with about 300 um of route each way (fb in, p out). At the kit's met1 RC
# (0.893 ohm/um, 0.172 fF/um) each wire is 268 ohm and 52 fF, an Elmore delay of 8 ps
# into a buf_2 pin, so 0.02 ns comes off for the two wires.
# The divider bench proves the chain with p changing as early as 0.2 ns after fb, so
# that is the hold requirement.
set p_budget [expr {2.0 - 0.02}]
set_output_delay -clock fb -max [expr {$fb_period - $p_budget}] [get_ports {p[*]}]
set_output_delay -clock fb -min -0.2 [get_ports {p[*]}]

# ASYNCHRONOUS INPUTS
# trip passes two flops in offset_trim, and rst_n is released through a two-flop
# synchroniser in each domain. Both keep a bound of half a reference period from the
# port and lose their hold check.
set async_inputs [get_ports {trip rst_n}]
set_input_delay -clock ref 0.0 $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# CLOCK CROSSINGS
# ref and fb are asynchronous. The fb count crosses in Gray code into two flops, the
# acknowledge, request and dither bits cross into two flops each, and the divide word is
# copied only while the handshake holds it still. Instead of a clock group, which would
# drop every bound, each direction keeps one fb period from flop to flop so that the
# Gray bits never skew by a whole count, and hold is cut.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]
