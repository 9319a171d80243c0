v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=iref}
C {ipin.sym} -900 -670 0 0 {name=p2 lab=pd}
C {iopin.sym} -900 -640 0 0 {name=p3 lab=vdda}
C {iopin.sym} -900 -610 0 0 {name=p4 lab=vddd}
C {iopin.sym} -900 -580 0 0 {name=p5 lab=vss}
C {iopin.sym} -900 -550 0 0 {name=p6 lab=vbias}
C {iopin.sym} -900 -520 0 0 {name=p7 lab=vlow}
C {iopin.sym} -900 -490 0 0 {name=p8 lab=vtail}
T {power-down complement} -460 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -650 0 0 {name=Minvert_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -680 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} -420 -650 0 0 {name=l2 lab=pd}
C {lab_pin.sym} -380 -620 0 1 {name=l3 lab=pd_n}
C {lab_pin.sym} -380 -650 0 1 {name=l4 lab=vddd}
T {drives about 60 um of switch gates in 0.4 ns} -310 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -500 0 0 {name=Minvert_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=l5 lab=pd_n}
C {lab_pin.sym} -420 -500 0 0 {name=l6 lab=pd}
C {lab_pin.sym} -380 -470 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -380 -500 0 1 {name=l8 lab=vss}
T {half the PMOS width} -310 -525 0 0 0.2 0.2 {}
T {reference input} -460 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -250 0 0 {name=Minput l=0.72u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -280 0 1 {name=l9 lab=iref}
C {lab_pin.sym} -420 -250 0 0 {name=l10 lab=iref}
C {lab_pin.sym} -380 -220 0 1 {name=l11 lab=input_source}
C {lab_pin.sym} -380 -250 0 1 {name=l12 lab=vss}
T {one cell-source finger; takes iref while active} -310 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=Minput_switch l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l13 lab=input_tail}
C {lab_pin.sym} -420 -100 0 0 {name=l14 lab=pd_n}
C {lab_pin.sym} -380 -70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -380 -100 0 1 {name=l16 lab=vss}
T {cuts the input diode in power-down; 16 mV drop at 100 uA} -310 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 50 0 0 {name=Mscale l=0.72u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 20 0 1 {name=l17 lab=pmos_gate}
C {lab_pin.sym} -420 50 0 0 {name=l18 lab=iref}
C {lab_pin.sym} -380 80 0 1 {name=l19 lab=scale_source}
C {lab_pin.sym} -380 50 0 1 {name=l20 lab=vss}
T {one input finger: 100 uA into the PMOS diode} -310 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=Mscale_switch l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l21 lab=scale_tail}
C {lab_pin.sym} -420 200 0 0 {name=l22 lab=pd_n}
C {lab_pin.sym} -380 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -380 200 0 1 {name=l24 lab=vss}
T {the input switch, so both sources sit at the same 16 mV} -310 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 350 0 0 {name=Mroute l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 320 0 1 {name=l25 lab=iref}
C {lab_pin.sym} -420 350 0 0 {name=l26 lab=pd_n}
C {lab_pin.sym} -380 380 0 1 {name=l27 lab=vbias}
C {lab_pin.sym} -380 350 0 1 {name=l28 lab=vdda}
T {in power-down iref flows into the array's reference diode
and holds vbias} -310 325 0 0 0.2 0.2 {}
T {The bench reference is the only current in power-down.
Routing it with a PMOS lets the iref pin rise until the
device conducts, because an NMOS pass at the 0.5 V level has
almost no overdrive at 1.08 V.} -460 450 0 0 0.2 0.2 {}
T {PMOS mirror for vlow, off in power-down} 640 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -650 0 0 {name=Mpmos_diode l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -680 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 680 -650 0 0 {name=l30 lab=pmos_gate}
C {lab_pin.sym} 720 -620 0 1 {name=l31 lab=pmos_gate}
C {lab_pin.sym} 720 -650 0 1 {name=l32 lab=vdda}
T {100 uA at the first landing's 8.3 uA/um, so vlow
keeps its value; L 0.3 um keeps the gate line small} 790 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=Mpmos_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 680 -500 0 0 {name=l34 lab=pd_n}
C {lab_pin.sym} 720 -470 0 1 {name=l35 lab=pmos_gate}
C {lab_pin.sym} 720 -500 0 1 {name=l36 lab=vdda}
T {holds the gate line at vdda in power-down} 790 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=Mfollow_source l=0.3u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 680 -200 0 0 {name=l42 lab=pmos_gate}
C {lab_pin.sym} 720 -170 0 1 {name=l43 lab=vlow}
C {lab_pin.sym} 720 -200 0 1 {name=l44 lab=vdda}
T {3 x the diode: 300 uA of follower bias} 790 -225 0 0 0.2 0.2 {}
T {This mirror keeps the drain-voltage errors of the first
landing on purpose: the vlow follower is designed on the
bias it gives at each corner. The cell current comes from
the cascoded branch mirror instead.} 640 -90 0 0 0.2 0.2 {}
T {vbias diode branch} 640 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=Mstiff l=0.72u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l45 lab=stiff_drain}
C {lab_pin.sym} 680 200 0 0 {name=l46 lab=vbias}
C {lab_pin.sym} 720 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l48 lab=vss}
T {16 cell-source fingers: 0.8 mA at the cells' density; with
the reference's two a 0.9 mA diode of 8 mS} 790 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 350 0 0 {name=Mstiff_switch l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 320 0 1 {name=l49 lab=vbias}
C {lab_pin.sym} 680 350 0 0 {name=l50 lab=pd_n}
C {lab_pin.sym} 720 380 0 1 {name=l51 lab=stiff_drain}
C {lab_pin.sym} 720 350 0 1 {name=l52 lab=vss}
T {opens in power-down. Narrow on purpose: its drop, 0.3 V at
slow and 0.09 V at fast, follows the gate drive that moves
the cells' common source, and takes back 3 % of the cells'
drain-voltage error at slow} 790 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 570 0 0 {name=Cbias model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 540 0 1 {name=l53 lab=vbias}
C {lab_pin.sym} 800 600 0 1 {name=l54 lab=vss}
T {2.4 pF beside 14 pF of cell gates: 125 ohm and a 2 ns time
constant at typical} 870 545 0 0 0.2 0.2 {}
T {vtail for the CML tails: a filtered copy of vbias} 1740 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 -650 0 0 {name=Rtail w=2e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -680 0 1 {name=l500 lab=vbias}
C {lab_pin.sym} 1800 -620 0 1 {name=l501 lab=vtail}
T {about 250 ohm: with the divider's 5 pF of tail gates a 1.3 ns filter, and vbias's 16 pF behind it, so the tails' switching ripple barely reaches the cells. The tails are cell-source fingers at the cells' density, so vtail carries no DC current and follows vbias through power-down, where the bench reference holds it; the tails conduct the moment the clock path is released. Leaving triode then, they give back about 0.3 pC, which lifts vtail about 80 mV at fast; it settles within 5 mV in about 10 ns (sleep_wake at fast), where 1 kohm took 17.5 ns and kept the clock's high times drifting for as long. The divider divides through it.} 1870 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -350 0 0 {name=Ctail model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -380 0 1 {name=l63 lab=vtail}
C {lab_pin.sym} 1900 -320 0 1 {name=l64 lab=vss}
T {0.15 pF beside the tails' own gates} 1970 -375 0 0 0.2 0.2 {}
T {vlow: cell replica and PMOS follower} 1740 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -120 0 0 {name=Mreplica_switch l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -150 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 1780 -120 0 0 {name=l66 lab=pd_n}
C {lab_pin.sym} 1820 -90 0 1 {name=l67 lab=replica_common}
C {lab_pin.sym} 1820 -120 0 1 {name=l68 lab=vss}
T {about a third of the scaled cell switch (1.6 um): replica_common
sits about 0.15 V below the cells' common source, which
takes back most of the follower's 0.47 V; at 0.6 um the
low level sat 0.6 mV over the project's 465 mV at slow} 1890 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 30 0 0 {name=Mreplica_source l=0.72u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 0 0 1 {name=l69 lab=replica_common}
C {lab_pin.sym} 1780 30 0 0 {name=l70 lab=vbias}
C {lab_pin.sym} 1820 60 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1820 30 0 1 {name=l72 lab=vss}
T {one cell-source finger, 50 uA} 1890 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 180 0 0 {name=Mfollow_pass l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 150 0 1 {name=l73 lab=replica_common}
C {lab_pin.sym} 1780 180 0 0 {name=l74 lab=pd_n}
C {lab_pin.sym} 1820 210 0 1 {name=l75 lab=follower_gate}
C {lab_pin.sym} 1820 180 0 1 {name=l76 lab=vss}
T {gate only, no DC current} 1890 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 330 0 0 {name=Mfollower l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 300 0 1 {name=l77 lab=vlow}
C {lab_pin.sym} 1780 330 0 0 {name=l78 lab=follower_gate}
C {lab_pin.sym} 1820 360 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1820 330 0 1 {name=l80 lab=vlow}
T {wide, near weak inversion: +20 mV for 100 uA of gate charge;
own well, so no body effect} 1890 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 500 0 0 {name=Clow[2:0] model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 470 0 1 {name=l81 lab=vlow}
C {lab_pin.sym} 1900 530 0 1 {name=l82 lab=vss}
T {3 x 3.75 pF: a 16-gate edge (about 60 fC) moves vlow by 5 mV} 1970 475 0 0 0.2 0.2 {}
T {vlow keeper, power-down only} 2840 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -650 0 0 {name=Mkeep_switch l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -680 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 2880 -650 0 0 {name=l84 lab=pd}
C {lab_pin.sym} 2920 -620 0 1 {name=l85 lab=keep_common}
C {lab_pin.sym} 2920 -650 0 1 {name=l86 lab=vss}
T {a replica at 1 uA, running only in power-down} 2990 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -500 0 0 {name=Mkeep_source l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -530 0 1 {name=l87 lab=keep_common}
C {lab_pin.sym} 2880 -500 0 0 {name=l88 lab=vbias}
C {lab_pin.sym} 2920 -470 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2920 -500 0 1 {name=l90 lab=vss}
T {narrow and long: about 1 uA from vbias} 2990 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -350 0 0 {name=Mkeep_pass l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -380 0 1 {name=l91 lab=follower_gate}
C {lab_pin.sym} 2880 -350 0 0 {name=l92 lab=pd_n}
C {lab_pin.sym} 2920 -320 0 1 {name=l93 lab=keep_common}
C {lab_pin.sym} 2920 -350 0 1 {name=l94 lab=vdda}
T {hands the follower gate to the keeper replica in power-down} 2990 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -200 0 0 {name=Mkeep_up l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -230 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 2880 -200 0 0 {name=l96 lab=pd_n}
C {lab_pin.sym} 2920 -170 0 1 {name=l97 lab=vlow}
C {lab_pin.sym} 2920 -200 0 1 {name=l98 lab=vdda}
T {a fraction of a microamp against the follower, which then
holds vlow near its active level} 2990 -225 0 0 0.2 0.2 {}
T {In power-down the follower runs on the keeper's microamps,
so vlow stays within about 10 mV of its active value and
needs no recharge on release.} 2840 -80 0 0 0.2 0.2 {}
T {branch mirror: cascoded, off in power-down} 3940 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -650 0 0 {name=Mbranch_scale l=0.72u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -680 0 1 {name=l99 lab=branch_scale_drain}
C {lab_pin.sym} 3980 -650 0 0 {name=l100 lab=iref}
C {lab_pin.sym} 4020 -620 0 1 {name=l101 lab=branch_scale_source}
C {lab_pin.sym} 4020 -650 0 1 {name=l102 lab=vss}
T {two input fingers: 200 uA at typical, enough to slew the
branch gate line in about 1 ns; degenerated, see Rbranch_track} 4090 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -500 0 0 {name=Mbranch_scale_switch l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -530 0 1 {name=l103 lab=branch_scale_tail}
C {lab_pin.sym} 3980 -500 0 0 {name=l104 lab=pd_n}
C {lab_pin.sym} 4020 -470 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 4020 -500 0 1 {name=l106 lab=vss}
T {twice the input switch, so both sources sit at the same 16 mV} 4090 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -350 0 0 {name=Mbranch_scale_cascode l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -380 0 1 {name=l107 lab=branch_gate}
C {lab_pin.sym} 3980 -350 0 0 {name=l108 lab=scale_cascode_gate}
C {lab_pin.sym} 4020 -320 0 1 {name=l109 lab=branch_scale_drain}
C {lab_pin.sym} 4020 -350 0 1 {name=l110 lab=vss}
T {holds the scale drain 0.22 V below the input diode at every
corner, so the 0.72 um pair copies iref without the drain-
voltage error; 12.5 uA/um leaves it 90 mV at slow} 4090 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -200 0 0 {name=Mscale_cascode_diode l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 1 {name=l111 lab=scale_cascode_gate}
C {lab_pin.sym} 3980 -200 0 0 {name=l112 lab=scale_cascode_gate}
C {lab_pin.sym} 4020 -170 0 1 {name=l113 lab=scale_cascode_low}
C {lab_pin.sym} 4020 -200 0 1 {name=l114 lab=vss}
T {sits on vbias, which tracks the input diode within 10 mV;
2 uA/um against the cascode's 12.5 sets the 0.22 V} 4090 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -50 0 0 {name=Mscale_cascode_switch l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -80 0 1 {name=l115 lab=scale_cascode_low}
C {lab_pin.sym} 3980 -50 0 0 {name=l116 lab=pd_n}
C {lab_pin.sym} 4020 -20 0 1 {name=l117 lab=vbias}
C {lab_pin.sym} 4020 -50 0 1 {name=l118 lab=vss}
T {opens in power-down, so the precharge draws nothing} 4090 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 100 0 0 {name=Mscale_cascode_source l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 70 0 1 {name=l119 lab=vdda}
C {lab_pin.sym} 3980 100 0 0 {name=l120 lab=pmos_gate}
C {lab_pin.sym} 4020 130 0 1 {name=l121 lab=scale_cascode_gate}
C {lab_pin.sym} 4020 100 0 1 {name=l122 lab=vdda}
T {25 uA from the vtail mirror, never from the branch gate
line, so the branch has no state without current} 4090 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 250 0 0 {name=Mscale_cascode_precharge l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 220 0 1 {name=l123 lab=vdda}
C {lab_pin.sym} 3980 250 0 0 {name=l124 lab=pd_n}
C {lab_pin.sym} 4020 280 0 1 {name=l125 lab=scale_cascode_gate}
C {lab_pin.sym} 4020 250 0 1 {name=l126 lab=vdda}
T {holds the cascode gate at vdda in power-down, so the scale
pair conducts at once on release} 4090 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 400 0 0 {name=Mbranch_input l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l127 lab=vdda}
C {lab_pin.sym} 3980 400 0 0 {name=l128 lab=branch_gate}
C {lab_pin.sym} 4020 430 0 1 {name=l129 lab=branch_input_drain}
C {lab_pin.sym} 4020 400 0 1 {name=l130 lab=vdda}
T {200 uA at 5.6 uA/um: Vsg low enough to leave the scale
cascode its 90 mV at slow, gate line small enough to settle
in about 1 ns; the cascodes hold its drain, so L 0.13 um} 4090 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 550 0 0 {name=Mbranch_input_cascode l=0.2u w=27u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 520 0 1 {name=l131 lab=branch_input_drain}
C {lab_pin.sym} 3980 550 0 0 {name=l132 lab=pmos_cascode_gate}
C {lab_pin.sym} 4020 580 0 1 {name=l133 lab=branch_gate}
C {lab_pin.sym} 4020 550 0 1 {name=l134 lab=vdda}
T {the branch cascode's density, so both mirror drains sit
at the same voltage} 4090 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 700 0 0 {name=Mbranch l=0.13u w=156u ng=39 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 670 0 1 {name=l135 lab=vdda}
C {lab_pin.sym} 3980 700 0 0 {name=l136 lab=branch_gate}
C {lab_pin.sym} 4020 730 0 1 {name=l137 lab=branch_drain}
C {lab_pin.sym} 4020 700 0 1 {name=l138 lab=vdda}
T {39 input fingers to 9: 870 uA, with the cascode diode's
25 uA, into vbias; the finger count sets the cell current} 4090 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 850 0 0 {name=Mbranch_cascode l=0.2u w=117u ng=39 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 820 0 1 {name=l139 lab=branch_drain}
C {lab_pin.sym} 3980 850 0 0 {name=l140 lab=pmos_cascode_gate}
C {lab_pin.sym} 4020 880 0 1 {name=l141 lab=vbias}
C {lab_pin.sym} 4020 850 0 1 {name=l142 lab=vdda}
T {L 0.2 um: its drain sits at vbias, the input cascode's
at the gate line, and the mirror still matches within 1.2 %} 4090 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1000 0 0 {name=Mbranch_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 970 0 1 {name=l143 lab=vdda}
C {lab_pin.sym} 3980 1000 0 0 {name=l144 lab=pd_n}
C {lab_pin.sym} 4020 1030 0 1 {name=l145 lab=branch_gate}
C {lab_pin.sym} 4020 1000 0 1 {name=l146 lab=vdda}
T {holds the branch gate line at vdda in power-down} 4090 975 0 0 0.2 0.2 {}
T {PMOS cascode gate} 5140 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -650 0 0 {name=Mpmos_cascode_switch l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -680 0 1 {name=l147 lab=vdda}
C {lab_pin.sym} 5180 -650 0 0 {name=l148 lab=pd}
C {lab_pin.sym} 5220 -620 0 1 {name=l149 lab=pmos_cascode_supply}
C {lab_pin.sym} 5220 -650 0 1 {name=l150 lab=vdda}
T {cuts the bias diode in power-down} 5290 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -500 0 0 {name=Mpmos_cascode_diode l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -530 0 1 {name=l151 lab=pmos_cascode_supply}
C {lab_pin.sym} 5180 -500 0 0 {name=l152 lab=pmos_cascode_gate}
C {lab_pin.sym} 5220 -470 0 1 {name=l153 lab=pmos_cascode_gate}
C {lab_pin.sym} 5220 -500 0 1 {name=l154 lab=vdda}
T {about 4 x the cascodes' density: the mirror devices get
0.15 to 0.2 V at every corner} 5290 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -350 0 0 {name=Mpmos_cascode_sink l=0.72u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -380 0 1 {name=l155 lab=pmos_cascode_gate}
C {lab_pin.sym} 5180 -350 0 0 {name=l156 lab=iref}
C {lab_pin.sym} 5220 -320 0 1 {name=l157 lab=sink_source}
C {lab_pin.sym} 5220 -350 0 1 {name=l158 lab=vss}
T {50 uA, so the gate comes back within 1 ns after the cascode
sources rise on release and kick it up} 5290 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -200 0 0 {name=Mpmos_cascode_sink_switch l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -230 0 1 {name=l159 lab=pmos_cascode_tail}
C {lab_pin.sym} 5180 -200 0 0 {name=l160 lab=pd_n}
C {lab_pin.sym} 5220 -170 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 5220 -200 0 1 {name=l162 lab=vss}
T {opens in power-down} 5290 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -50 0 0 {name=Mpmos_cascode_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -80 0 1 {name=l163 lab=pmos_cascode_gate}
C {lab_pin.sym} 5180 -50 0 0 {name=l164 lab=pd}
C {lab_pin.sym} 5220 -20 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 5220 -50 0 1 {name=l166 lab=vss}
T {holds the gate at vss in power-down: on release it only has
to rise, which the diode does quickly} 5290 -75 0 0 0.2 0.2 {}
T {Both legs of the branch mirror see the same cascode gate at
the same density, so the mirror devices sit at the same
drain voltage at every corner and the ratio does not move
with the supply.} 5140 60 0 0 0.2 0.2 {}
T {scale mirror degeneration} 6240 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 6300 -650 0 0 {name=Rinput w=1e-6 l=5.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 -680 0 1 {name=l167 lab=input_source}
C {lab_pin.sym} 6300 -620 0 1 {name=l168 lab=input_tail}
T {1.4 kohm: 0.14 V at 100 uA, far above the pair's 2 mV Vgs
sigma, and still 0.2 V across the scale device at slow} 6370 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6300 -500 0 0 {name=Rscale w=1e-6 l=5.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 -530 0 1 {name=l169 lab=scale_source}
C {lab_pin.sym} 6300 -470 0 1 {name=l170 lab=scale_tail}
T {as Rinput, so vtail and vlow keep their 100 uA} 6370 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 6300 -350 0 0 {name=Rbranch_track w=1e-6 l=56.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 -380 0 1 {name=l171 lab=branch_scale_source}
C {lab_pin.sym} 6300 -320 0 1 {name=l172 lab=branch_scale_middle}
T {400 ohm of rsil, 65 % of the scale pair's degeneration: the
cell current falls as the termination's rsil rises} 6370 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6300 -200 0 0 {name=Rbranch_fixed w=2e-6 l=1.415e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 -230 0 1 {name=l173 lab=branch_scale_middle}
C {lab_pin.sym} 6300 -170 0 1 {name=l174 lab=branch_scale_tail}
T {216 ohm of rppd. The pair's 616 ohm, below Rinput / 2,
sets 417 mV of full scale at typical} 6370 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6300 -50 0 0 {name=Rsink w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 -80 0 1 {name=l175 lab=sink_source}
C {lab_pin.sym} 6300 -20 0 1 {name=l176 lab=pmos_cascode_tail}
T {Rinput x 6 / 4.5, so the sink keeps its current} 6370 -75 0 0 0.2 0.2 {}
T {The load side sees rsil || 50 ohm, which moves half as much
as rsil. All-rsil degeneration overcorrects: it left the fast
corners at 85 C 10 to 13 % low. The rppd in Rinput also takes
back part of the sheet tracking, because rppd and rsil share
the corner.} 6240 60 0 0 0.2 0.2 {}
