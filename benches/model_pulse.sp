* Avelane model: one cell's output pulse and one sub-DAC's clock feedthrough

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vreference reference_supply 0 {vdd}
ireference reference_supply iref 100u

* bias mirror, active
vpd pd_source 0 0
rpd pd_source pd 50
xpd_invert pd_n pd vddd 0 sg13g2_inv_2
xbias iref pd vdda vddd 0 vbias vlow vtail bias_mirror
* Hints for the bias mirror's loops, near their values at every corner; without them the operating
* point needs a few hundred Newton steps of gmin stepping on the whole array.
.nodeset v(vbias)=0.47 v(vtail)=0.55 v(iref)=0.55 v(vlow)={vdd-0.36} v(xbias.pmos_gate)={vdd-0.65}
+ v(xbias.branch_gate)={vdd-0.58} v(xbias.pmos_cascode_gate)={vdd-0.83} v(xbias.scale_cascode_gate)={vdd-0.2}

* Phase 0 of the divider and its inverse at the divider's output levels (vddd - 30 mV and about
* vddd - 0.5 V) with 100 ps edges, through about the 600 ohm of its load resistors.
* Phase 0 rises at 0.5 ns and every 1 ns after; the run starts with ck0 low and ck2 high, so the
* drivers' latches are transparent at the operating point.
vclock_p clock_source_p 0 pulse({vdd-0.5} {vdd-0.03} 0.45n 100p 100p 400p 1n)
vclock_n clock_source_n 0 pulse({vdd-0.03} {vdd-0.5} 0.45n 100p 100p 400p 1n)
rclock_p clock_source_p clock_p 600
rclock_n clock_source_n clock_n 600
xclock0 clock_p clock_n pd vddd 0 ck0 tap0 clock_buffer
xclock2 clock_n clock_p pd vddd 0 ck2 tap2 clock_buffer

* clock lines: 60 fF of route and about 25 fF for the 16 driver inputs of the sub-DAC left out
xwire_ck0 ck0 0 cparasitic C=85f
xwire_ck2 ck2 0 cparasitic C=85f
xtap0 logic_ck0 tap0 vddd 0 sg13g2_buf_4
xtap2 logic_ck2 tap2 vddd 0 sg13g2_buf_4
xtree0 logic_ck0 0 cparasitic C=30f
xtree2 logic_ck2 0 cparasitic C=30f

* Data from the logic's sg13g2_buf_1, about 3 kohm, over 20 fF of route, changing 300 ps after each
* rise of phase 0, while the latches hold. Cycle n is the high phase of ck0 from n + 0.5 ns: cycles 0
* and 1 hold the balanced zero, cycles 2 and 3 move cell 8 to outn, cycle 4 moves cell 7 to outp.
vdata8 data8_source 0 pwl(0 0 1.8n 0 1.85n {vdd} 3.8n {vdd} 3.85n 0)
rdata8 data8_source data8 3k
xroute8 data8 0 cparasitic C=20f
vdata7 data7_source 0 pwl(0 {vdd} 3.8n {vdd} 3.85n 0 4.8n 0 4.85n {vdd})
rdata7 data7_source data7 3k
xroute7 data7 0 cparasitic C=20f

* Sub-DAC 0: cells 7 and 8 on their own drivers; cells 0 to 6 and 9 to 15 hold their rest sides,
* each group on one driver with m=7 that loads the clocks as the seven do and drives their seven
* gate lines tied together.
xdriver7 data7 ck0 ck2 vddd pd_n vlow vddd 0 gp7 gn7 cell_driver
xdriver8 data8 ck0 ck2 0 pd_n vlow vddd 0 gp8 gn8 cell_driver
xdrivers_outn vddd ck0 ck2 vddd pd_n vlow vddd 0 gp_outn gn_outn cell_driver m=7
xdrivers_outp 0 ck0 ck2 0 pd_n vlow vddd 0 gp_outp gn_outp cell_driver m=7
* driver to array edge, about 30 um of Metal2 a line
xwire_gp7 gp7 0 cparasitic C=5f
xwire_gn7 gn7 0 cparasitic C=5f
xwire_gp8 gp8 0 cparasitic C=5f
xwire_gn8 gn8 0 cparasitic C=5f
xwire_gp_outn gp_outn 0 cparasitic C=35f
xwire_gn_outn gn_outn 0 cparasitic C=35f
xwire_gp_outp gp_outp 0 cparasitic C=35f
xwire_gn_outp gn_outp 0 cparasitic C=35f

