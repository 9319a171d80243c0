* Avelane model: each cell's current at DC, the termination and the output side's capacitance

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vreference reference_supply 0 {vdd}
ireference reference_supply iref 100u

* bias mirror, active
vpd pd_source 0 0
rpd pd_source pd 50
xbias iref pd vdda vddd 0 vbias vlow vtail bias_mirror
* Hints for the bias mirror's loops, near their values at every corner; without them the operating
* point needs a few hundred Newton steps of gmin stepping on the whole array.
.nodeset v(vbias)=0.47 v(vtail)=0.55 v(iref)=0.55 v(vlow)={vdd-0.36} v(xbias.pmos_gate)={vdd-0.65}
+ v(xbias.branch_gate)={vdd-0.58} v(xbias.pmos_cascode_gate)={vdd-0.83} v(xbias.scale_cascode_gate)={vdd-0.2}

* Position 0 holds every sub-DAC at the balanced zero (cells 0 to 7 of each on outn, 8 to 15 on
* outp); position k + 1 moves cell k alone to its other side. Gates go high to vddd and low to the
* bias mirror's vlow, each through the driver's output resistance.
vposition position 0 0
bgp0 gp_level0 0 v = (abs(v(position) - 1) < 0.5) ? v(vddd) : v(vlow)
bgn0 gn_level0 0 v = (abs(v(position) - 1) < 0.5) ? v(vlow) : v(vddd)
rgp0 gp_level0 gp[0] 3k
rgn0 gn_level0 gn[0] 3k
bgp1 gp_level1 0 v = (abs(v(position) - 2) < 0.5) ? v(vddd) : v(vlow)
bgn1 gn_level1 0 v = (abs(v(position) - 2) < 0.5) ? v(vlow) : v(vddd)
rgp1 gp_level1 gp[1] 3k
rgn1 gn_level1 gn[1] 3k
bgp2 gp_level2 0 v = (abs(v(position) - 3) < 0.5) ? v(vddd) : v(vlow)
bgn2 gn_level2 0 v = (abs(v(position) - 3) < 0.5) ? v(vlow) : v(vddd)
rgp2 gp_level2 gp[2] 3k
rgn2 gn_level2 gn[2] 3k
bgp3 gp_level3 0 v = (abs(v(position) - 4) < 0.5) ? v(vddd) : v(vlow)
bgn3 gn_level3 0 v = (abs(v(position) - 4) < 0.5) ? v(vlow) : v(vddd)
rgp3 gp_level3 gp[3] 3k
rgn3 gn_level3 gn[3] 3k
bgp4 gp_level4 0 v = (abs(v(position) - 5) < 0.5) ? v(vddd) : v(vlow)
bgn4 gn_level4 0 v = (abs(v(position) - 5) < 0.5) ? v(vlow) : v(vddd)
rgp4 gp_level4 gp[4] 3k
rgn4 gn_level4 gn[4] 3k
bgp5 gp_level5 0 v = (abs(v(position) - 6) < 0.5) ? v(vddd) : v(vlow)
bgn5 gn_level5 0 v = (abs(v(position) - 6) < 0.5) ? v(vlow) : v(vddd)
rgp5 gp_level5 gp[5] 3k
rgn5 gn_level5 gn[5] 3k
bgp6 gp_level6 0 v = (abs(v(position) - 7) < 0.5) ? v(vddd) : v(vlow)
bgn6 gn_level6 0 v = (abs(v(position) - 7) < 0.5) ? v(vlow) : v(vddd)
rgp6 gp_level6 gp[6] 3k
rgn6 gn_level6 gn[6] 3k
bgp7 gp_level7 0 v = (abs(v(position) - 8) < 0.5) ? v(vddd) : v(vlow)
bgn7 gn_level7 0 v = (abs(v(position) - 8) < 0.5) ? v(vlow) : v(vddd)
rgp7 gp_level7 gp[7] 3k
rgn7 gn_level7 gn[7] 3k
bgp8 gp_level8 0 v = (abs(v(position) - 9) < 0.5) ? v(vlow) : v(vddd)
bgn8 gn_level8 0 v = (abs(v(position) - 9) < 0.5) ? v(vddd) : v(vlow)
rgp8 gp_level8 gp[8] 3k
rgn8 gn_level8 gn[8] 3k
bgp9 gp_level9 0 v = (abs(v(position) - 10) < 0.5) ? v(vlow) : v(vddd)
bgn9 gn_level9 0 v = (abs(v(position) - 10) < 0.5) ? v(vddd) : v(vlow)
rgp9 gp_level9 gp[9] 3k
rgn9 gn_level9 gn[9] 3k
bgp10 gp_level10 0 v = (abs(v(position) - 11) < 0.5) ? v(vlow) : v(vddd)
bgn10 gn_level10 0 v = (abs(v(position) - 11) < 0.5) ? v(vddd) : v(vlow)
rgp10 gp_level10 gp[10] 3k
rgn10 gn_level10 gn[10] 3k
bgp11 gp_level11 0 v = (abs(v(position) - 12) < 0.5) ? v(vlow) : v(vddd)
bgn11 gn_level11 0 v = (abs(v(position) - 12) < 0.5) ? v(vddd) : v(vlow)
rgp11 gp_level11 gp[11] 3k
rgn11 gn_level11 gn[11] 3k
bgp12 gp_level12 0 v = (abs(v(position) - 13) < 0.5) ? v(vlow) : v(vddd)
bgn12 gn_level12 0 v = (abs(v(position) - 13) < 0.5) ? v(vddd) : v(vlow)
rgp12 gp_level12 gp[12] 3k
rgn12 gn_level12 gn[12] 3k
bgp13 gp_level13 0 v = (abs(v(position) - 14) < 0.5) ? v(vlow) : v(vddd)
bgn13 gn_level13 0 v = (abs(v(position) - 14) < 0.5) ? v(vddd) : v(vlow)
rgp13 gp_level13 gp[13] 3k
rgn13 gn_level13 gn[13] 3k
bgp14 gp_level14 0 v = (abs(v(position) - 15) < 0.5) ? v(vlow) : v(vddd)
bgn14 gn_level14 0 v = (abs(v(position) - 15) < 0.5) ? v(vddd) : v(vlow)
rgp14 gp_level14 gp[14] 3k
rgn14 gn_level14 gn[14] 3k
bgp15 gp_level15 0 v = (abs(v(position) - 16) < 0.5) ? v(vlow) : v(vddd)
bgn15 gn_level15 0 v = (abs(v(position) - 16) < 0.5) ? v(vddd) : v(vlow)
rgp15 gp_level15 gp[15] 3k
rgn15 gn_level15 gn[15] 3k
bgp16 gp_level16 0 v = (abs(v(position) - 17) < 0.5) ? v(vddd) : v(vlow)
bgn16 gn_level16 0 v = (abs(v(position) - 17) < 0.5) ? v(vlow) : v(vddd)
rgp16 gp_level16 gp[16] 3k
rgn16 gn_level16 gn[16] 3k
bgp17 gp_level17 0 v = (abs(v(position) - 18) < 0.5) ? v(vddd) : v(vlow)
bgn17 gn_level17 0 v = (abs(v(position) - 18) < 0.5) ? v(vlow) : v(vddd)
rgp17 gp_level17 gp[17] 3k
rgn17 gn_level17 gn[17] 3k
bgp18 gp_level18 0 v = (abs(v(position) - 19) < 0.5) ? v(vddd) : v(vlow)
bgn18 gn_level18 0 v = (abs(v(position) - 19) < 0.5) ? v(vlow) : v(vddd)
rgp18 gp_level18 gp[18] 3k
rgn18 gn_level18 gn[18] 3k
bgp19 gp_level19 0 v = (abs(v(position) - 20) < 0.5) ? v(vddd) : v(vlow)
bgn19 gn_level19 0 v = (abs(v(position) - 20) < 0.5) ? v(vlow) : v(vddd)
rgp19 gp_level19 gp[19] 3k
rgn19 gn_level19 gn[19] 3k
bgp20 gp_level20 0 v = (abs(v(position) - 21) < 0.5) ? v(vddd) : v(vlow)
bgn20 gn_level20 0 v = (abs(v(position) - 21) < 0.5) ? v(vlow) : v(vddd)
rgp20 gp_level20 gp[20] 3k
rgn20 gn_level20 gn[20] 3k
bgp21 gp_level21 0 v = (abs(v(position) - 22) < 0.5) ? v(vddd) : v(vlow)
bgn21 gn_level21 0 v = (abs(v(position) - 22) < 0.5) ? v(vlow) : v(vddd)
rgp21 gp_level21 gp[21] 3k
rgn21 gn_level21 gn[21] 3k
bgp22 gp_level22 0 v = (abs(v(position) - 23) < 0.5) ? v(vddd) : v(vlow)
bgn22 gn_level22 0 v = (abs(v(position) - 23) < 0.5) ? v(vlow) : v(vddd)
rgp22 gp_level22 gp[22] 3k
rgn22 gn_level22 gn[22] 3k
bgp23 gp_level23 0 v = (abs(v(position) - 24) < 0.5) ? v(vddd) : v(vlow)
bgn23 gn_level23 0 v = (abs(v(position) - 24) < 0.5) ? v(vlow) : v(vddd)
rgp23 gp_level23 gp[23] 3k
rgn23 gn_level23 gn[23] 3k
bgp24 gp_level24 0 v = (abs(v(position) - 25) < 0.5) ? v(vlow) : v(vddd)
bgn24 gn_level24 0 v = (abs(v(position) - 25) < 0.5) ? v(vddd) : v(vlow)
rgp24 gp_level24 gp[24] 3k
rgn24 gn_level24 gn[24] 3k
bgp25 gp_level25 0 v = (abs(v(position) - 26) < 0.5) ? v(vlow) : v(vddd)
bgn25 gn_level25 0 v = (abs(v(position) - 26) < 0.5) ? v(vddd) : v(vlow)
rgp25 gp_level25 gp[25] 3k
rgn25 gn_level25 gn[25] 3k
bgp26 gp_level26 0 v = (abs(v(position) - 27) < 0.5) ? v(vlow) : v(vddd)
bgn26 gn_level26 0 v = (abs(v(position) - 27) < 0.5) ? v(vddd) : v(vlow)
rgp26 gp_level26 gp[26] 3k
rgn26 gn_level26 gn[26] 3k
bgp27 gp_level27 0 v = (abs(v(position) - 28) < 0.5) ? v(vlow) : v(vddd)
bgn27 gn_level27 0 v = (abs(v(position) - 28) < 0.5) ? v(vddd) : v(vlow)
rgp27 gp_level27 gp[27] 3k
rgn27 gn_level27 gn[27] 3k
bgp28 gp_level28 0 v = (abs(v(position) - 29) < 0.5) ? v(vlow) : v(vddd)
bgn28 gn_level28 0 v = (abs(v(position) - 29) < 0.5) ? v(vddd) : v(vlow)
rgp28 gp_level28 gp[28] 3k
rgn28 gn_level28 gn[28] 3k
bgp29 gp_level29 0 v = (abs(v(position) - 30) < 0.5) ? v(vlow) : v(vddd)
bgn29 gn_level29 0 v = (abs(v(position) - 30) < 0.5) ? v(vddd) : v(vlow)
rgp29 gp_level29 gp[29] 3k
rgn29 gn_level29 gn[29] 3k
bgp30 gp_level30 0 v = (abs(v(position) - 31) < 0.5) ? v(vlow) : v(vddd)
bgn30 gn_level30 0 v = (abs(v(position) - 31) < 0.5) ? v(vddd) : v(vlow)
rgp30 gp_level30 gp[30] 3k
rgn30 gn_level30 gn[30] 3k
bgp31 gp_level31 0 v = (abs(v(position) - 32) < 0.5) ? v(vlow) : v(vddd)
bgn31 gn_level31 0 v = (abs(v(position) - 32) < 0.5) ? v(vddd) : v(vlow)
rgp31 gp_level31 gp[31] 3k
rgn31 gn_level31 gn[31] 3k
bgp32 gp_level32 0 v = (abs(v(position) - 33) < 0.5) ? v(vddd) : v(vlow)
bgn32 gn_level32 0 v = (abs(v(position) - 33) < 0.5) ? v(vlow) : v(vddd)
rgp32 gp_level32 gp[32] 3k
rgn32 gn_level32 gn[32] 3k
bgp33 gp_level33 0 v = (abs(v(position) - 34) < 0.5) ? v(vddd) : v(vlow)
bgn33 gn_level33 0 v = (abs(v(position) - 34) < 0.5) ? v(vlow) : v(vddd)
rgp33 gp_level33 gp[33] 3k
rgn33 gn_level33 gn[33] 3k
bgp34 gp_level34 0 v = (abs(v(position) - 35) < 0.5) ? v(vddd) : v(vlow)
bgn34 gn_level34 0 v = (abs(v(position) - 35) < 0.5) ? v(vlow) : v(vddd)
rgp34 gp_level34 gp[34] 3k
rgn34 gn_level34 gn[34] 3k
bgp35 gp_level35 0 v = (abs(v(position) - 36) < 0.5) ? v(vddd) : v(vlow)
bgn35 gn_level35 0 v = (abs(v(position) - 36) < 0.5) ? v(vlow) : v(vddd)
rgp35 gp_level35 gp[35] 3k
rgn35 gn_level35 gn[35] 3k
bgp36 gp_level36 0 v = (abs(v(position) - 37) < 0.5) ? v(vddd) : v(vlow)
bgn36 gn_level36 0 v = (abs(v(position) - 37) < 0.5) ? v(vlow) : v(vddd)
rgp36 gp_level36 gp[36] 3k
rgn36 gn_level36 gn[36] 3k
bgp37 gp_level37 0 v = (abs(v(position) - 38) < 0.5) ? v(vddd) : v(vlow)
bgn37 gn_level37 0 v = (abs(v(position) - 38) < 0.5) ? v(vlow) : v(vddd)
rgp37 gp_level37 gp[37] 3k
rgn37 gn_level37 gn[37] 3k
bgp38 gp_level38 0 v = (abs(v(position) - 39) < 0.5) ? v(vddd) : v(vlow)
bgn38 gn_level38 0 v = (abs(v(position) - 39) < 0.5) ? v(vlow) : v(vddd)
rgp38 gp_level38 gp[38] 3k
rgn38 gn_level38 gn[38] 3k
bgp39 gp_level39 0 v = (abs(v(position) - 40) < 0.5) ? v(vddd) : v(vlow)
bgn39 gn_level39 0 v = (abs(v(position) - 40) < 0.5) ? v(vlow) : v(vddd)
rgp39 gp_level39 gp[39] 3k
rgn39 gn_level39 gn[39] 3k
bgp40 gp_level40 0 v = (abs(v(position) - 41) < 0.5) ? v(vlow) : v(vddd)
bgn40 gn_level40 0 v = (abs(v(position) - 41) < 0.5) ? v(vddd) : v(vlow)
rgp40 gp_level40 gp[40] 3k
rgn40 gn_level40 gn[40] 3k
bgp41 gp_level41 0 v = (abs(v(position) - 42) < 0.5) ? v(vlow) : v(vddd)
bgn41 gn_level41 0 v = (abs(v(position) - 42) < 0.5) ? v(vddd) : v(vlow)
rgp41 gp_level41 gp[41] 3k
rgn41 gn_level41 gn[41] 3k
bgp42 gp_level42 0 v = (abs(v(position) - 43) < 0.5) ? v(vlow) : v(vddd)
bgn42 gn_level42 0 v = (abs(v(position) - 43) < 0.5) ? v(vddd) : v(vlow)
rgp42 gp_level42 gp[42] 3k
rgn42 gn_level42 gn[42] 3k
bgp43 gp_level43 0 v = (abs(v(position) - 44) < 0.5) ? v(vlow) : v(vddd)
bgn43 gn_level43 0 v = (abs(v(position) - 44) < 0.5) ? v(vddd) : v(vlow)
rgp43 gp_level43 gp[43] 3k
rgn43 gn_level43 gn[43] 3k
bgp44 gp_level44 0 v = (abs(v(position) - 45) < 0.5) ? v(vlow) : v(vddd)
bgn44 gn_level44 0 v = (abs(v(position) - 45) < 0.5) ? v(vddd) : v(vlow)
rgp44 gp_level44 gp[44] 3k
rgn44 gn_level44 gn[44] 3k
bgp45 gp_level45 0 v = (abs(v(position) - 46) < 0.5) ? v(vlow) : v(vddd)
bgn45 gn_level45 0 v = (abs(v(position) - 46) < 0.5) ? v(vddd) : v(vlow)
rgp45 gp_level45 gp[45] 3k
rgn45 gn_level45 gn[45] 3k
bgp46 gp_level46 0 v = (abs(v(position) - 47) < 0.5) ? v(vlow) : v(vddd)
bgn46 gn_level46 0 v = (abs(v(position) - 47) < 0.5) ? v(vddd) : v(vlow)
rgp46 gp_level46 gp[46] 3k
rgn46 gn_level46 gn[46] 3k
bgp47 gp_level47 0 v = (abs(v(position) - 48) < 0.5) ? v(vlow) : v(vddd)
bgn47 gn_level47 0 v = (abs(v(position) - 48) < 0.5) ? v(vddd) : v(vlow)
rgp47 gp_level47 gp[47] 3k
rgn47 gn_level47 gn[47] 3k
bgp48 gp_level48 0 v = (abs(v(position) - 49) < 0.5) ? v(vddd) : v(vlow)
bgn48 gn_level48 0 v = (abs(v(position) - 49) < 0.5) ? v(vlow) : v(vddd)
rgp48 gp_level48 gp[48] 3k
rgn48 gn_level48 gn[48] 3k
bgp49 gp_level49 0 v = (abs(v(position) - 50) < 0.5) ? v(vddd) : v(vlow)
bgn49 gn_level49 0 v = (abs(v(position) - 50) < 0.5) ? v(vlow) : v(vddd)
rgp49 gp_level49 gp[49] 3k
rgn49 gn_level49 gn[49] 3k
bgp50 gp_level50 0 v = (abs(v(position) - 51) < 0.5) ? v(vddd) : v(vlow)
bgn50 gn_level50 0 v = (abs(v(position) - 51) < 0.5) ? v(vlow) : v(vddd)
rgp50 gp_level50 gp[50] 3k
rgn50 gn_level50 gn[50] 3k
bgp51 gp_level51 0 v = (abs(v(position) - 52) < 0.5) ? v(vddd) : v(vlow)
bgn51 gn_level51 0 v = (abs(v(position) - 52) < 0.5) ? v(vlow) : v(vddd)
rgp51 gp_level51 gp[51] 3k
rgn51 gn_level51 gn[51] 3k
bgp52 gp_level52 0 v = (abs(v(position) - 53) < 0.5) ? v(vddd) : v(vlow)
bgn52 gn_level52 0 v = (abs(v(position) - 53) < 0.5) ? v(vlow) : v(vddd)
rgp52 gp_level52 gp[52] 3k
rgn52 gn_level52 gn[52] 3k
bgp53 gp_level53 0 v = (abs(v(position) - 54) < 0.5) ? v(vddd) : v(vlow)
bgn53 gn_level53 0 v = (abs(v(position) - 54) < 0.5) ? v(vlow) : v(vddd)
rgp53 gp_level53 gp[53] 3k
rgn53 gn_level53 gn[53] 3k
bgp54 gp_level54 0 v = (abs(v(position) - 55) < 0.5) ? v(vddd) : v(vlow)
bgn54 gn_level54 0 v = (abs(v(position) - 55) < 0.5) ? v(vlow) : v(vddd)
rgp54 gp_level54 gp[54] 3k
rgn54 gn_level54 gn[54] 3k
bgp55 gp_level55 0 v = (abs(v(position) - 56) < 0.5) ? v(vddd) : v(vlow)
bgn55 gn_level55 0 v = (abs(v(position) - 56) < 0.5) ? v(vlow) : v(vddd)
rgp55 gp_level55 gp[55] 3k
rgn55 gn_level55 gn[55] 3k
bgp56 gp_level56 0 v = (abs(v(position) - 57) < 0.5) ? v(vlow) : v(vddd)
bgn56 gn_level56 0 v = (abs(v(position) - 57) < 0.5) ? v(vddd) : v(vlow)
rgp56 gp_level56 gp[56] 3k
rgn56 gn_level56 gn[56] 3k
bgp57 gp_level57 0 v = (abs(v(position) - 58) < 0.5) ? v(vlow) : v(vddd)
bgn57 gn_level57 0 v = (abs(v(position) - 58) < 0.5) ? v(vddd) : v(vlow)
rgp57 gp_level57 gp[57] 3k
rgn57 gn_level57 gn[57] 3k
bgp58 gp_level58 0 v = (abs(v(position) - 59) < 0.5) ? v(vlow) : v(vddd)
bgn58 gn_level58 0 v = (abs(v(position) - 59) < 0.5) ? v(vddd) : v(vlow)
rgp58 gp_level58 gp[58] 3k
rgn58 gn_level58 gn[58] 3k
bgp59 gp_level59 0 v = (abs(v(position) - 60) < 0.5) ? v(vlow) : v(vddd)
bgn59 gn_level59 0 v = (abs(v(position) - 60) < 0.5) ? v(vddd) : v(vlow)
rgp59 gp_level59 gp[59] 3k
rgn59 gn_level59 gn[59] 3k
bgp60 gp_level60 0 v = (abs(v(position) - 61) < 0.5) ? v(vlow) : v(vddd)
bgn60 gn_level60 0 v = (abs(v(position) - 61) < 0.5) ? v(vddd) : v(vlow)
rgp60 gp_level60 gp[60] 3k
rgn60 gn_level60 gn[60] 3k
bgp61 gp_level61 0 v = (abs(v(position) - 62) < 0.5) ? v(vlow) : v(vddd)
bgn61 gn_level61 0 v = (abs(v(position) - 62) < 0.5) ? v(vddd) : v(vlow)
rgp61 gp_level61 gp[61] 3k
rgn61 gn_level61 gn[61] 3k
bgp62 gp_level62 0 v = (abs(v(position) - 63) < 0.5) ? v(vlow) : v(vddd)
bgn62 gn_level62 0 v = (abs(v(position) - 63) < 0.5) ? v(vddd) : v(vlow)
rgp62 gp_level62 gp[62] 3k
rgn62 gn_level62 gn[62] 3k
bgp63 gp_level63 0 v = (abs(v(position) - 64) < 0.5) ? v(vlow) : v(vddd)
bgn63 gn_level63 0 v = (abs(v(position) - 64) < 0.5) ? v(vddd) : v(vlow)
rgp63 gp_level63 gp[63] 3k
rgn63 gn_level63 gn[63] 3k

