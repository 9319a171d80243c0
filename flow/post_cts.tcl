# The clk_out gate drives the port itself and takes its clock from the leaf that clocks its latch, so
# that both see one edge. With a port buffer after the AND, clk_out left about 0.3 ns after the
# registers that capture code, too late for the code contract at the slow corner.
set block [ord::get_db_block]
set port_driver [[[$block findBTerm clk_out] getNet] getFirstOutput]
if {[$port_driver getInst] ne $::clock_gate} {
    remove_buffers [[$port_driver getInst] getName]
}

set leaf [[[$block findInst gate_latch] findITerm GATE_N] getNet]
if {![string match clknet_*_ck0 [$leaf getName]]} {
    error "the gate latch is on [$leaf getName], not on a leaf of the ck0 tree"
}
puts "clk_out gate [$::clock_gate getName] joins [$leaf getName]"
[$::clock_gate findITerm A] connect $leaf

# Repair after the tree, with clk_out timed again
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
