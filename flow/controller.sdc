# Controller constraints (rtl/controller.sv). The flow reads this file at the floorplan and, with
# ::clock_tree_built set, again after clock tree synthesis (flow/post_cts.tcl), so that the port
# budgets count from the built tree's mean clock arrival.
source /opt/signoff/sdc.tcl

# CLOCKS
# clk is the buffered 125 MHz reference. The datasheet accepts a reference duty of 40 to 60 %, and
# the controller captures early and the Gray count on the falling edge: the waveform puts that edge
# at its earliest, 40 % of the period.
set clk_period 8.0
set clk_high [expr {0.4 * $clk_period}]
create_clock -name clk -period $clk_period -waveform [list 0 $clk_high] [get_ports clk]

# fb is the divider's output and clocks only the feedback counter's binary and Gray registers. Its
# shortest period is that of the highest input the divider counts right, 4.5 GHz, divided by 31
# (the divider_range row holds 31 and 32 at 4.485 GHz, 1.05 times the highest fmax of any corner).
set fb_period 6.88
create_clock -name fb -period $fb_period [get_ports fb]

# The reference's jitter is a few ps; the margin covers the tree before it is built.
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation: 5 % early and late on cells and nets, clock and data paths alike.
set derate_pct 5
set_timing_derate -early -cell_delay [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -early -net_delay [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late -cell_delay [expr {1.0 + $derate_pct / 100.0}]
set_timing_derate -late -net_delay [expr {1.0 + $derate_pct / 100.0}]

# PORTS
# Every input is driven as by a kit buffer of drive 4; every output drives one kit buffer's input
# (the analog blocks take each code through an sg13g2_buf_1) and its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# The host's register port is synchronous to clk: its writes are sampled on the rising edge and
# rdata follows addr through the read multiplexer. The host has 30 % of the period either side.
set host_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $host_inputs
set_input_delay {*}$outside -min 0.1 $host_inputs

# early comes from the bang-bang flop, clocked by the same reference on its rising edge, and is
# captured on clk's falling edge (rtl/integral_path.sv), 3.2 ns later at a 40 % duty. The
# bbflop_clock_to_q row bounds its clock-to-q at 2.0 ns; the slowest measured is 0.72 ns (slow
# corner) and the fastest 0.30 ns (fast corner).
set_input_delay {*}$outside -max 2.0 [get_ports early]
set_input_delay {*}$outside -min 0.3 [get_ports early]

# The codes, flags and rdata go to the oscillator banks, the divider, the proportional path and the
# host, which take them 30 % of the period after the edge.
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS RESET
# rst_n is asserted and released at any time against clk and fb: the first clk edge after the
# release only arms the sequencer (rtl/controller.sv), and the feedback counter's registers leave
# reset on fb edges that have no relation to clk. Its recovery and removal against any one edge are
# therefore no requirement. The bound keeps the release at every register within half a reference
# period of the port, so that all of them leave reset before the edge that follows the arming edge.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 4.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CROSSING FROM fb TO clk
# The only fb-domain register read in the clk domain is the Gray count (gray_fb), taken by two
# flops on clk's falling edge (rtl/feedback_counter.sv). Gray coding makes each fb edge change one
# bit, so a sample reads the old or the new count whatever the phase, and the clock edges' relation
# is no requirement. The bound keeps the skew between the Gray bits far below one fb period, so the
# code stays one-bit-per-edge at the synchroniser, and it keeps the change within a quarter of the
# reference period of the fb edge, so that in lock, with the fb edges on the rising clk edges, the
# falling edge samples a settled word and every count is exact.
set_max_delay -ignore_clock_latency 2.0 -from [get_clocks fb] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]
