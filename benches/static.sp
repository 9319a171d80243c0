* Avelane static linearity: every code of every sub-DAC at DC, clock stopped with ck and cl high
.include $ROOT/spice/subdac_drivers.spice

.param vdd=1.2
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vreference reference_supply 0 {vdd}
ireference reference_supply iref 100u

* power-down held low
vpd pd_source 0 0
rpd pd_source pd 50
xpd_invert pd_n pd vddd 0 sg13g2_inv_2

* stopped clock: each buffer's input held on the side that gives ck high
vclock_high clock_high_source 0 {vdd}
vclock_low clock_low_source 0 {vdd-0.4}
rclock_high clock_high_source clock_high 50
rclock_low clock_low_source clock_low 50
xclock0 clock_high clock_low pd vddd 0 ck0 tap0 clock_buffer
xclock1 clock_high clock_low pd vddd 0 ck1 tap1 clock_buffer
xclock2 clock_high clock_low pd vddd 0 ck2 tap2 clock_buffer
xclock3 clock_high clock_low pd vddd 0 ck3 tap3 clock_buffer
xtap0 logic_ck0 tap0 vddd 0 sg13g2_buf_4
xtap1 logic_ck1 tap1 vddd 0 sg13g2_buf_4
xtap2 logic_ck2 tap2 vddd 0 sg13g2_buf_4
xtap3 logic_ck3 tap3 vddd 0 sg13g2_buf_4
xwire_ck0 ck0 0 cparasitic C=60f
xwire_ck1 ck1 0 cparasitic C=60f
xwire_ck2 ck2 0 cparasitic C=60f
xwire_ck3 ck3 0 cparasitic C=60f

