* Conversion control co-simulated in Icarus, for the whole-DAC benches
* It needs the global parameter vdd and build/logic/conversion_control_cosim.vvp (make -f logic.mk logic).

.subckt conversion_control ck0 ck1 ck2 ck3 rst_n pd code[0] code[1] code[2] code[3] code[4] code[5]
+ code[6] code[7] code[8] code[9] code[10] code[11] code[12] code[13] code[14] code[15] sw[0] sw[1]
+ sw[2] sw[3] sw[4] sw[5] sw[6] sw[7] sw[8] sw[9] sw[10] sw[11] sw[12] sw[13] sw[14] sw[15] sw[16]
+ sw[17] sw[18] sw[19] sw[20] sw[21] sw[22] sw[23] sw[24] sw[25] sw[26] sw[27] sw[28] sw[29] sw[30]
+ sw[31] sw[32] sw[33] sw[34] sw[35] sw[36] sw[37] sw[38] sw[39] sw[40] sw[41] sw[42] sw[43] sw[44]
+ sw[45] sw[46] sw[47] sw[48] sw[49] sw[50] sw[51] sw[52] sw[53] sw[54] sw[55] sw[56] sw[57] sw[58]
+ sw[59] sw[60] sw[61] sw[62] sw[63] clk_out clock_run vddd vss

* XSPICE vectors reject bracketed node names, and a subcircuit hands its callers' names to them, so
* every port reaches the bridges through a 1 ohm resistor and an internal node of its own.
rport_ck0 ck0 pin_ck0 1
rport_ck1 ck1 pin_ck1 1
rport_ck2 ck2 pin_ck2 1
rport_ck3 ck3 pin_ck3 1
rport_rst_n rst_n pin_rst_n 1
rport_pd pd pin_pd 1
rport_code0 code[0] pin_code0 1
rport_code1 code[1] pin_code1 1
rport_code2 code[2] pin_code2 1
rport_code3 code[3] pin_code3 1
rport_code4 code[4] pin_code4 1
rport_code5 code[5] pin_code5 1
rport_code6 code[6] pin_code6 1
rport_code7 code[7] pin_code7 1
rport_code8 code[8] pin_code8 1
rport_code9 code[9] pin_code9 1
rport_code10 code[10] pin_code10 1
rport_code11 code[11] pin_code11 1
rport_code12 code[12] pin_code12 1
rport_code13 code[13] pin_code13 1
rport_code14 code[14] pin_code14 1
rport_code15 code[15] pin_code15 1
rport_sw0 pin_sw0 sw[0] 1
rport_sw1 pin_sw1 sw[1] 1
rport_sw2 pin_sw2 sw[2] 1
rport_sw3 pin_sw3 sw[3] 1
rport_sw4 pin_sw4 sw[4] 1
rport_sw5 pin_sw5 sw[5] 1
rport_sw6 pin_sw6 sw[6] 1
rport_sw7 pin_sw7 sw[7] 1
rport_sw8 pin_sw8 sw[8] 1
rport_sw9 pin_sw9 sw[9] 1
rport_sw10 pin_sw10 sw[10] 1
rport_sw11 pin_sw11 sw[11] 1
rport_sw12 pin_sw12 sw[12] 1
rport_sw13 pin_sw13 sw[13] 1
rport_sw14 pin_sw14 sw[14] 1
rport_sw15 pin_sw15 sw[15] 1
rport_sw16 pin_sw16 sw[16] 1
rport_sw17 pin_sw17 sw[17] 1
rport_sw18 pin_sw18 sw[18] 1
rport_sw19 pin_sw19 sw[19] 1
rport_sw20 pin_sw20 sw[20] 1
rport_sw21 pin_sw21 sw[21] 1
rport_sw22 pin_sw22 sw[22] 1
rport_sw23 pin_sw23 sw[23] 1
rport_sw24 pin_sw24 sw[24] 1
rport_sw25 pin_sw25 sw[25] 1
rport_sw26 pin_sw26 sw[26] 1
rport_sw27 pin_sw27 sw[27] 1
rport_sw28 pin_sw28 sw[28] 1
rport_sw29 pin_sw29 sw[29] 1
rport_sw30 pin_sw30 sw[30] 1
rport_sw31 pin_sw31 sw[31] 1
rport_sw32 pin_sw32 sw[32] 1
rport_sw33 pin_sw33 sw[33] 1
rport_sw34 pin_sw34 sw[34] 1
rport_sw35 pin_sw35 sw[35] 1
rport_sw36 pin_sw36 sw[36] 1
rport_sw37 pin_sw37 sw[37] 1
rport_sw38 pin_sw38 sw[38] 1
rport_sw39 pin_sw39 sw[39] 1
rport_sw40 pin_sw40 sw[40] 1
rport_sw41 pin_sw41 sw[41] 1
rport_sw42 pin_sw42 sw[42] 1
rport_sw43 pin_sw43 sw[43] 1
rport_sw44 pin_sw44 sw[44] 1
rport_sw45 pin_sw45 sw[45] 1
rport_sw46 pin_sw46 sw[46] 1
rport_sw47 pin_sw47 sw[47] 1
rport_sw48 pin_sw48 sw[48] 1
rport_sw49 pin_sw49 sw[49] 1
rport_sw50 pin_sw50 sw[50] 1
rport_sw51 pin_sw51 sw[51] 1
rport_sw52 pin_sw52 sw[52] 1
rport_sw53 pin_sw53 sw[53] 1
rport_sw54 pin_sw54 sw[54] 1
rport_sw55 pin_sw55 sw[55] 1
rport_sw56 pin_sw56 sw[56] 1
rport_sw57 pin_sw57 sw[57] 1
rport_sw58 pin_sw58 sw[58] 1
rport_sw59 pin_sw59 sw[59] 1
rport_sw60 pin_sw60 sw[60] 1
rport_sw61 pin_sw61 sw[61] 1
rport_sw62 pin_sw62 sw[62] 1
rport_sw63 pin_sw63 sw[63] 1
rport_clk_out pin_clk_out clk_out 1
rport_clock_run pin_clock_run clock_run 1