* Sub-DACs 1 to 3 hold the balanced zero on static gates, each through its driver's output
* resistance: about 1 kohm up to vddd and 3 kohm down to vlow.
rgp16 vlow gp[16] 3k
rgn16 vddd gn[16] 1k
rgp17 vlow gp[17] 3k
rgn17 vddd gn[17] 1k
rgp18 vlow gp[18] 3k
rgn18 vddd gn[18] 1k
rgp19 vlow gp[19] 3k
rgn19 vddd gn[19] 1k
rgp20 vlow gp[20] 3k
rgn20 vddd gn[20] 1k
rgp21 vlow gp[21] 3k
rgn21 vddd gn[21] 1k
rgp22 vlow gp[22] 3k
rgn22 vddd gn[22] 1k
rgp23 vlow gp[23] 3k
rgn23 vddd gn[23] 1k
rgp24 vddd gp[24] 1k
rgn24 vlow gn[24] 3k
rgp25 vddd gp[25] 1k
rgn25 vlow gn[25] 3k
rgp26 vddd gp[26] 1k
rgn26 vlow gn[26] 3k
rgp27 vddd gp[27] 1k
rgn27 vlow gn[27] 3k
rgp28 vddd gp[28] 1k
rgn28 vlow gn[28] 3k
rgp29 vddd gp[29] 1k
rgn29 vlow gn[29] 3k
rgp30 vddd gp[30] 1k
rgn30 vlow gn[30] 3k
rgp31 vddd gp[31] 1k
rgn31 vlow gn[31] 3k
rgp32 vlow gp[32] 3k
rgn32 vddd gn[32] 1k
rgp33 vlow gp[33] 3k
rgn33 vddd gn[33] 1k
rgp34 vlow gp[34] 3k
rgn34 vddd gn[34] 1k
rgp35 vlow gp[35] 3k
rgn35 vddd gn[35] 1k
rgp36 vlow gp[36] 3k
rgn36 vddd gn[36] 1k
rgp37 vlow gp[37] 3k
rgn37 vddd gn[37] 1k
rgp38 vlow gp[38] 3k
rgn38 vddd gn[38] 1k
rgp39 vlow gp[39] 3k
rgn39 vddd gn[39] 1k
rgp40 vddd gp[40] 1k
rgn40 vlow gn[40] 3k
rgp41 vddd gp[41] 1k
rgn41 vlow gn[41] 3k
rgp42 vddd gp[42] 1k
rgn42 vlow gn[42] 3k
rgp43 vddd gp[43] 1k
rgn43 vlow gn[43] 3k
rgp44 vddd gp[44] 1k
rgn44 vlow gn[44] 3k
rgp45 vddd gp[45] 1k
rgn45 vlow gn[45] 3k
rgp46 vddd gp[46] 1k
rgn46 vlow gn[46] 3k
rgp47 vddd gp[47] 1k
rgn47 vlow gn[47] 3k
rgp48 vlow gp[48] 3k
rgn48 vddd gn[48] 1k
rgp49 vlow gp[49] 3k
rgn49 vddd gn[49] 1k
rgp50 vlow gp[50] 3k
rgn50 vddd gn[50] 1k
rgp51 vlow gp[51] 3k
rgn51 vddd gn[51] 1k
rgp52 vlow gp[52] 3k
rgn52 vddd gn[52] 1k
rgp53 vlow gp[53] 3k
rgn53 vddd gn[53] 1k
rgp54 vlow gp[54] 3k
rgn54 vddd gn[54] 1k
rgp55 vlow gp[55] 3k
rgn55 vddd gn[55] 1k
rgp56 vddd gp[56] 1k
rgn56 vlow gn[56] 3k
rgp57 vddd gp[57] 1k
rgn57 vlow gn[57] 3k
rgp58 vddd gp[58] 1k
rgn58 vlow gn[58] 3k
rgp59 vddd gp[59] 1k
rgn59 vlow gn[59] 3k
rgp60 vddd gp[60] 1k
rgn60 vlow gn[60] 3k
rgp61 vddd gp[61] 1k
rgn61 vlow gn[61] 3k
rgp62 vddd gp[62] 1k
rgn62 vlow gn[62] 3k
rgp63 vddd gp[63] 1k
rgn63 vlow gn[63] 3k

xarray gp[63] gp[62] gp[61] gp[60] gp[59] gp[58] gp[57] gp[56] gp[55] gp[54] gp[53] gp[52] gp[51] gp[50] gp[49] gp[48] gp[47] gp[46] gp[45] gp[44] gp[43] gp[42] gp[41] gp[40] gp[39] gp[38] gp[37] gp[36] gp[35] gp[34] gp[33] gp[32] gp[31] gp[30] gp[29] gp[28] gp[27] gp[26] gp[25] gp[24] gp[23] gp[22] gp[21] gp[20] gp[19] gp[18] gp[17] gp[16] gp_outp gp_outp gp_outp gp_outp gp_outp gp_outp gp_outp gp8 gp7 gp_outn gp_outn gp_outn gp_outn gp_outn gp_outn gp_outn
+ gn[63] gn[62] gn[61] gn[60] gn[59] gn[58] gn[57] gn[56] gn[55] gn[54] gn[53] gn[52] gn[51] gn[50] gn[49] gn[48] gn[47] gn[46] gn[45] gn[44] gn[43] gn[42] gn[41] gn[40] gn[39] gn[38] gn[37] gn[36] gn[35] gn[34] gn[33] gn[32] gn[31] gn[30] gn[29] gn[28] gn[27] gn[26] gn[25] gn[24] gn[23] gn[22] gn[21] gn[20] gn[19] gn[18] gn[17] gn[16] gn_outp gn_outp gn_outp gn_outp gn_outp gn_outp gn_outp gn8 gn7 gn_outn gn_outn gn_outn gn_outn gn_outn gn_outn gn_outn
+ outp outn vbias 0 cell_array
xtermination outp outn vdda 0 termination

* modulator driver model
rload_p vdda outp 50
rload_n vdda outn 50
cload_p vdda outp 0.3p
cload_n vdda outn 0.3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* measure/model_blocks.py deconvolves the cells' current from vdiff with the sides' resistance and capacitance
save outp outn ck0
tran 10p 6.1n
let vdiff = v(outp) - v(outn)
let ck0 = v(ck0)
wrdata model_pulse.txt vdiff ck0
.endc
.end