* data: the step voltage runs sub-DAC k through codes -8 to +7 while it lies in 16k to 16k + 15, and the
* other sub-DACs stay at code 0; cell i of a sub-DAC is high while i < code + 8
vstep step 0 0
bd0 d_source0 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > -7.5 ? vdd : 0
rd0 d_source0 d[0] 50
bd1 d_source1 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > -6.5 ? vdd : 0
rd1 d_source1 d[1] 50
bd2 d_source2 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > -5.5 ? vdd : 0
rd2 d_source2 d[2] 50
bd3 d_source3 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > -4.5 ? vdd : 0
rd3 d_source3 d[3] 50
bd4 d_source4 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > -3.5 ? vdd : 0
rd4 d_source4 d[4] 50
bd5 d_source5 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > -2.5 ? vdd : 0
rd5 d_source5 d[5] 50
bd6 d_source6 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > -1.5 ? vdd : 0
rd6 d_source6 d[6] 50
bd7 d_source7 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > -0.5 ? vdd : 0
rd7 d_source7 d[7] 50
bd8 d_source8 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > 0.5 ? vdd : 0
rd8 d_source8 d[8] 50
bd9 d_source9 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > 1.5 ? vdd : 0
rd9 d_source9 d[9] 50
bd10 d_source10 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > 2.5 ? vdd : 0
rd10 d_source10 d[10] 50
bd11 d_source11 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > 3.5 ? vdd : 0
rd11 d_source11 d[11] 50
bd12 d_source12 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > 4.5 ? vdd : 0
rd12 d_source12 d[12] 50
bd13 d_source13 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > 5.5 ? vdd : 0
rd13 d_source13 d[13] 50
bd14 d_source14 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > 6.5 ? vdd : 0
rd14 d_source14 d[14] 50
bd15 d_source15 0 v = (v(step) > -0.5) * (v(step) < 15.5) * (v(step) - 8) > 7.5 ? vdd : 0
rd15 d_source15 d[15] 50
bd16 d_source16 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > -7.5 ? vdd : 0
rd16 d_source16 d[16] 50
bd17 d_source17 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > -6.5 ? vdd : 0
rd17 d_source17 d[17] 50
bd18 d_source18 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > -5.5 ? vdd : 0
rd18 d_source18 d[18] 50
bd19 d_source19 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > -4.5 ? vdd : 0
rd19 d_source19 d[19] 50
bd20 d_source20 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > -3.5 ? vdd : 0
rd20 d_source20 d[20] 50
bd21 d_source21 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > -2.5 ? vdd : 0
rd21 d_source21 d[21] 50
bd22 d_source22 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > -1.5 ? vdd : 0
rd22 d_source22 d[22] 50
bd23 d_source23 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > -0.5 ? vdd : 0
rd23 d_source23 d[23] 50
bd24 d_source24 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > 0.5 ? vdd : 0
rd24 d_source24 d[24] 50
bd25 d_source25 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > 1.5 ? vdd : 0
rd25 d_source25 d[25] 50
bd26 d_source26 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > 2.5 ? vdd : 0
rd26 d_source26 d[26] 50
bd27 d_source27 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > 3.5 ? vdd : 0
rd27 d_source27 d[27] 50
bd28 d_source28 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > 4.5 ? vdd : 0
rd28 d_source28 d[28] 50
bd29 d_source29 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > 5.5 ? vdd : 0
rd29 d_source29 d[29] 50
bd30 d_source30 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > 6.5 ? vdd : 0
rd30 d_source30 d[30] 50
bd31 d_source31 0 v = (v(step) > 15.5) * (v(step) < 31.5) * (v(step) - 24) > 7.5 ? vdd : 0
rd31 d_source31 d[31] 50
bd32 d_source32 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > -7.5 ? vdd : 0
rd32 d_source32 d[32] 50
bd33 d_source33 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > -6.5 ? vdd : 0
rd33 d_source33 d[33] 50
bd34 d_source34 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > -5.5 ? vdd : 0
rd34 d_source34 d[34] 50
bd35 d_source35 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > -4.5 ? vdd : 0
rd35 d_source35 d[35] 50
bd36 d_source36 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > -3.5 ? vdd : 0
rd36 d_source36 d[36] 50
bd37 d_source37 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > -2.5 ? vdd : 0
rd37 d_source37 d[37] 50
bd38 d_source38 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > -1.5 ? vdd : 0
rd38 d_source38 d[38] 50
bd39 d_source39 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > -0.5 ? vdd : 0
rd39 d_source39 d[39] 50
bd40 d_source40 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > 0.5 ? vdd : 0
rd40 d_source40 d[40] 50
bd41 d_source41 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > 1.5 ? vdd : 0
rd41 d_source41 d[41] 50
bd42 d_source42 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > 2.5 ? vdd : 0
rd42 d_source42 d[42] 50
bd43 d_source43 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > 3.5 ? vdd : 0
rd43 d_source43 d[43] 50
bd44 d_source44 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > 4.5 ? vdd : 0
rd44 d_source44 d[44] 50
bd45 d_source45 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > 5.5 ? vdd : 0
rd45 d_source45 d[45] 50
bd46 d_source46 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > 6.5 ? vdd : 0
rd46 d_source46 d[46] 50
bd47 d_source47 0 v = (v(step) > 31.5) * (v(step) < 47.5) * (v(step) - 40) > 7.5 ? vdd : 0
rd47 d_source47 d[47] 50
bd48 d_source48 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > -7.5 ? vdd : 0
rd48 d_source48 d[48] 50
bd49 d_source49 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > -6.5 ? vdd : 0
rd49 d_source49 d[49] 50
bd50 d_source50 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > -5.5 ? vdd : 0
rd50 d_source50 d[50] 50
bd51 d_source51 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > -4.5 ? vdd : 0
rd51 d_source51 d[51] 50
bd52 d_source52 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > -3.5 ? vdd : 0
rd52 d_source52 d[52] 50
bd53 d_source53 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > -2.5 ? vdd : 0
rd53 d_source53 d[53] 50
bd54 d_source54 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > -1.5 ? vdd : 0
rd54 d_source54 d[54] 50
bd55 d_source55 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > -0.5 ? vdd : 0
rd55 d_source55 d[55] 50
bd56 d_source56 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > 0.5 ? vdd : 0
rd56 d_source56 d[56] 50
bd57 d_source57 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > 1.5 ? vdd : 0
rd57 d_source57 d[57] 50
bd58 d_source58 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > 2.5 ? vdd : 0
rd58 d_source58 d[58] 50
bd59 d_source59 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > 3.5 ? vdd : 0
rd59 d_source59 d[59] 50
bd60 d_source60 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > 4.5 ? vdd : 0
rd60 d_source60 d[60] 50
bd61 d_source61 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > 5.5 ? vdd : 0
rd61 d_source61 d[61] 50
bd62 d_source62 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > 6.5 ? vdd : 0
rd62 d_source62 d[62] 50
bd63 d_source63 0 v = (v(step) > 47.5) * (v(step) < 63.5) * (v(step) - 56) > 7.5 ? vdd : 0
rd63 d_source63 d[63] 50

