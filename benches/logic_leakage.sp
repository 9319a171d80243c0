Avelane conversion control in power-down: leakage of its gate netlist on kit cells
.include $ROOT/build/logic/conversion_control.spice

vlogic vlogic 0 {vdd}

* The clocks run five cycles so that every register holds what the chip leaves in it, then stop
* low as the clock buffers do in power-down; pd rises during the last cycle.
vclock0 clock0 0 pwl(0 0 100p 0 130p {vdd} 600p {vdd} 630p 0 1100p 0 1130p {vdd} 1600p {vdd} 1630p 0 2100p 0 2130p {vdd} 2600p {vdd} 2630p 0 3100p 0 3130p {vdd} 3600p {vdd} 3630p 0 4100p 0 4130p {vdd} 4600p {vdd} 4630p 0)
rclock0 clock0 ck0 50
vclock1 clock1 0 pwl(0 0 350p 0 380p {vdd} 850p {vdd} 880p 0 1350p 0 1380p {vdd} 1850p {vdd} 1880p 0 2350p 0 2380p {vdd} 2850p {vdd} 2880p 0 3350p 0 3380p {vdd} 3850p {vdd} 3880p 0 4350p 0 4380p {vdd} 4850p {vdd} 4880p 0)
rclock1 clock1 ck1 50
vclock2 clock2 0 pwl(0 0 600p 0 630p {vdd} 1100p {vdd} 1130p 0 1600p 0 1630p {vdd} 2100p {vdd} 2130p 0 2600p 0 2630p {vdd} 3100p {vdd} 3130p 0 3600p 0 3630p {vdd} 4100p {vdd} 4130p 0 4600p 0 4630p {vdd} 5100p {vdd} 5130p 0)
rclock2 clock2 ck2 50
vclock3 clock3 0 pwl(0 0 850p 0 880p {vdd} 1350p {vdd} 1380p 0 1850p 0 1880p {vdd} 2350p {vdd} 2380p 0 2850p 0 2880p {vdd} 3350p {vdd} 3380p 0 3850p 0 3880p {vdd} 4350p {vdd} 4380p 0 4850p 0 4880p {vdd} 5350p {vdd} 5380p 0)
rclock3 clock3 ck3 50
vreset reset 0 pwl(0 0 1n 0 1.03n {vdd})
rreset reset rst_n 50
vpower_down power_down 0 pwl(0 0 4n 0 4.03n {vdd})
rpower_down power_down pd 50

* code -8 on every lane
vcode0 code0 0 0
rcode0 code0 code[0] 50
vcode1 code1 0 0
rcode1 code1 code[1] 50
vcode2 code2 0 0
rcode2 code2 code[2] 50
vcode3 code3 0 {vdd}
rcode3 code3 code[3] 50
vcode4 code4 0 0
rcode4 code4 code[4] 50
vcode5 code5 0 0
rcode5 code5 code[5] 50
vcode6 code6 0 0
rcode6 code6 code[6] 50
vcode7 code7 0 {vdd}
rcode7 code7 code[7] 50
vcode8 code8 0 0
rcode8 code8 code[8] 50
vcode9 code9 0 0
rcode9 code9 code[9] 50
vcode10 code10 0 0
rcode10 code10 code[10] 50
vcode11 code11 0 {vdd}
rcode11 code11 code[11] 50
vcode12 code12 0 0
rcode12 code12 code[12] 50
vcode13 code13 0 0
rcode13 code13 code[13] 50
vcode14 code14 0 0
rcode14 code14 code[14] 50
vcode15 code15 0 {vdd}
rcode15 code15 code[15] 50

xlogic ck0 ck1 ck2 ck3 rst_n pd code[0] code[1] code[2] code[3] code[4] code[5] code[6] code[7] code[8] code[9] code[10] code[11] code[12] code[13] code[14] code[15]
+ sw[0] sw[1] sw[2] sw[3] sw[4] sw[5] sw[6] sw[7] sw[8] sw[9] sw[10] sw[11] sw[12] sw[13] sw[14] sw[15] sw[16] sw[17] sw[18] sw[19] sw[20] sw[21] sw[22] sw[23] sw[24] sw[25] sw[26] sw[27] sw[28] sw[29] sw[30] sw[31] sw[32] sw[33] sw[34] sw[35] sw[36] sw[37] sw[38] sw[39] sw[40] sw[41] sw[42] sw[43] sw[44] sw[45] sw[46] sw[47] sw[48] sw[49] sw[50] sw[51] sw[52] sw[53] sw[54] sw[55] sw[56] sw[57] sw[58] sw[59] sw[60] sw[61] sw[62] sw[63]
+ clk_out clock_run vlogic 0 conversion_control

* The current still decays through its 7 to 9 ns window. A step of 20 ps gives its mean within 2.2 % of a
* 5 ps step; 50 ps takes 5 % off.
.control
set num_threads=1
save i(vlogic)
tran 20p 9n
let ilogic = -i(vlogic)
set wr_singlescale
set wr_vecnames
wrdata logic_leakage.txt ilogic
.endc
.end