* inputs switch at half the supply
alogic_inputs [pin_ck0 pin_ck1 pin_ck2 pin_ck3 pin_rst_n pin_pd pin_code0 pin_code1 pin_code2
+ pin_code3 pin_code4 pin_code5 pin_code6 pin_code7 pin_code8 pin_code9 pin_code10 pin_code11
+ pin_code12 pin_code13 pin_code14 pin_code15] [logic_ck0 logic_ck1 logic_ck2 logic_ck3 logic_rst_n
+ logic_pd logic_code0 logic_code1 logic_code2 logic_code3 logic_code4 logic_code5 logic_code6
+ logic_code7 logic_code8 logic_code9 logic_code10 logic_code11 logic_code12 logic_code13 logic_code14
+ logic_code15] logic_input
.model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* Icarus keeps one simulation per process, so this must stay the only ivlng model of a deck.
alogic_core [logic_ck0 logic_ck1 logic_ck2 logic_ck3 logic_rst_n logic_pd logic_code0 logic_code1
+ logic_code2 logic_code3 logic_code4 logic_code5 logic_code6 logic_code7 logic_code8 logic_code9
+ logic_code10 logic_code11 logic_code12 logic_code13 logic_code14 logic_code15] [logic_sw0 logic_sw1
+ logic_sw2 logic_sw3 logic_sw4 logic_sw5 logic_sw6 logic_sw7 logic_sw8 logic_sw9 logic_sw10
+ logic_sw11 logic_sw12 logic_sw13 logic_sw14 logic_sw15 logic_sw16 logic_sw17 logic_sw18 logic_sw19
+ logic_sw20 logic_sw21 logic_sw22 logic_sw23 logic_sw24 logic_sw25 logic_sw26 logic_sw27 logic_sw28
+ logic_sw29 logic_sw30 logic_sw31 logic_sw32 logic_sw33 logic_sw34 logic_sw35 logic_sw36 logic_sw37
+ logic_sw38 logic_sw39 logic_sw40 logic_sw41 logic_sw42 logic_sw43 logic_sw44 logic_sw45 logic_sw46
+ logic_sw47 logic_sw48 logic_sw49 logic_sw50 logic_sw51 logic_sw52 logic_sw53 logic_sw54 logic_sw55
+ logic_sw56 logic_sw57 logic_sw58 logic_sw59 logic_sw60 logic_sw61 logic_sw62 logic_sw63
+ logic_clk_out logic_clock_run] null logic_core
.model logic_core d_cosim simulation="ivlng" delay=1e-12 irreversible=1 sim_args=["$ROOT/build/logic/conversion_control_cosim.vvp"]

* Outputs have 20 ps edges from ground to vdd, because dac_bridge has no reference node: vss must be ground.
alogic_outputs [logic_sw0 logic_sw1 logic_sw2 logic_sw3 logic_sw4 logic_sw5 logic_sw6 logic_sw7
+ logic_sw8 logic_sw9 logic_sw10 logic_sw11 logic_sw12 logic_sw13 logic_sw14 logic_sw15 logic_sw16
+ logic_sw17 logic_sw18 logic_sw19 logic_sw20 logic_sw21 logic_sw22 logic_sw23 logic_sw24 logic_sw25
+ logic_sw26 logic_sw27 logic_sw28 logic_sw29 logic_sw30 logic_sw31 logic_sw32 logic_sw33 logic_sw34
+ logic_sw35 logic_sw36 logic_sw37 logic_sw38 logic_sw39 logic_sw40 logic_sw41 logic_sw42 logic_sw43
+ logic_sw44 logic_sw45 logic_sw46 logic_sw47 logic_sw48 logic_sw49 logic_sw50 logic_sw51 logic_sw52
+ logic_sw53 logic_sw54 logic_sw55 logic_sw56 logic_sw57 logic_sw58 logic_sw59 logic_sw60 logic_sw61
+ logic_sw62 logic_sw63 logic_clk_out logic_clock_run] [pin_sw0 pin_sw1 pin_sw2 pin_sw3 pin_sw4
+ pin_sw5 pin_sw6 pin_sw7 pin_sw8 pin_sw9 pin_sw10 pin_sw11 pin_sw12 pin_sw13 pin_sw14 pin_sw15
+ pin_sw16 pin_sw17 pin_sw18 pin_sw19 pin_sw20 pin_sw21 pin_sw22 pin_sw23 pin_sw24 pin_sw25 pin_sw26
+ pin_sw27 pin_sw28 pin_sw29 pin_sw30 pin_sw31 pin_sw32 pin_sw33 pin_sw34 pin_sw35 pin_sw36 pin_sw37
+ pin_sw38 pin_sw39 pin_sw40 pin_sw41 pin_sw42 pin_sw43 pin_sw44 pin_sw45 pin_sw46 pin_sw47 pin_sw48
+ pin_sw49 pin_sw50 pin_sw51 pin_sw52 pin_sw53 pin_sw54 pin_sw55 pin_sw56 pin_sw57 pin_sw58 pin_sw59
+ pin_sw60 pin_sw61 pin_sw62 pin_sw63 pin_clk_out pin_clock_run] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)

.ends conversion_control
