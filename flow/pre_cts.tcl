# The tree builder takes the clock input of the clk_out gate for a sink with an insertion delay of
# its own and drives it ahead of the registers. It is left open while the tree is built and is
# joined to a leaf of the ck0 tree afterwards (post_cts.tcl).
set ::clock_gate [[ord::get_db_block] findInst clock_gate]
if {$::clock_gate eq "NULL"} {
    error "no clock_gate instance"
}
[$::clock_gate findITerm A] disconnect
