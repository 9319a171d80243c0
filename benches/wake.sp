Avelane wake after 200 ns of power-down: code -8 on every lane, with the clock running
.include $ROOT/spice/avelane.spice
.include $ROOT/spice/subdac_drivers.spice
.include $ROOT/spice/conversion_control_cosim.spice
.include $ROOT/spice/tone_source_cosim.spice

* The clock sets no breakpoints from 30 ns to 218 ns, inside the power-down; the entry and the release
* keep the pulse source's edges.
.param quiet_start=30n quiet_stop=218n
.include $ROOT/benches/wake_fixture.spice

* The chip starts from power-down and reset, released at 1 ns and 0.5 ns. The level held over the
* last 4 ns before the second power-down at 20 ns is the final level, because the first wake takes up
* to 12 ns at slow; the run ends 32 ns after the second release.
vreset reset 0 pwl(0 0 0.5n 0 0.53n {vdd})
rreset reset rst_n 50
vpower_down power_down 0 pwl(0 {vdd} 1n {vdd} 1.03n 0 20n 0 20.03n {vdd} 220n {vdd} 220.03n 0)
rpower_down power_down pd 50

xsource clk_out code[0] code[1] code[2] code[3] code[4] code[5] code[6] code[7] code[8] code[9] code[10] code[11] code[12] code[13] code[14] code[15] vddd 0 tone_hold

.control
set num_threads=1
save v(outp) v(outn) v(pd) v(clk_out) v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) i(vdda) i(vddd) i(vload)
tran 50p 252.1n
let vdiff = v(outp) - v(outn)
let pd = v(pd)
let clock_out = v(clk_out)
let ck0 = v(xdut.ck0)
let ck1 = v(xdut.ck1)
let ck2 = v(xdut.ck2)
let ck3 = v(xdut.ck3)
let isupply = -(i(vdda) + i(vddd) + i(vload))
set wr_singlescale
set wr_vecnames
wrdata wake.txt vdiff pd clock_out ck0 ck1 ck2 ck3 isupply
.endc
.end
