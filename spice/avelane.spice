* Avelane top level: clocking, bias, conversion control, drivers, array and termination

.subckt avelane clk_p clk_n code[0] code[1] code[2] code[3] code[4] code[5] code[6] code[7] code[8] code[9] code[10] code[11] code[12] code[13] code[14] code[15] clk_out rst_n pd iref outp outn vdda vddd vss

* bias and clocks
xbias iref analog_pd vdda vddd vss vbias vlow vtail bias_mirror
xdivider clk_p clk_n vtail analog_pd vddd vss i_p i_n q_p q_n quadrature_divider
xclock0 i_p i_n analog_pd vddd vss ck0 tap0 clock_buffer
xclock1 q_p q_n analog_pd vddd vss ck1 tap1 clock_buffer
xclock2 i_n i_p analog_pd vddd vss ck2 tap2 clock_buffer
xclock3 q_n q_p analog_pd vddd vss ck3 tap3 clock_buffer

* clock lines across 32 driver inputs, about 300 um of Metal3 each
xwire_ck0 ck0 vss cparasitic C=60f
xwire_ck1 ck1 vss cparasitic C=60f
xwire_ck2 ck2 vss cparasitic C=60f
xwire_ck3 ck3 vss cparasitic C=60f

* logic clock pins keep the polarity of ck
xtap0 logic_ck0 tap0 vddd vss sg13g2_buf_4
xtap1 logic_ck1 tap1 vddd vss sg13g2_buf_4
xtap2 logic_ck2 tap2 vddd vss sg13g2_buf_4
xtap3 logic_ck3 tap3 vddd vss sg13g2_buf_4
* The logic keeps the analog running until its clk_out gate has closed, and a low clock_run powers it
* down. pd held for the delay powers it down too, because the gate stays open while the input clock
* is stopped with ck0 high. clock_run is high whenever pd is low, so analog_run = not pd, or clock_run
* and not the delayed pd; the release then passes one NAND and one inverter, not the logic.
xpd_delay pd vbias vddd vss pd_delayed pd_delay
xpd_delayed_invert pd_delayed_n pd_delayed vddd vss sg13g2_inv_1
xclock_hold clock_hold_n clock_run pd_delayed_n vddd vss sg13g2_nand2_1
xanalog_run analog_run pd clock_hold_n vddd vss sg13g2_nand2_2
* The clock path's headers take about 1 pF of gates on analog_pd and the drivers about 3 pF on pd_n.
xanalog_pd_drive analog_pd analog_run vddd vss sg13g2_inv_8
xpower_down pd_n analog_pd vddd vss sg13g2_inv_8

* conversion control
xlogic logic_ck0 logic_ck1 logic_ck2 logic_ck3 rst_n pd code[0] code[1] code[2] code[3] code[4] code[5] code[6] code[7] code[8] code[9] code[10] code[11] code[12] code[13] code[14] code[15]
+ switch[0] switch[1] switch[2] switch[3] switch[4] switch[5] switch[6] switch[7] switch[8] switch[9] switch[10] switch[11] switch[12] switch[13] switch[14] switch[15] switch[16] switch[17] switch[18] switch[19] switch[20] switch[21] switch[22] switch[23] switch[24] switch[25] switch[26] switch[27] switch[28] switch[29] switch[30] switch[31] switch[32] switch[33] switch[34] switch[35] switch[36] switch[37] switch[38] switch[39] switch[40] switch[41] switch[42] switch[43] switch[44] switch[45] switch[46] switch[47] switch[48] switch[49] switch[50] switch[51] switch[52] switch[53] switch[54] switch[55] switch[56] switch[57] switch[58] switch[59] switch[60] switch[61] switch[62] switch[63]
+ clk_out clock_run vddd vss conversion_control

