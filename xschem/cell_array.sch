v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=gp[63:0]}
C {ipin.sym} -600 -470 0 0 {name=p2 lab=gn[63:0]}
C {iopin.sym} -600 -440 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -410 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -380 0 0 {name=p5 lab=vbias}
C {iopin.sym} -600 -350 0 0 {name=p6 lab=vss}
C {current_cell.sym} 0 0 0 0 {name=xcell[15:0]}
C {lab_pin.sym} -80 -40 0 0 {name=l7 lab=gp[15:0]}
C {lab_pin.sym} -80 -20 0 0 {name=l8 lab=gn[15:0]}
C {lab_pin.sym} -80 20 0 0 {name=l9 lab=vbias}
C {lab_pin.sym} 80 -40 0 1 {name=l10 lab=outp}
C {lab_pin.sym} 80 -20 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 80 40 0 1 {name=l12 lab=vss}
T {sub-DAC 0: cells 0 to 15, one instance each} -60 -110 0 0 0.2 0.2 {}
C {current_cell.sym} 700 0 0 0 {name=xcell[31:16]}
C {lab_pin.sym} 620 -40 0 0 {name=l13 lab=gp[31:16]}
C {lab_pin.sym} 620 -20 0 0 {name=l14 lab=gn[31:16]}
C {lab_pin.sym} 620 20 0 0 {name=l15 lab=vbias}
C {lab_pin.sym} 780 -40 0 1 {name=l16 lab=outp}
C {lab_pin.sym} 780 -20 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 780 40 0 1 {name=l18 lab=vss}
T {sub-DAC 1: cells 16 to 31, one instance each} 640 -110 0 0 0.2 0.2 {}
C {current_cell.sym} 0 400 0 0 {name=xcell[47:32]}
C {lab_pin.sym} -80 360 0 0 {name=l19 lab=gp[47:32]}
C {lab_pin.sym} -80 380 0 0 {name=l20 lab=gn[47:32]}
C {lab_pin.sym} -80 420 0 0 {name=l21 lab=vbias}
C {lab_pin.sym} 80 360 0 1 {name=l22 lab=outp}
C {lab_pin.sym} 80 380 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 80 440 0 1 {name=l24 lab=vss}
T {sub-DAC 2: cells 32 to 47, one instance each} -60 290 0 0 0.2 0.2 {}
C {current_cell.sym} 700 400 0 0 {name=xcell[63:48]}
C {lab_pin.sym} 620 360 0 0 {name=l25 lab=gp[63:48]}
C {lab_pin.sym} 620 380 0 0 {name=l26 lab=gn[63:48]}
C {lab_pin.sym} 620 420 0 0 {name=l27 lab=vbias}
C {lab_pin.sym} 780 360 0 1 {name=l28 lab=outp}
C {lab_pin.sym} 780 380 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 780 440 0 1 {name=l30 lab=vss}
T {sub-DAC 3: cells 48 to 63, one instance each} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mreference[1:0] l=0.72u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l31 lab=vbias}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=vbias}
C {lab_pin.sym} 320 230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l34 lab=vss}
T {two cell-source fingers: 100 uA of the 1 mA branch, or iref
alone in power-down, at the cells' 8.3 uA/um; one finger in each
of the two middle rows of the centre column, so that their
centroid is the array's centre} 390 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Mdummy[35:0] l=0.72u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 320 630 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l38 lab=vss}
T {cell-source dummies: the ring around the 8 x 8 core, ten
above, ten below and eight on each side} 390 575 0 0 0.2 0.2 {}
T {wire loads come from the extraction of the drawn array (layout/cell_array.tcl)} 1100 -300 0 0 0.2 0.2 {}
