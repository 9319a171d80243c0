* Avelane cell array alone: each sub-DAC's full-scale current at DC, gates at the driver's levels
.include $ROOT/build/xschem/termination.spice

.param vdd=1.2
* the driver's low level, the vlow rail's typical value
.param vlow=0.85
vdda vdda 0 {vdd}

* bench reference into the array's own reference diode, as in power-down
ireference vdda vbias 100u

* Step 2k turns every cell of sub-DAC k to outn and step 2k + 1 every cell to outp. The other
* sub-DACs rest at the balanced zero: cells 0 to 7 to outn, 8 to 15 to outp.
vstep step 0 0
bgn0_0 gn_level0_0 0 v = ((v(step) > -0.5) * (v(step) < 1.5) ? v(step) < 0.5 : 1) ? vdd : vlow
bgp0_0 gp_level0_0 0 v = ((v(step) > -0.5) * (v(step) < 1.5) ? v(step) < 0.5 : 1) ? vlow : vdd
bgn0_1 gn_level0_1 0 v = ((v(step) > -0.5) * (v(step) < 1.5) ? v(step) < 0.5 : 0) ? vdd : vlow
bgp0_1 gp_level0_1 0 v = ((v(step) > -0.5) * (v(step) < 1.5) ? v(step) < 0.5 : 0) ? vlow : vdd
bgn1_0 gn_level1_0 0 v = ((v(step) > 1.5) * (v(step) < 3.5) ? v(step) < 2.5 : 1) ? vdd : vlow
bgp1_0 gp_level1_0 0 v = ((v(step) > 1.5) * (v(step) < 3.5) ? v(step) < 2.5 : 1) ? vlow : vdd
bgn1_1 gn_level1_1 0 v = ((v(step) > 1.5) * (v(step) < 3.5) ? v(step) < 2.5 : 0) ? vdd : vlow
bgp1_1 gp_level1_1 0 v = ((v(step) > 1.5) * (v(step) < 3.5) ? v(step) < 2.5 : 0) ? vlow : vdd
bgn2_0 gn_level2_0 0 v = ((v(step) > 3.5) * (v(step) < 5.5) ? v(step) < 4.5 : 1) ? vdd : vlow
bgp2_0 gp_level2_0 0 v = ((v(step) > 3.5) * (v(step) < 5.5) ? v(step) < 4.5 : 1) ? vlow : vdd
bgn2_1 gn_level2_1 0 v = ((v(step) > 3.5) * (v(step) < 5.5) ? v(step) < 4.5 : 0) ? vdd : vlow
bgp2_1 gp_level2_1 0 v = ((v(step) > 3.5) * (v(step) < 5.5) ? v(step) < 4.5 : 0) ? vlow : vdd
bgn3_0 gn_level3_0 0 v = ((v(step) > 5.5) * (v(step) < 7.5) ? v(step) < 6.5 : 1) ? vdd : vlow
bgp3_0 gp_level3_0 0 v = ((v(step) > 5.5) * (v(step) < 7.5) ? v(step) < 6.5 : 1) ? vlow : vdd
bgn3_1 gn_level3_1 0 v = ((v(step) > 5.5) * (v(step) < 7.5) ? v(step) < 6.5 : 0) ? vdd : vlow
bgp3_1 gp_level3_1 0 v = ((v(step) > 5.5) * (v(step) < 7.5) ? v(step) < 6.5 : 0) ? vlow : vdd