* logic outputs to the driver latches
xdata0 d[0] switch[0] vddd vss sg13g2_buf_1
xdata1 d[1] switch[1] vddd vss sg13g2_buf_1
xdata2 d[2] switch[2] vddd vss sg13g2_buf_1
xdata3 d[3] switch[3] vddd vss sg13g2_buf_1
xdata4 d[4] switch[4] vddd vss sg13g2_buf_1
xdata5 d[5] switch[5] vddd vss sg13g2_buf_1
xdata6 d[6] switch[6] vddd vss sg13g2_buf_1
xdata7 d[7] switch[7] vddd vss sg13g2_buf_1
xdata8 d[8] switch[8] vddd vss sg13g2_buf_1
xdata9 d[9] switch[9] vddd vss sg13g2_buf_1
xdata10 d[10] switch[10] vddd vss sg13g2_buf_1
xdata11 d[11] switch[11] vddd vss sg13g2_buf_1
xdata12 d[12] switch[12] vddd vss sg13g2_buf_1
xdata13 d[13] switch[13] vddd vss sg13g2_buf_1
xdata14 d[14] switch[14] vddd vss sg13g2_buf_1
xdata15 d[15] switch[15] vddd vss sg13g2_buf_1
xdata16 d[16] switch[16] vddd vss sg13g2_buf_1
xdata17 d[17] switch[17] vddd vss sg13g2_buf_1
xdata18 d[18] switch[18] vddd vss sg13g2_buf_1
xdata19 d[19] switch[19] vddd vss sg13g2_buf_1
xdata20 d[20] switch[20] vddd vss sg13g2_buf_1
xdata21 d[21] switch[21] vddd vss sg13g2_buf_1
xdata22 d[22] switch[22] vddd vss sg13g2_buf_1
xdata23 d[23] switch[23] vddd vss sg13g2_buf_1
xdata24 d[24] switch[24] vddd vss sg13g2_buf_1
xdata25 d[25] switch[25] vddd vss sg13g2_buf_1
xdata26 d[26] switch[26] vddd vss sg13g2_buf_1
xdata27 d[27] switch[27] vddd vss sg13g2_buf_1
xdata28 d[28] switch[28] vddd vss sg13g2_buf_1
xdata29 d[29] switch[29] vddd vss sg13g2_buf_1
xdata30 d[30] switch[30] vddd vss sg13g2_buf_1
xdata31 d[31] switch[31] vddd vss sg13g2_buf_1
xdata32 d[32] switch[32] vddd vss sg13g2_buf_1
xdata33 d[33] switch[33] vddd vss sg13g2_buf_1
xdata34 d[34] switch[34] vddd vss sg13g2_buf_1
xdata35 d[35] switch[35] vddd vss sg13g2_buf_1
xdata36 d[36] switch[36] vddd vss sg13g2_buf_1
xdata37 d[37] switch[37] vddd vss sg13g2_buf_1
xdata38 d[38] switch[38] vddd vss sg13g2_buf_1
xdata39 d[39] switch[39] vddd vss sg13g2_buf_1
xdata40 d[40] switch[40] vddd vss sg13g2_buf_1
xdata41 d[41] switch[41] vddd vss sg13g2_buf_1
xdata42 d[42] switch[42] vddd vss sg13g2_buf_1
xdata43 d[43] switch[43] vddd vss sg13g2_buf_1
xdata44 d[44] switch[44] vddd vss sg13g2_buf_1
xdata45 d[45] switch[45] vddd vss sg13g2_buf_1
xdata46 d[46] switch[46] vddd vss sg13g2_buf_1
xdata47 d[47] switch[47] vddd vss sg13g2_buf_1
xdata48 d[48] switch[48] vddd vss sg13g2_buf_1
xdata49 d[49] switch[49] vddd vss sg13g2_buf_1
xdata50 d[50] switch[50] vddd vss sg13g2_buf_1
xdata51 d[51] switch[51] vddd vss sg13g2_buf_1
xdata52 d[52] switch[52] vddd vss sg13g2_buf_1
xdata53 d[53] switch[53] vddd vss sg13g2_buf_1
xdata54 d[54] switch[54] vddd vss sg13g2_buf_1
xdata55 d[55] switch[55] vddd vss sg13g2_buf_1
xdata56 d[56] switch[56] vddd vss sg13g2_buf_1
xdata57 d[57] switch[57] vddd vss sg13g2_buf_1
xdata58 d[58] switch[58] vddd vss sg13g2_buf_1
xdata59 d[59] switch[59] vddd vss sg13g2_buf_1
xdata60 d[60] switch[60] vddd vss sg13g2_buf_1
xdata61 d[61] switch[61] vddd vss sg13g2_buf_1
xdata62 d[62] switch[62] vddd vss sg13g2_buf_1
xdata63 d[63] switch[63] vddd vss sg13g2_buf_1

