* Avelane whole-DAC bench fixture: supplies, input clock, bench reference, load and the DAC

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vload vload 0 {vdd}

* 2 GHz clock through 50 ohm with 30 ps edges, running throughout
.param clock_mid={vdd-0.25}
vclock_p clock_p 0 pulse({clock_mid-0.2} {clock_mid+0.2} 0 30p 30p 220p 500p)
vclock_n clock_n 0 pulse({clock_mid+0.2} {clock_mid-0.2} 0 30p 30p 220p 500p)
rclock_p clock_p clk_p 50
rclock_n clock_n clk_n 50

iref 0 iref 100u

* modulator-driver load, 50 ohm and 0.3 pF per side
rload_p outp vload 50
cload_p outp vload 0.3p
rload_n outn vload 50
cload_n outn vload 0.3p

xdut clk_p clk_n code[0] code[1] code[2] code[3] code[4] code[5] code[6] code[7] code[8] code[9] code[10] code[11] code[12] code[13] code[14] code[15] clk_out rst_n pd iref outp outn vdda vddd 0 avelane