* each gate through the driver's output resistance
rgp0 gp_level0_0 gp[0] 3k
rgn0 gn_level0_0 gn[0] 3k
rgp1 gp_level0_0 gp[1] 3k
rgn1 gn_level0_0 gn[1] 3k
rgp2 gp_level0_0 gp[2] 3k
rgn2 gn_level0_0 gn[2] 3k
rgp3 gp_level0_0 gp[3] 3k
rgn3 gn_level0_0 gn[3] 3k
rgp4 gp_level0_0 gp[4] 3k
rgn4 gn_level0_0 gn[4] 3k
rgp5 gp_level0_0 gp[5] 3k
rgn5 gn_level0_0 gn[5] 3k
rgp6 gp_level0_0 gp[6] 3k
rgn6 gn_level0_0 gn[6] 3k
rgp7 gp_level0_0 gp[7] 3k
rgn7 gn_level0_0 gn[7] 3k
rgp8 gp_level0_1 gp[8] 3k
rgn8 gn_level0_1 gn[8] 3k
rgp9 gp_level0_1 gp[9] 3k
rgn9 gn_level0_1 gn[9] 3k
rgp10 gp_level0_1 gp[10] 3k
rgn10 gn_level0_1 gn[10] 3k
rgp11 gp_level0_1 gp[11] 3k
rgn11 gn_level0_1 gn[11] 3k
rgp12 gp_level0_1 gp[12] 3k
rgn12 gn_level0_1 gn[12] 3k
rgp13 gp_level0_1 gp[13] 3k
rgn13 gn_level0_1 gn[13] 3k
rgp14 gp_level0_1 gp[14] 3k
rgn14 gn_level0_1 gn[14] 3k
rgp15 gp_level0_1 gp[15] 3k
rgn15 gn_level0_1 gn[15] 3k
rgp16 gp_level1_0 gp[16] 3k
rgn16 gn_level1_0 gn[16] 3k
rgp17 gp_level1_0 gp[17] 3k
rgn17 gn_level1_0 gn[17] 3k
rgp18 gp_level1_0 gp[18] 3k
rgn18 gn_level1_0 gn[18] 3k
rgp19 gp_level1_0 gp[19] 3k
rgn19 gn_level1_0 gn[19] 3k
rgp20 gp_level1_0 gp[20] 3k
rgn20 gn_level1_0 gn[20] 3k
rgp21 gp_level1_0 gp[21] 3k
rgn21 gn_level1_0 gn[21] 3k
rgp22 gp_level1_0 gp[22] 3k
rgn22 gn_level1_0 gn[22] 3k
rgp23 gp_level1_0 gp[23] 3k
rgn23 gn_level1_0 gn[23] 3k
rgp24 gp_level1_1 gp[24] 3k
rgn24 gn_level1_1 gn[24] 3k
rgp25 gp_level1_1 gp[25] 3k
rgn25 gn_level1_1 gn[25] 3k
rgp26 gp_level1_1 gp[26] 3k
rgn26 gn_level1_1 gn[26] 3k
rgp27 gp_level1_1 gp[27] 3k
rgn27 gn_level1_1 gn[27] 3k
rgp28 gp_level1_1 gp[28] 3k
rgn28 gn_level1_1 gn[28] 3k
rgp29 gp_level1_1 gp[29] 3k
rgn29 gn_level1_1 gn[29] 3k
rgp30 gp_level1_1 gp[30] 3k
rgn30 gn_level1_1 gn[30] 3k
rgp31 gp_level1_1 gp[31] 3k
rgn31 gn_level1_1 gn[31] 3k
rgp32 gp_level2_0 gp[32] 3k
rgn32 gn_level2_0 gn[32] 3k
rgp33 gp_level2_0 gp[33] 3k
rgn33 gn_level2_0 gn[33] 3k
rgp34 gp_level2_0 gp[34] 3k
rgn34 gn_level2_0 gn[34] 3k
rgp35 gp_level2_0 gp[35] 3k
rgn35 gn_level2_0 gn[35] 3k
rgp36 gp_level2_0 gp[36] 3k
rgn36 gn_level2_0 gn[36] 3k
rgp37 gp_level2_0 gp[37] 3k
rgn37 gn_level2_0 gn[37] 3k
rgp38 gp_level2_0 gp[38] 3k
rgn38 gn_level2_0 gn[38] 3k
rgp39 gp_level2_0 gp[39] 3k
rgn39 gn_level2_0 gn[39] 3k
rgp40 gp_level2_1 gp[40] 3k
rgn40 gn_level2_1 gn[40] 3k
rgp41 gp_level2_1 gp[41] 3k
rgn41 gn_level2_1 gn[41] 3k
rgp42 gp_level2_1 gp[42] 3k
rgn42 gn_level2_1 gn[42] 3k
rgp43 gp_level2_1 gp[43] 3k
rgn43 gn_level2_1 gn[43] 3k
rgp44 gp_level2_1 gp[44] 3k
rgn44 gn_level2_1 gn[44] 3k
rgp45 gp_level2_1 gp[45] 3k
rgn45 gn_level2_1 gn[45] 3k
rgp46 gp_level2_1 gp[46] 3k
rgn46 gn_level2_1 gn[46] 3k
rgp47 gp_level2_1 gp[47] 3k
rgn47 gn_level2_1 gn[47] 3k
rgp48 gp_level3_0 gp[48] 3k
rgn48 gn_level3_0 gn[48] 3k
rgp49 gp_level3_0 gp[49] 3k
rgn49 gn_level3_0 gn[49] 3k
rgp50 gp_level3_0 gp[50] 3k
rgn50 gn_level3_0 gn[50] 3k
rgp51 gp_level3_0 gp[51] 3k
rgn51 gn_level3_0 gn[51] 3k
rgp52 gp_level3_0 gp[52] 3k
rgn52 gn_level3_0 gn[52] 3k
rgp53 gp_level3_0 gp[53] 3k
rgn53 gn_level3_0 gn[53] 3k
rgp54 gp_level3_0 gp[54] 3k
rgn54 gn_level3_0 gn[54] 3k
rgp55 gp_level3_0 gp[55] 3k
rgn55 gn_level3_0 gn[55] 3k
rgp56 gp_level3_1 gp[56] 3k
rgn56 gn_level3_1 gn[56] 3k
rgp57 gp_level3_1 gp[57] 3k
rgn57 gn_level3_1 gn[57] 3k
rgp58 gp_level3_1 gp[58] 3k
rgn58 gn_level3_1 gn[58] 3k
rgp59 gp_level3_1 gp[59] 3k
rgn59 gn_level3_1 gn[59] 3k
rgp60 gp_level3_1 gp[60] 3k
rgn60 gn_level3_1 gn[60] 3k
rgp61 gp_level3_1 gp[61] 3k
rgn61 gn_level3_1 gn[61] 3k
rgp62 gp_level3_1 gp[62] 3k
rgn62 gn_level3_1 gn[62] 3k
rgp63 gp_level3_1 gp[63] 3k
rgn63 gn_level3_1 gn[63] 3k