* sub-DAC k is clocked by phase k and its latches by phase k+2
xsubdac0 d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] d[8] d[9] d[10] d[11] d[12] d[13] d[14] d[15]
+ ck0 ck2 pd_n vlow vddd vss
+ gp[0] gp[1] gp[2] gp[3] gp[4] gp[5] gp[6] gp[7] gp[8] gp[9] gp[10] gp[11] gp[12] gp[13] gp[14] gp[15]
+ gn[0] gn[1] gn[2] gn[3] gn[4] gn[5] gn[6] gn[7] gn[8] gn[9] gn[10] gn[11] gn[12] gn[13] gn[14] gn[15] subdac_drivers
xsubdac1 d[16] d[17] d[18] d[19] d[20] d[21] d[22] d[23] d[24] d[25] d[26] d[27] d[28] d[29] d[30] d[31]
+ ck1 ck3 pd_n vlow vddd vss
+ gp[16] gp[17] gp[18] gp[19] gp[20] gp[21] gp[22] gp[23] gp[24] gp[25] gp[26] gp[27] gp[28] gp[29] gp[30] gp[31]
+ gn[16] gn[17] gn[18] gn[19] gn[20] gn[21] gn[22] gn[23] gn[24] gn[25] gn[26] gn[27] gn[28] gn[29] gn[30] gn[31] subdac_drivers
xsubdac2 d[32] d[33] d[34] d[35] d[36] d[37] d[38] d[39] d[40] d[41] d[42] d[43] d[44] d[45] d[46] d[47]
+ ck2 ck0 pd_n vlow vddd vss
+ gp[32] gp[33] gp[34] gp[35] gp[36] gp[37] gp[38] gp[39] gp[40] gp[41] gp[42] gp[43] gp[44] gp[45] gp[46] gp[47]
+ gn[32] gn[33] gn[34] gn[35] gn[36] gn[37] gn[38] gn[39] gn[40] gn[41] gn[42] gn[43] gn[44] gn[45] gn[46] gn[47] subdac_drivers
xsubdac3 d[48] d[49] d[50] d[51] d[52] d[53] d[54] d[55] d[56] d[57] d[58] d[59] d[60] d[61] d[62] d[63]
+ ck3 ck1 pd_n vlow vddd vss
+ gp[48] gp[49] gp[50] gp[51] gp[52] gp[53] gp[54] gp[55] gp[56] gp[57] gp[58] gp[59] gp[60] gp[61] gp[62] gp[63]
+ gn[48] gn[49] gn[50] gn[51] gn[52] gn[53] gn[54] gn[55] gn[56] gn[57] gn[58] gn[59] gn[60] gn[61] gn[62] gn[63] subdac_drivers

* array and termination
xarray gp[63] gp[62] gp[61] gp[60] gp[59] gp[58] gp[57] gp[56] gp[55] gp[54] gp[53] gp[52] gp[51] gp[50] gp[49] gp[48] gp[47] gp[46] gp[45] gp[44] gp[43] gp[42] gp[41] gp[40] gp[39] gp[38] gp[37] gp[36] gp[35] gp[34] gp[33] gp[32] gp[31] gp[30] gp[29] gp[28] gp[27] gp[26] gp[25] gp[24] gp[23] gp[22] gp[21] gp[20] gp[19] gp[18] gp[17] gp[16] gp[15] gp[14] gp[13] gp[12] gp[11] gp[10] gp[9] gp[8] gp[7] gp[6] gp[5] gp[4] gp[3] gp[2] gp[1] gp[0]
+ gn[63] gn[62] gn[61] gn[60] gn[59] gn[58] gn[57] gn[56] gn[55] gn[54] gn[53] gn[52] gn[51] gn[50] gn[49] gn[48] gn[47] gn[46] gn[45] gn[44] gn[43] gn[42] gn[41] gn[40] gn[39] gn[38] gn[37] gn[36] gn[35] gn[34] gn[33] gn[32] gn[31] gn[30] gn[29] gn[28] gn[27] gn[26] gn[25] gn[24] gn[23] gn[22] gn[21] gn[20] gn[19] gn[18] gn[17] gn[16] gn[15] gn[14] gn[13] gn[12] gn[11] gn[10] gn[9] gn[8] gn[7] gn[6] gn[5] gn[4] gn[3] gn[2] gn[1] gn[0]
+ outp outn vbias vss cell_array
xtermination outp outn vdda vss termination

.ends avelane
