# mystrobe_logic: timing constraints for the ORFS flow (flow/config.mk) at the slow and fast corners.
#
# Clocks: ref_clk (the reference, 195..205 MHz by REF.ref_code) and fb_clk (the divider's output, 200 MHz
# at lock, up to the fastest band's fb during the search), asynchronous to each other. Periods with room:
# ref 4.8 ns (208 MHz), fb 4.5 ns (222 MHz).
# Crossings (rtl/README.md): the Gray fb counts and j[7:0] into ref's first flops (mystrobe_phase), the
# watchdog's lost into ref and ref_div[1] and ack into fb (two-flop synchronisers), div_rstb's flop into
# the fb counters' asynchronous reset, and lost onto the output pins with no ref edge. They are timed as
# asynchronous clocks: no phase relation is assumed (no hold check across, and setup only as a bound on
# the data path, not clock to clock), and each keeps a bound on its data path so that a Gray count or the
# Johnson word reaches its first flop well inside one period.
#
# Port budgets count from the mean clock arrival at the registers (at_mean_arrival of the project's
# sign-off tool, /opt/signoff/sdc.tcl): '-clock CLK' before the tree, a reference pin once
# ::clock_tree_built is 1 (flow/post_cts.tcl reads this file again then).

current_design mystrobe_logic

set ref_period 4.8
set fb_period  4.5
set cross_ns   2.0      ;# bound on each crossing's data path (below half of either period)
set j_ns       1.0      ;# bound from the j pins to their first flops (a Johnson state lasts 312 ps at
                         # lock: the flops are placed at the pins, and the bound keeps them there)
set reset_ns   4.0      ;# bound on the fb domain's asynchronous resets (released while fb is static)

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk  -period $fb_period  [get_ports fb_clk]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# on-chip variation on top of the corner: 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# drivers and loads: a kit buffer drives every input (clocks too); each output loads 10 fF (an analog
# block's control input over a short route)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

source /opt/signoff/sdc.tcl
set at_ref [at_mean_arrival ref_clk]
set at_fb  [at_mean_arrival fb_clk]

# register bus (ref domain): the bring-up's interface launches addr, wdata, we and re from ref flops;
# 1.0 ns after the mean arrival at the latest, 0.1 ns at the earliest
set bus_in [get_ports {addr[*] wdata[*] we re}]
set_input_delay {*}$at_ref -max 1.0 $bus_in
set_input_delay {*}$at_ref -min 0.1 $bus_in

# power-on reset: asynchronous assert; its release reaches the ref domain through the reset
# synchroniser and the fb domain while fb is static (the divider is held from reset)
set_input_delay {*}$at_ref -max 1.0 [get_ports rst_n]
set_input_delay {*}$at_ref -min 0.1 [get_ports rst_n]
# no removal check on the asynchronous reset's release: it is asynchronous to both clocks
set_false_path -hold -from [get_ports rst_n]

# j[7:0]: the divider's Johnson state, moving with fb's own divider clock: fb-domain data sampled by ref's
# first flops; it arrives with fb (fb = not j7)
set_input_delay {*}$at_fb -max 0.0 [get_ports {j[*]}]
set_input_delay {*}$at_fb -min 0.0 [get_ports {j[*]}]

# outputs to the analog blocks, rdata to the bus: 1.0 ns before the next ref edge's mean arrival
set_output_delay {*}$at_ref -max 1.0 [all_outputs]
set_output_delay {*}$at_ref -min 0.0 [all_outputs]

# asynchronous clocks: every path between them (the synchronisers' first flops, the Gray counts, j into
# js0, div_rstb into the counters' reset, lost onto the pins) is bounded on its data path alone...
set_max_delay $cross_ns -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_max_delay $cross_ns -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
# j into its first flops, tighter than the other crossings
set_max_delay $j_ns -ignore_clock_latency -from [get_ports {j[*]}]
# the fb domain's asynchronous resets (rst_n, and rst_n AND div_rstb's flop for the Gray counters): both
# edges come while the divider is held and fb is static (rtl/mystrobe_fbcount.sv, mystrobe_refwd.sv), so
# they need only a bound of about one fb period
set_max_delay $reset_ns -ignore_clock_latency -from [get_clocks ref_clk] -to [all_registers -clock fb_clk -async_pins]
# the watchdog's lost onto the pins lock, hold, pfd_rst, tsel and err acts with no ref edge (R9): its time
# counts in fb cycles (at most 21), so the output budget against ref is replaced by a plain bound
set_max_delay [expr {$cross_ns + 1.0}] -ignore_clock_latency -from [get_clocks fb_clk] -to [all_outputs]
# ...and has no hold check (no phase relation between the clocks)
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
