Avelane wake after an unlimited sleep: code -8 on every lane from the power-down operating point
.include $ROOT/spice/avelane.spice
.include $ROOT/spice/subdac_drivers.spice
.include $ROOT/spice/conversion_control_cosim.spice
.include $ROOT/spice/tone_source_cosim.spice

.include $ROOT/benches/dac_fixture.spice

* The operating point is taken in power-down and reset, which stands for a sleep of any length. Reset
* is released at 0.5 ns and power-down at 1 ns. The level over the last 4 ns, from 32 ns after
* release, is the final level.
vreset reset 0 pwl(0 0 0.5n 0 0.53n {vdd})
rreset reset rst_n 50
vpower_down power_down 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)
rpower_down power_down pd 50

xsource clk_out code[0] code[1] code[2] code[3] code[4] code[5] code[6] code[7] code[8] code[9] code[10] code[11] code[12] code[13] code[14] code[15] vddd 0 tone_hold

.control
set num_threads=1
save v(outp) v(outn) v(pd) v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(xdut.i_p) v(xdut.i_n) v(xdut.q_p) v(xdut.q_n) v(xdut.vtail)
tran 50p 37n
let vdiff = v(outp) - v(outn)
let pd = v(pd)
let ck0 = v(xdut.ck0)
let ck1 = v(xdut.ck1)
let ck2 = v(xdut.ck2)
let ck3 = v(xdut.ck3)
let divider_i = v(xdut.i_p) - v(xdut.i_n)
let divider_q = v(xdut.q_p) - v(xdut.q_n)
let vtail = v(xdut.vtail)
set wr_singlescale
set wr_vecnames
wrdata sleep_wake.txt vdiff pd ck0 ck1 ck2 ck3 divider_i divider_q vtail
.endc
.end
