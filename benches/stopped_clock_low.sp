Avelane power-down with the input clock stopped while ck0 is low, after a pd pulse shorter than the power-down delay
.include $ROOT/spice/avelane.spice
.include $ROOT/spice/subdac_drivers.spice
.include $ROOT/spice/conversion_control_cosim.spice
.include $ROOT/spice/tone_source_cosim.spice

* The chip starts from power-down and reset, released at 1 ns and 0.5 ns, and converts code -8. A pd
* pulse of 1 ns, the least delay allowed, comes at 9 ns while clk_out runs. The input clock stops
* after its rising edge at 15 ns, with ck0 low, and pd rises 0.7 ns later, before the held divider
* drifts (0.9 ns at fast). The clock restarts at 32.25 ns and pd falls at 33 ns. The final level is
* the run's last 4 ns.
.param ck0_stop=0 stop=15n restart=32.25n
.include $ROOT/benches/stopped_clock.spice

vreset reset 0 pwl(0 0 0.5n 0 0.53n {vdd})
rreset reset rst_n 50
vpower_down power_down 0 pwl(0 {vdd} 1n {vdd} 1.03n 0 9n 0 9.03n {vdd} 10n {vdd} 10.03n 0
+ 15.7n 0 15.73n {vdd} 33n {vdd} 33.03n 0)
rpower_down power_down pd 50

.control
set num_threads=1
save v(outp) v(outn) v(pd) v(clk_out) v(clk_p) v(clk_n) v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(xdut.analog_pd) i(vdda) i(vddd) i(vload)
tran 50p 57n
let vdiff = v(outp) - v(outn)
let pd = v(pd)
let clock_out = v(clk_out)
let clock_in = v(clk_p) - v(clk_n)
let ck0 = v(xdut.ck0)
let ck1 = v(xdut.ck1)
let ck2 = v(xdut.ck2)
let ck3 = v(xdut.ck3)
let analog_pd = v(xdut.analog_pd)
let isupply = -(i(vdda) + i(vddd) + i(vload))
set wr_singlescale
set wr_vecnames
wrdata stopped_clock.txt vdiff pd clock_out clock_in ck0 ck1 ck2 ck3 analog_pd isupply
.endc
.end
