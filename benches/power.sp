Avelane power: the tone with the conversion control as kit standard cells
.include $ROOT/spice/avelane.spice
.include $ROOT/spice/subdac_drivers.spice
.include $ROOT/build/logic/conversion_control.spice
.include $ROOT/spice/tone_source_cosim.spice

.include $ROOT/benches/dac_fixture.spice

* The chip starts from power-down: pd and reset are released together at 0.3 ns.
vreset reset 0 pwl(0 0 0.3n 0 0.33n {vdd})
rreset reset rst_n 50
vpower_down power_down 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0)
rpower_down power_down pd 50

xsource clk_out code[0] code[1] code[2] code[3] code[4] code[5] code[6] code[7] code[8] code[9] code[10] code[11] code[12] code[13] code[14] code[15] vddd 0 tone_source

.control
set num_threads=1
save v(outp) v(outn) v(clk_out) i(vdda) i(vddd) i(vload)
tran 50p 14n
let vdiff = v(outp) - v(outn)
let isupply = -(i(vdda) + i(vddd) + i(vload))
set wr_singlescale
set wr_vecnames
wrdata power.txt vdiff clk_out isupply
.endc
.end