xsubdac0 d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7] d[8] d[9] d[10] d[11] d[12] d[13] d[14] d[15]
+ ck0 ck2 pd_n vlow vddd 0
+ gp[0] gp[1] gp[2] gp[3] gp[4] gp[5] gp[6] gp[7] gp[8] gp[9] gp[10] gp[11] gp[12] gp[13] gp[14] gp[15]
+ gn[0] gn[1] gn[2] gn[3] gn[4] gn[5] gn[6] gn[7] gn[8] gn[9] gn[10] gn[11] gn[12] gn[13] gn[14] gn[15] subdac_drivers
xsubdac1 d[16] d[17] d[18] d[19] d[20] d[21] d[22] d[23] d[24] d[25] d[26] d[27] d[28] d[29] d[30] d[31]
+ ck1 ck3 pd_n vlow vddd 0
+ gp[16] gp[17] gp[18] gp[19] gp[20] gp[21] gp[22] gp[23] gp[24] gp[25] gp[26] gp[27] gp[28] gp[29] gp[30] gp[31]
+ gn[16] gn[17] gn[18] gn[19] gn[20] gn[21] gn[22] gn[23] gn[24] gn[25] gn[26] gn[27] gn[28] gn[29] gn[30] gn[31] subdac_drivers
xsubdac2 d[32] d[33] d[34] d[35] d[36] d[37] d[38] d[39] d[40] d[41] d[42] d[43] d[44] d[45] d[46] d[47]
+ ck2 ck0 pd_n vlow vddd 0
+ gp[32] gp[33] gp[34] gp[35] gp[36] gp[37] gp[38] gp[39] gp[40] gp[41] gp[42] gp[43] gp[44] gp[45] gp[46] gp[47]
+ gn[32] gn[33] gn[34] gn[35] gn[36] gn[37] gn[38] gn[39] gn[40] gn[41] gn[42] gn[43] gn[44] gn[45] gn[46] gn[47] subdac_drivers
xsubdac3 d[48] d[49] d[50] d[51] d[52] d[53] d[54] d[55] d[56] d[57] d[58] d[59] d[60] d[61] d[62] d[63]
+ ck3 ck1 pd_n vlow vddd 0
+ gp[48] gp[49] gp[50] gp[51] gp[52] gp[53] gp[54] gp[55] gp[56] gp[57] gp[58] gp[59] gp[60] gp[61] gp[62] gp[63]
+ gn[48] gn[49] gn[50] gn[51] gn[52] gn[53] gn[54] gn[55] gn[56] gn[57] gn[58] gn[59] gn[60] gn[61] gn[62] gn[63] subdac_drivers

xbias iref pd vdda vddd 0 vbias vlow vtail bias_mirror
xarray gp[63] gp[62] gp[61] gp[60] gp[59] gp[58] gp[57] gp[56] gp[55] gp[54] gp[53] gp[52] gp[51] gp[50] gp[49] gp[48] gp[47] gp[46] gp[45] gp[44] gp[43] gp[42] gp[41] gp[40] gp[39] gp[38] gp[37] gp[36] gp[35] gp[34] gp[33] gp[32] gp[31] gp[30] gp[29] gp[28] gp[27] gp[26] gp[25] gp[24] gp[23] gp[22] gp[21] gp[20] gp[19] gp[18] gp[17] gp[16] gp[15] gp[14] gp[13] gp[12] gp[11] gp[10] gp[9] gp[8] gp[7] gp[6] gp[5] gp[4] gp[3] gp[2] gp[1] gp[0]
+ gn[63] gn[62] gn[61] gn[60] gn[59] gn[58] gn[57] gn[56] gn[55] gn[54] gn[53] gn[52] gn[51] gn[50] gn[49] gn[48] gn[47] gn[46] gn[45] gn[44] gn[43] gn[42] gn[41] gn[40] gn[39] gn[38] gn[37] gn[36] gn[35] gn[34] gn[33] gn[32] gn[31] gn[30] gn[29] gn[28] gn[27] gn[26] gn[25] gn[24] gn[23] gn[22] gn[21] gn[20] gn[19] gn[18] gn[17] gn[16] gn[15] gn[14] gn[13] gn[12] gn[11] gn[10] gn[9] gn[8] gn[7] gn[6] gn[5] gn[4] gn[3] gn[2] gn[1] gn[0]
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

* One dc sweep over all 64 points starts each from the last; a new sweep would solve its first point from scratch.
dc vstep 0 63 1
let subdac = floor(v(step) / 16 + 0.01)
let code = v(step) - 16 * subdac - 8
let vdiff = v(outp) - v(outn)
wrdata static.txt subdac code vdiff
.endc
.end
