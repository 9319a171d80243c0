v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=clk_p}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=clk_n}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=vtail}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=pd}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vddd}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=vss}
C {opin.sym} -600 -220 0 0 {name=p7 lab=i_p}
C {opin.sym} -600 -190 0 0 {name=p8 lab=i_n}
C {opin.sym} -600 -160 0 0 {name=p9 lab=q_p}
C {opin.sym} -600 -130 0 0 {name=p10 lab=q_n}
T {input buffer, DC-coupled to the latch clock pairs} -40 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=Mhead_in l=0.13u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} -20 120 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=head_in}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=vddd}
T {40 mV at 2.4 mA at typical; opens in power-down} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 120 0 0 {name=Rshift_in w=10e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 90 0 1 {name=l5 lab=head_in}
C {lab_pin.sym} 700 150 0 1 {name=l6 lab=shift_in}
T {60 ohm carrying the whole tail: the clock high level sits 0.2 V below vddd, which leaves the latch tails 0.2 V at slow} 760 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 120 0 0 {name=Rload_in_p w=4e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 90 0 1 {name=l7 lab=shift_in}
C {lab_pin.sym} 1400 150 0 1 {name=l8 lab=buffer_n}
T {140 ohm: 0.33 V swing per side, enough to steer the latch clock pairs fully} 1460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=Rload_in_n w=4e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 1 {name=l9 lab=shift_in}
C {lab_pin.sym} 0 350 0 1 {name=l10 lab=buffer_p}
T {as Rload_in_p} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=Min_p[3:0] l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l11 lab=buffer_n}
C {lab_pin.sym} 680 320 0 0 {name=l12 lab=clk_p}
C {lab_pin.sym} 720 350 0 1 {name=l13 lab=tail_in}
C {lab_pin.sym} 720 320 0 1 {name=l14 lab=vss}
T {4 x 8u: 75 uA/um fully steered; the 30 ps input edge makes its offset worth under 0.1 ps} 760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=Min_n[3:0] l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l15 lab=buffer_p}
C {lab_pin.sym} 1380 320 0 0 {name=l16 lab=clk_n}
C {lab_pin.sym} 1420 350 0 1 {name=l17 lab=tail_in}
C {lab_pin.sym} 1420 320 0 1 {name=l18 lab=vss}
T {as Min_p} 1460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Min_tail l=0.72u w=384u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l19 lab=tail_in}
C {lab_pin.sym} -20 520 0 0 {name=l20 lab=vtail}
C {lab_pin.sym} 20 550 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l22 lab=vss}
T {64 cell-source fingers at the cells' density: about 2.7 mA at typical from vtail, a copy of vbias; 48 left the divider's edges too slow once vtail had settled, and 58 left one of 20 mismatch samples at 5.26 ps of spacing error} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=Min_force_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=l23 lab=buffer_p}
C {lab_pin.sym} 680 520 0 0 {name=l24 lab=pd}
C {lab_pin.sym} 720 550 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 720 520 0 1 {name=l26 lab=vss}
T {holds the latch clock gates low in power-down, so no held-high output finds a path to vss} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=Min_force_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l27 lab=buffer_n}
C {lab_pin.sym} 1380 520 0 0 {name=l28 lab=pd}
C {lab_pin.sym} 1420 550 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1420 520 0 1 {name=l30 lab=vss}
T {as Min_force_p} 1460 480 0 0 0.2 0.2 {}
T {master latch, tracking while buffer_p is high} -40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 870 0 0 {name=Mhead_master_p l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 840 0 1 {name=l31 lab=vddd}
C {lab_pin.sym} -20 870 0 0 {name=l32 lab=pd}
C {lab_pin.sym} 20 900 0 1 {name=l33 lab=head_master_p}
C {lab_pin.sym} 20 870 0 1 {name=l34 lab=vddd}
T {opens in power-down, so the forced output carries no current} 60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 870 0 0 {name=Mhead_master_n l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 840 0 1 {name=l35 lab=vddd}
C {lab_pin.sym} 680 870 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 720 900 0 1 {name=l37 lab=head_master_n}
C {lab_pin.sym} 720 870 0 1 {name=l38 lab=vddd}
T {always on, to match the other header; holds this output high in power-down} 760 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 870 0 0 {name=Mmaster_force l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 840 0 1 {name=l39 lab=i_p}
C {lab_pin.sym} 1380 870 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 1420 900 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1420 870 0 1 {name=l42 lab=vss}
T {holds this output low in power-down} 1460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1070 0 0 {name=Rload_master_p w=4e-6 l=4.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1040 0 1 {name=l43 lab=head_master_p}
C {lab_pin.sym} 0 1100 0 1 {name=l44 lab=i_p}
T {290 ohm: 0.35 V swing at 1.2 mA, so the data pair's source keeps the clock pair saturated at slow} 60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1070 0 0 {name=Rload_master_n w=4e-6 l=4.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1040 0 1 {name=l45 lab=head_master_n}
C {lab_pin.sym} 700 1100 0 1 {name=l46 lab=i_n}
T {as Rload_master_p} 760 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1070 0 0 {name=Mmaster_data_p[2:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1040 0 1 {name=l47 lab=i_n}
C {lab_pin.sym} 1380 1070 0 0 {name=l48 lab=q_n}
C {lab_pin.sym} 1420 1100 0 1 {name=l49 lab=track_master}
C {lab_pin.sym} 1420 1070 0 1 {name=l50 lab=vss}
T {3 x 10u: 40 uA/um, low enough in Vgs to leave the clock pair 0.15 V at slow} 1460 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1270 0 0 {name=Mmaster_data_n[2:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1240 0 1 {name=l51 lab=i_p}
C {lab_pin.sym} -20 1270 0 0 {name=l52 lab=q_p}
C {lab_pin.sym} 20 1300 0 1 {name=l53 lab=track_master}
C {lab_pin.sym} 20 1270 0 1 {name=l54 lab=vss}
T {as Mmaster_data_p} 60 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1270 0 0 {name=Mmaster_hold_p[2:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1240 0 1 {name=l55 lab=i_n}
C {lab_pin.sym} 680 1270 0 0 {name=l56 lab=i_p}
C {lab_pin.sym} 720 1300 0 1 {name=l57 lab=hold_master}
C {lab_pin.sym} 720 1270 0 1 {name=l58 lab=vss}
T {as the data pair} 760 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1270 0 0 {name=Mmaster_hold_n[2:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1240 0 1 {name=l59 lab=i_p}
C {lab_pin.sym} 1380 1270 0 0 {name=l60 lab=i_n}
C {lab_pin.sym} 1420 1300 0 1 {name=l61 lab=hold_master}
C {lab_pin.sym} 1420 1270 0 1 {name=l62 lab=vss}
T {as the data pair} 1460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1470 0 0 {name=Mmaster_clock_t[5:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1440 0 1 {name=l63 lab=track_master}
C {lab_pin.sym} -20 1470 0 0 {name=l64 lab=buffer_p}
C {lab_pin.sym} 20 1500 0 1 {name=l65 lab=tail_master}
C {lab_pin.sym} 20 1470 0 1 {name=l66 lab=vss}
T {6 x 10u at 20 uA/um: the 0.2 V shifted clock high level still leaves the tail 0.2 V at slow} 60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1470 0 0 {name=Mmaster_clock_h[5:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1440 0 1 {name=l67 lab=hold_master}
C {lab_pin.sym} 680 1470 0 0 {name=l68 lab=buffer_n}
C {lab_pin.sym} 720 1500 0 1 {name=l69 lab=tail_master}
C {lab_pin.sym} 720 1470 0 1 {name=l70 lab=vss}
T {as Mmaster_clock_t} 760 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1470 0 0 {name=Mmaster_tail l=0.72u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1440 0 1 {name=l71 lab=tail_master}
C {lab_pin.sym} 1380 1470 0 0 {name=l72 lab=vtail}
C {lab_pin.sym} 1420 1500 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1420 1470 0 1 {name=l74 lab=vss}
T {32 cell-source fingers at the cells' density: about 1.35 mA at typical} 1460 1430 0 0 0.2 0.2 {}
T {slave latch, tracking while buffer_n is high} -40 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=Mhead_slave_p l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l75 lab=vddd}
C {lab_pin.sym} -20 1820 0 0 {name=l76 lab=pd}
C {lab_pin.sym} 20 1850 0 1 {name=l77 lab=head_slave_p}
C {lab_pin.sym} 20 1820 0 1 {name=l78 lab=vddd}
T {as Mhead_master_p} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1820 0 0 {name=Mhead_slave_n l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1790 0 1 {name=l79 lab=vddd}
C {lab_pin.sym} 680 1820 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 720 1850 0 1 {name=l81 lab=head_slave_n}
C {lab_pin.sym} 720 1820 0 1 {name=l82 lab=vddd}
T {as Mhead_master_n} 760 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1820 0 0 {name=Mslave_force l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1790 0 1 {name=l83 lab=q_p}
C {lab_pin.sym} 1380 1820 0 0 {name=l84 lab=pd}
C {lab_pin.sym} 1420 1850 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1420 1820 0 1 {name=l86 lab=vss}
T {holds this output low in power-down} 1460 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2020 0 0 {name=Rload_slave_p w=4e-6 l=4.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1990 0 1 {name=l87 lab=head_slave_p}
C {lab_pin.sym} 0 2050 0 1 {name=l88 lab=q_p}
T {as Rload_master_p} 60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 2020 0 0 {name=Rload_slave_n w=4e-6 l=4.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1990 0 1 {name=l89 lab=head_slave_n}
C {lab_pin.sym} 700 2050 0 1 {name=l90 lab=q_n}
T {as Rload_master_p} 760 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2020 0 0 {name=Mslave_data_p[2:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1990 0 1 {name=l91 lab=q_n}
C {lab_pin.sym} 1380 2020 0 0 {name=l92 lab=i_p}
C {lab_pin.sym} 1420 2050 0 1 {name=l93 lab=track_slave}
C {lab_pin.sym} 1420 2020 0 1 {name=l94 lab=vss}
T {as Mmaster_data_p} 1460 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2220 0 0 {name=Mslave_data_n[2:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2190 0 1 {name=l95 lab=q_p}
C {lab_pin.sym} -20 2220 0 0 {name=l96 lab=i_n}
C {lab_pin.sym} 20 2250 0 1 {name=l97 lab=track_slave}
C {lab_pin.sym} 20 2220 0 1 {name=l98 lab=vss}
T {as Mmaster_data_p} 60 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2220 0 0 {name=Mslave_hold_p[2:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2190 0 1 {name=l99 lab=q_n}
C {lab_pin.sym} 680 2220 0 0 {name=l100 lab=q_p}
C {lab_pin.sym} 720 2250 0 1 {name=l101 lab=hold_slave}
C {lab_pin.sym} 720 2220 0 1 {name=l102 lab=vss}
T {as the data pair} 760 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2220 0 0 {name=Mslave_hold_n[2:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2190 0 1 {name=l103 lab=q_p}
C {lab_pin.sym} 1380 2220 0 0 {name=l104 lab=q_n}
C {lab_pin.sym} 1420 2250 0 1 {name=l105 lab=hold_slave}
C {lab_pin.sym} 1420 2220 0 1 {name=l106 lab=vss}
T {as the data pair} 1460 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2420 0 0 {name=Mslave_clock_t[5:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l107 lab=track_slave}
C {lab_pin.sym} -20 2420 0 0 {name=l108 lab=buffer_n}
C {lab_pin.sym} 20 2450 0 1 {name=l109 lab=tail_slave}
C {lab_pin.sym} 20 2420 0 1 {name=l110 lab=vss}
T {as Mmaster_clock_t} 60 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2420 0 0 {name=Mslave_clock_h[5:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2390 0 1 {name=l111 lab=hold_slave}
C {lab_pin.sym} 680 2420 0 0 {name=l112 lab=buffer_p}
C {lab_pin.sym} 720 2450 0 1 {name=l113 lab=tail_slave}
C {lab_pin.sym} 720 2420 0 1 {name=l114 lab=vss}
T {as Mmaster_clock_t} 760 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2420 0 0 {name=Mslave_tail l=0.72u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2390 0 1 {name=l115 lab=tail_slave}
C {lab_pin.sym} 1380 2420 0 0 {name=l116 lab=vtail}
C {lab_pin.sym} 1420 2450 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1420 2420 0 1 {name=l118 lab=vss}
T {as Mmaster_tail} 1460 2380 0 0 0.2 0.2 {}
