v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=in_n}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=pd}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vddd}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vss}
C {opin.sym} -600 -250 0 0 {name=p6 lab=ck}
C {opin.sym} -600 -220 0 0 {name=p7 lab=tap}
T {power-down complement} -40 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=Mpd_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l1 lab=pd_b}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vddd}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vddd}
T {static} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=Mpd_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=pd_b}
C {lab_pin.sym} 680 60 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 720 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 720 60 0 1 {name=l8 lab=vss}
T {static} 760 20 0 0 0.2 0.2 {}
T {CML to CMOS: NMOS pair into a PMOS mirror} -40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=Mtail[3:0] l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=common}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=pd_b}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
T {4 x 2u/0.5u at full gate drive: about 0.4 mA, off in power-down; twice the old tail, since amp's slew set the share of every later stage; long so its mismatch barely moves the slew} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=Min_n[7:0] l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l13 lab=mirror}
C {lab_pin.sym} 680 320 0 0 {name=l14 lab=in_n}
C {lab_pin.sym} 720 350 0 1 {name=l15 lab=common}
C {lab_pin.sym} 720 320 0 1 {name=l16 lab=vss}
T {8 x 2u/0.2u: 2.2 mV sigma per side. The pair's mismatch is the largest share left; a larger pair loads the divider's outputs as much as it gains} 760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=Min_p[7:0] l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l17 lab=amp}
C {lab_pin.sym} 1380 320 0 0 {name=l18 lab=in_p}
C {lab_pin.sym} 1420 350 0 1 {name=l19 lab=common}
C {lab_pin.sym} 1420 320 0 1 {name=l20 lab=vss}
T {as Min_n} 1460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=Mmirror_d[3:0] l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} -20 520 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 20 490 0 1 {name=l23 lab=vddd}
C {lab_pin.sym} 20 520 0 1 {name=l24 lab=vddd}
T {4 x 4u: wide, because the kit's PMOS needs 0.8 V of gate drive at this density} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 520 0 0 {name=Mmirror_o[3:0] l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 550 0 1 {name=l25 lab=amp}
C {lab_pin.sym} 680 520 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 720 490 0 1 {name=l27 lab=vddd}
C {lab_pin.sym} 720 520 0 1 {name=l28 lab=vddd}
T {as Mmirror_d} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=Mhold l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l29 lab=amp}
C {lab_pin.sym} 1380 520 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 1420 550 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1420 520 0 1 {name=l32 lab=vss}
T {holds amp low in power-down, so ck and tap are high and every driver latch is transparent, loading the logic's balanced zero before the release} 1460 480 0 0 0.2 0.2 {}
T {CMOS buffering; each device in separate instances against the kit's length mismatch} -40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=Mfirst_p[7:0] l=0.2u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l33 lab=first}
C {lab_pin.sym} -20 780 0 0 {name=l34 lab=amp}
C {lab_pin.sym} 20 750 0 1 {name=l35 lab=vddd}
C {lab_pin.sym} 20 780 0 1 {name=l36 lab=vddd}
T {8 x 1.3u/0.2u: rises as in_p rises, so it times ck's rising edge; at 0.13u its length draw moved the edge by 0.45 ps} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 780 0 0 {name=Mfirst_n[9:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 750 0 1 {name=l37 lab=first}
C {lab_pin.sym} 680 780 0 0 {name=l38 lab=amp}
C {lab_pin.sym} 720 810 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 780 0 1 {name=l40 lab=vss}
T {10 x 1u: puts the inverter's threshold low on amp, whose rise through the mirror is slow; 4 x 1u held ck high 590 ps of 1000 at typical and 636 at fast with the DC-coupled divider, 10 gives 526 to 542 ps across the corners} 760 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=Msecond_p[7:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 810 0 1 {name=l41 lab=second}
C {lab_pin.sym} 1380 780 0 0 {name=l42 lab=first}
C {lab_pin.sym} 1420 750 0 1 {name=l43 lab=vddd}
C {lab_pin.sym} 1420 780 0 1 {name=l44 lab=vddd}
T {8 x 1.5u: fanout about three} 1460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=Msecond_n[7:0] l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l45 lab=second}
C {lab_pin.sym} -20 980 0 0 {name=l46 lab=first}
C {lab_pin.sym} 20 1010 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 980 0 1 {name=l48 lab=vss}
T {8 x 1u/0.2u: falls as ck rises; 0.75u/0.13u was the second largest mismatch term} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 980 0 0 {name=Mfinal_p[15:0] l=0.2u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1010 0 1 {name=l49 lab=ck}
C {lab_pin.sym} 680 980 0 0 {name=l50 lab=second}
C {lab_pin.sym} 720 950 0 1 {name=l51 lab=vddd}
C {lab_pin.sym} 720 980 0 1 {name=l52 lab=vddd}
T {16 x 1.9u/0.2u: 32 driver inputs and 60 fF of line, about 110 fF; long against the length draw, and sized so ck stays high about 500 ps} 760 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 980 0 0 {name=Mfinal_n[15:0] l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 950 0 1 {name=l53 lab=ck}
C {lab_pin.sym} 1380 980 0 0 {name=l54 lab=second}
C {lab_pin.sym} 1420 1010 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1420 980 0 1 {name=l56 lab=vss}
T {16 x 0.75u: matches the PMOS rise} 1460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=Mtap_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l57 lab=tap}
C {lab_pin.sym} -20 1180 0 0 {name=l58 lab=second}
C {lab_pin.sym} 20 1150 0 1 {name=l59 lab=vddd}
C {lab_pin.sym} 20 1180 0 1 {name=l60 lab=vddd}
T {drives one kit buffer input, about 3 fF} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1180 0 0 {name=Mtap_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1150 0 1 {name=l61 lab=tap}
C {lab_pin.sym} 680 1180 0 0 {name=l62 lab=second}
C {lab_pin.sym} 720 1210 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 720 1180 0 1 {name=l64 lab=vss}
T {pairs with Mtap_p} 760 1140 0 0 0.2 0.2 {}