xarray gp[63] gp[62] gp[61] gp[60] gp[59] gp[58] gp[57] gp[56] gp[55] gp[54] gp[53] gp[52] gp[51] gp[50] gp[49]
+ gp[48] gp[47] gp[46] gp[45] gp[44] gp[43] gp[42] gp[41] gp[40] gp[39] gp[38] gp[37] gp[36] gp[35] gp[34]
+ gp[33] gp[32] gp[31] gp[30] gp[29] gp[28] gp[27] gp[26] gp[25] gp[24] gp[23] gp[22] gp[21] gp[20] gp[19]
+ gp[18] gp[17] gp[16] gp[15] gp[14] gp[13] gp[12] gp[11] gp[10] gp[9] gp[8] gp[7] gp[6] gp[5] gp[4] gp[3] gp[2]
+ gp[1] gp[0]
+ gn[63] gn[62] gn[61] gn[60] gn[59] gn[58] gn[57] gn[56] gn[55] gn[54] gn[53] gn[52] gn[51] gn[50] gn[49]
+ gn[48] gn[47] gn[46] gn[45] gn[44] gn[43] gn[42] gn[41] gn[40] gn[39] gn[38] gn[37] gn[36] gn[35] gn[34]
+ gn[33] gn[32] gn[31] gn[30] gn[29] gn[28] gn[27] gn[26] gn[25] gn[24] gn[23] gn[22] gn[21] gn[20] gn[19]
+ gn[18] gn[17] gn[16] gn[15] gn[14] gn[13] gn[12] gn[11] gn[10] gn[9] gn[8] gn[7] gn[6] gn[5] gn[4] gn[3] gn[2]
+ gn[1] gn[0]
+ outp outn vbias 0 cell_array

* the array's output currents, into the termination and the modulator driver's load
vsense_p load_p outp 0
vsense_n load_n outn 0
xtermination load_p load_n vdda 0 termination
rload_p vdda load_p 50
rload_n vdda load_n 50
cload_p vdda load_p 0.3p
cload_n vdda load_n 0.3p

* The default reltol leaves 0.04 % between the sweep's points at slow, a fifth of the mismatch.
.options reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vstep 0 7 1
let step = v(step)
let current_p = i(vsense_p)
let current_n = i(vsense_n)
wrdata array.txt step current_p current_n
.endc
.end
