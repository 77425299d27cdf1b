# ============================================================================
# constraint.sdc  timing of the control logic
# ============================================================================

# ---- clocks ----
# div_clk runs at 160 MHz, 6.25 ns at the slow corner. The flow and the fast corner use 6.0 ns, so a session
# may set div_period before it reads this file.
if {![info exists div_period]} { set div_period 6.0 }
set ref_period 8.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers and loads ----
set apb_inputs    [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs   [get_ports {prdata[*] pready pslverr}]
set comparator    [get_ports {hi lo}]
set analog_controls [get_ports {en pfd_rst_n band[*] icp[*] bleed_en vtune_force dcc_en lock lol cal_fail}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

source /opt/signoff/sdc.tcl
set ref_outside [at_mean_arrival ref_clk]

# ---- APB ----
# A host APB bridge on ref_clk drives the bus straight from its registers and samples prdata into its own, so
# inputs are valid 30 % into the period and outputs are needed by 70 %. That leaves 40 % of the period to the
# combinational read path from paddr to prdata.
set_input_delay  {*}$ref_outside -max [expr {0.30 * $ref_period}] $apb_inputs
set_input_delay  {*}$ref_outside -min 0.0                         $apb_inputs
set_output_delay {*}$ref_outside -max [expr {0.30 * $ref_period}] $apb_outputs
set_output_delay {*}$ref_outside -min 0.0                         $apb_outputs

# ---- comparator ----
# hi and lo come from vcomp's own sg13g2_dfrbp_1 pair on the rising edge of ref_clk, so they are synchronous.
# 2 ns covers those flops' clock-to-Q at the slow corner, their clock wire against this tree and the route.
set_input_delay {*}$ref_outside -max 2.0 $comparator
set_input_delay {*}$ref_outside -min 0.0 $comparator

# ---- analog controls and status ----
# pfd_rst_n changes on the falling edge of ref_clk and must have settled at the PFD 1 ns ahead of the next rising
# edge. The static controls and the status pins share that budget.
set_output_delay {*}$ref_outside -max 1.0 $analog_controls
set_output_delay {*}$ref_outside -min 0.0 $analog_controls

# ---- divider modulus ----
# p must be stable at the divider cells within the read window p_to_read_ps = 4238 ps after div_clk rises at this
# block's div_clk port, the least over ratios 20, 23, 24 and 28 at the slow corner (mmd bench, CI run T of commit
# 8861017). 0.3 ns of it is left to the wire from this block to the four divider cells, a route of up to 1 mm on
# Metal3 behind the port buffer. The port edge is the reference, so the tree's latency counts against p.
# Every read of the previous cycle comes before div_clk rises (doc/notes/mmd.md section 3), so hold is 0.
set p_window 4.238
set p_wire   0.3
set_output_delay -clock div_clk -max [expr {$div_period - ($p_window - $p_wire)}] [get_ports {p[*]}]
set_output_delay -clock div_clk -min 0.0                                          [get_ports {p[*]}]

# ---- reset ----
# rst_n is asynchronous and only asserts the two reset synchronizers, which release on their own clock.
set_input_delay {*}$ref_outside 0.0 [get_ports rst_n]

# reset_sync: rst_n into ref_reset and div_reset, bounded by one period of the clock that releases each
set_max_delay -ignore_clock_latency $ref_period -from [get_ports rst_n] -to [get_pins {control.ref_reset.*/RESET_B}]
set_max_delay -ignore_clock_latency $div_period -from [get_ports rst_n] -to [get_pins {control.div_reset.*/RESET_B}]
set_false_path -hold -from [get_ports rst_n]

# ---- crossings ----
# Each crossing is bounded by one period of the capturing clock from launch to its first stage, ignoring both
# trees. Every other path between the clocks stays timed on the clocks' own edges, so a crossing that is not
# named here shows as a failure.
set ref_to_div_stages [get_pins {
    control.ratio_transfer.request_meta*/D
    control.ratio_transfer.div_ratio*/D
    control.dither_sync*0*/D
    control.lock_detector.toggle_sync*0*/D
}]
set div_to_ref_stages [get_pins {
    control.ratio_transfer.ack_meta*/D
    control.lock_detector.lost_sync*0*/D
}]

# ratio_sync: request into request_meta on div_clk. The sending bus is loaded into div_ratio two div_clk edges
# after request_meta at the earliest and is held still until the toggle is acknowledged.
# pll_ctrl dither_sync and lock_detect toggle_sync: two-flop synchronizers on div_clk.
set_max_delay -ignore_clock_latency $div_period -from [get_clocks ref_clk] -to $ref_to_div_stages
set_false_path -hold                            -from [get_clocks ref_clk] -to $ref_to_div_stages

# ratio_sync: acknowledge into ack_meta, and lock_detect: ref_lost into lost_sync, both on ref_clk
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks div_clk] -to $div_to_ref_stages
set_false_path -hold                            -from [get_clocks div_clk] -to $div_to_ref_stages

# lock_detect gray_meta: the Gray count's bits must land within one div_clk period of each other, so that the
# reference side never samples two bits in flight.
set gray_stages [get_pins {control.lock_detector.gray_meta*/D}]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks div_clk] -to $gray_stages
set_false_path -hold                            -from [get_clocks div_clk] -to $gray_stages

# lock and lol are gated by ref_lost straight from the divider domain, a level that changes once when the reference
# stops, so the pins are bounded by one reference period like the synchronizers.
set status_pins [get_ports {lock lol}]
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks div_clk] -to $status_pins
set_false_path -hold                            -from [get_clocks div_clk] -to $status_pins