xarray gp[63] gp[62] gp[61] gp[60] gp[59] gp[58] gp[57] gp[56] gp[55] gp[54] gp[53] gp[52] gp[51] gp[50] gp[49] gp[48] gp[47] gp[46] gp[45] gp[44] gp[43] gp[42] gp[41] gp[40] gp[39] gp[38] gp[37] gp[36] gp[35] gp[34] gp[33] gp[32] gp[31] gp[30] gp[29] gp[28] gp[27] gp[26] gp[25] gp[24] gp[23] gp[22] gp[21] gp[20] gp[19] gp[18] gp[17] gp[16] gp[15] gp[14] gp[13] gp[12] gp[11] gp[10] gp[9] gp[8] gp[7] gp[6] gp[5] gp[4] gp[3] gp[2] gp[1] gp[0]
+ gn[63] gn[62] gn[61] gn[60] gn[59] gn[58] gn[57] gn[56] gn[55] gn[54] gn[53] gn[52] gn[51] gn[50] gn[49] gn[48] gn[47] gn[46] gn[45] gn[44] gn[43] gn[42] gn[41] gn[40] gn[39] gn[38] gn[37] gn[36] gn[35] gn[34] gn[33] gn[32] gn[31] gn[30] gn[29] gn[28] gn[27] gn[26] gn[25] gn[24] gn[23] gn[22] gn[21] gn[20] gn[19] gn[18] gn[17] gn[16] gn[15] gn[14] gn[13] gn[12] gn[11] gn[10] gn[9] gn[8] gn[7] gn[6] gn[5] gn[4] gn[3] gn[2] gn[1] gn[0]
+ array_p array_n vbias 0 cell_array
vsense_p outp array_p 0
vsense_n outn array_n 0

xtermination termination_p termination_n vdda 0 termination
vsense_termination_p outp termination_p 0
vsense_termination_n outn termination_n 0

* The modulator driver's 50 ohm; the model adds its 0.3 pF itself, so the AC run leaves it out.
rload_p vdda outp 50
rload_n vdda outn 50

* differential AC probe, no DC current
iprobe_p 0 outp dc 0 ac 1
iprobe_n 0 outn dc 0 ac 1 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vposition 0 64 1
let position = v(position)
let array_p = i(vsense_p)
let array_n = i(vsense_n)
let termination_p = i(vsense_termination_p)
let termination_n = i(vsense_termination_n)
let drop_p = v(vdda) - v(outp)
let drop_n = v(vdda) - v(outn)
wrdata model_array.txt position array_p array_n termination_p termination_n drop_p drop_n
ac lin 3 0.5g 1.5g
let hertz = real(frequency)
let capacitance_side = imag(1 / v(outp)) / (2 * pi * hertz)
wrdata model_capacitance.txt hertz capacitance_side
.endc
.end
