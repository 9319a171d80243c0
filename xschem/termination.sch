v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=vdda}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=Rplus w=8e-6 l=55.86e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l4 lab=vdda}
C {lab_pin.sym} 0 30 0 1 {name=l5 lab=outp}
T {50 ohm: 7 ohm/sq x 55.86/8 plus 9 ohm um / 8 um of ends; 8
um wide for up to 6 mA} 70 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=Rminus w=8e-6 l=55.86e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 400 30 0 1 {name=l7 lab=outn}
T {same as Rplus} 470 -25 0 0 0.2 0.2 {}
T {The body terminal goes to vss, the substrate that the layout
ties under the resistors.} -60 120 0 0 0.2 0.2 {}
