v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=pd}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=vbias}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=vddd}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vss}
C {opin.sym} -600 -280 0 0 {name=p5 lab=delayed}
T {ramp: precharged while pd is low, discharged by a cell-current fraction while pd is high} -40 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=Mcharge l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l1 lab=ramp}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vddd}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vddd}
T {restores an empty ramp to 90 % of vddd 0.3 to 0.8 ns after pd falls;
a pulse shorter than D leaves the ramp above the threshold} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=Mswitch l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=ramp}
C {lab_pin.sym} 680 60 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 720 90 0 1 {name=l7 lab=sink}
C {lab_pin.sym} 720 60 0 1 {name=l8 lab=vss}
T {a few kohm, small beside the sink} 760 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=Msink l=0.72u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l9 lab=sink}
C {lab_pin.sym} 1380 60 0 0 {name=l10 lab=vbias}
C {lab_pin.sym} 1420 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1420 60 0 1 {name=l12 lab=vss}
T {The cells' length at 1/15 of a cell's width, so about 17 uA that
follows the bench reference rather than the corner. vbias is held
in power-down, and the sink draws only until the ramp is empty.
A gate at pd instead spread D by 2.2 from slow to fast.} 1460 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=Cramp model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l13 lab=ramp}
C {lab_pin.sym} 0 290 0 1 {name=l14 lab=vss}
T {about 30 fF with the gates: D of 1.7 ns at tt, 2.2 at slow and 1.4 at fast} 60 240 0 0 0.2 0.2 {}
T {threshold near vddd / 2 and two stages to square the edge} -40 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=Mthreshold_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l15 lab=sense}
C {lab_pin.sym} -20 460 0 0 {name=l16 lab=ramp}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=vddd}
C {lab_pin.sym} 20 460 0 1 {name=l18 lab=vddd}
T {crowbar only while the ramp crosses} 60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 460 0 0 {name=Mthreshold_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l19 lab=sense}
C {lab_pin.sym} 680 460 0 0 {name=l20 lab=ramp}
C {lab_pin.sym} 720 490 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 720 460 0 1 {name=l22 lab=vss}
T {minimum, so little gate load on the ramp} 760 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=Msquare_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l23 lab=sense_b}
C {lab_pin.sym} -20 660 0 0 {name=l24 lab=sense}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=vddd}
C {lab_pin.sym} 20 660 0 1 {name=l26 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 660 0 0 {name=Msquare_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l27 lab=sense_b}
C {lab_pin.sym} 680 660 0 0 {name=l28 lab=sense}
C {lab_pin.sym} 720 690 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 720 660 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=Mout_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l31 lab=delayed}
C {lab_pin.sym} -20 860 0 0 {name=l32 lab=sense_b}
C {lab_pin.sym} 20 830 0 1 {name=l33 lab=vddd}
C {lab_pin.sym} 20 860 0 1 {name=l34 lab=vddd}
T {drives one kit NAND input} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 860 0 0 {name=Mout_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l35 lab=delayed}
C {lab_pin.sym} 680 860 0 0 {name=l36 lab=sense_b}
C {lab_pin.sym} 720 890 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 720 860 0 1 {name=l38 lab=vss}
