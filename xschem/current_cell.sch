v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=gp}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=gn}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=vbias}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=Mplus l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l7 lab=outp}
C {lab_pin.sym} -120 -100 0 0 {name=l8 lab=gp}
C {lab_pin.sym} -80 -70 0 1 {name=l9 lab=common}
C {lab_pin.sym} -80 -100 0 1 {name=l10 lab=vss}
T {8 um: at slow and the 0.8 V lowest output the common source
sits at 0.36 V, 0.18 V above the source's Vdsat, and the
switch has 0.27 V spare; a wider switch gains little Vgs for
more gate charge (3.6 fC per edge)} -10 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=Mminus l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 280 -100 0 0 {name=l12 lab=gn}
C {lab_pin.sym} 320 -70 0 1 {name=l13 lab=common}
C {lab_pin.sym} 320 -100 0 1 {name=l14 lab=vss}
T {same as Mplus; two 4 um fingers halve the drain area on the
output} 390 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=Msource l=0.72u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l15 lab=common}
C {lab_pin.sym} 80 100 0 0 {name=l16 lab=vbias}
C {lab_pin.sym} 120 130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l18 lab=vss}
T {WL 21.6 um2: sigma(I) 0.85 % at gm/I 9.5; five 6 um fingers,
the reference diode takes two} 190 75 0 0 0.2 0.2 {}
T {wire loads come from the extraction of the drawn array (layout/cell_array.tcl)} 470 75 0 0 0.2 0.2 {}
