current_design conversion_control

# Quadrature clocks
create_clock -name ck0 -period 1.0 -waveform {0 0.5} [get_ports ck0]
create_clock -name ck1 -period 1.0 -waveform {0.25 0.75} [get_ports ck1]
create_clock -name ck2 -period 1.0 -waveform {0.5 1.0} [get_ports ck2]
create_clock -name ck3 -period 1.0 -waveform {0.75 1.25} [get_ports ck3]
set phases [get_clocks {ck0 ck1 ck2 ck3}]

# The 60 ps of source latency stands for the clock buffer from its phase node to its tap and ck
# outputs. The tap's sg13g2_buf_4 is the clock pins' driving cell below, so its delay is timed.
# The driver latches close on the ck output, which is taken to arrive with the same 60 ps.
set_clock_latency -source 0.06 $phases

# Phase spacing error (5 ps) and the clock buffers' jitter
set_clock_uncertainty 0.01 $phases

# Forwarded clock, through the AND of the clock gate. Its source path must be combinational, or
# OpenSTA takes the longer path through the gate latch.
create_generated_clock -name clk_out -source [get_ports ck0] -divide_by 1 -combinational [get_ports clk_out]

# Clock gate
# The gate feeds no register, so OpenSTA infers no clock-gating check on its AND, and data checks
# take its place: the latch output must settle after ck0 falls and before it rises at the AND, with
# 50 ps to spare on each side. Data checks are zero-cycle checks, so the multicycles move the setup
# check to the next rising edge and the hold check to the falling edge that opens the latch.
set_data_check -rise_from [get_pins clock_gate/A] -to [get_pins clock_gate/B] -setup 0.05
set_data_check -fall_from [get_pins clock_gate/A] -to [get_pins clock_gate/B] -hold 0.05
set_multicycle_path 1 -setup -through [get_pins clock_gate/B]
set_multicycle_path -1 -hold -through [get_pins clock_gate/B]

# Derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {ck0 ck1 ck2 ck3}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {code[*] rst_n pd}]
set_load 0.020 [get_ports clk_out]
# clock_run drives the sg13g2_inv_2 that makes the analog power-down, across about 50 um of route.
set_load 0.012 [get_ports clock_run]
# Each switch output drives the input of one sg13g2_buf_1 (2.3 fF) across about 50 um of route.
set_load 0.010 [get_ports {sw[*]}]

# Code contract at the pins: the user's logic launches code on clk_out, and code is valid from
# 0.35 ns after one rising edge of clk_out until the next. The benches' source (benches/tone_source.sv
# in d_cosim) changes code 12.5 ps after clk_out, so the hold side allows no delay at all.
set_input_delay -clock clk_out -max 0.35 [get_ports {code[*]}]
set_input_delay -clock clk_out -min 0.0 [get_ports {code[*]}]

# Switch outputs
# Lane k is launched on phase k and must be in the driver latches of sub-DAC k when phase k rises
# one period later, because that edge is the falling edge of the latches' cl (phase k + 2).
# The max delay is the latch setup, the sg13g2_buf_1 and the route. The negative min delay holds
# each sample for 50 ps after the latch closes, for the latch hold and the ck to tap skew.
for {set lane 0} {$lane < 4} {incr lane} {
    set outputs {}
    for {set bit [expr {16 * $lane}]} {$bit < 16 * ($lane + 1)} {incr bit} {
        lappend outputs "sw\[$bit\]"
    }
    set_output_delay -clock ck$lane -max 0.10 [get_ports $outputs]
    set_output_delay -clock ck$lane -min -0.05 [get_ports $outputs]
}

# Reset and power-down
# Both are asynchronous, and each domain retimes their release through its own two-flop
# synchroniser, so removal is not checked. The max delay still bounds the path to all eight
# synchroniser flip-flops and the gate latch to one period.
set_false_path -hold -from [get_ports {rst_n pd}]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {rst_n pd}]

# clock_run is an asynchronous control of the analog. It can fall only once the gate has closed,
# by logic rather than by timing, and the analog takes nanoseconds to stop or to wake, so neither
# edge is timed.
set_false_path -to [get_ports clock_run]
