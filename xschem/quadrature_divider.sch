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
T {power-down complement and tail bias switch} -40 -30 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Mbias_off l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=vtail}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=vss}
T {pulls every tail gate to vss in power-down, with the bias mirror's own pull-down; a pass switch from vtail floated at slow, where no NMOS or PMOS switch conducts at 0.58 V} 60 220 0 0 0.2 0.2 {}
T {input buffer} -40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=Mhead_in l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l17 lab=head_in}
C {lab_pin.sym} -20 520 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 20 490 0 1 {name=l19 lab=vddd}
C {lab_pin.sym} 20 520 0 1 {name=l20 lab=vddd}
T {75 mV drop at the 0.84 mA it carries; opens in power-down} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 520 0 0 {name=Rload_in_p w=2e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 490 0 1 {name=l21 lab=head_in}
C {lab_pin.sym} 700 550 0 1 {name=l22 lab=buffer_n}
T {600 ohm: 0.37 V swing per side, the most the pair's headroom allows at 1.08 V} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 520 0 0 {name=Rload_in_n w=2e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 490 0 1 {name=l23 lab=head_in}
C {lab_pin.sym} 1400 550 0 1 {name=l24 lab=buffer_p}
T {as Rload_in_p} 1460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=Min_p l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l25 lab=buffer_n}
C {lab_pin.sym} -20 720 0 0 {name=l26 lab=clk_p}
C {lab_pin.sym} 20 750 0 1 {name=l27 lab=tail_in}
C {lab_pin.sym} 20 720 0 1 {name=l28 lab=vss}
T {steers the whole tail with the 0.4 V differential input} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 720 0 0 {name=Min_n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l29 lab=buffer_p}
C {lab_pin.sym} 680 720 0 0 {name=l30 lab=clk_n}
C {lab_pin.sym} 720 750 0 1 {name=l31 lab=tail_in}
C {lab_pin.sym} 720 720 0 1 {name=l32 lab=vss}
T {as Min_p} 760 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=Min_tail l=0.13u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l33 lab=tail_in}
C {lab_pin.sym} 1380 720 0 0 {name=l34 lab=vtail}
C {lab_pin.sym} 1420 750 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1420 720 0 1 {name=l36 lab=vss}
T {9.6 times the assumed vtail diode (10 um at 100 uA): about 0.84 mA; its mismatch is common to both latches} 1460 680 0 0 0.2 0.2 {}
T {coupling to the latch clock transistors, biased at vtail} -40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 980 0 0 {name=Ccouple_p model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 950 0 1 {name=l37 lab=buffer_p}
C {lab_pin.sym} 0 1010 0 1 {name=l38 lab=clock_p}
T {about 670 fF: the larger swing at the clock devices cut their share of the phase mismatch by a sixth; 340 fF settled faster after release} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 980 0 0 {name=Ccouple_n model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 950 0 1 {name=l39 lab=buffer_n}
C {lab_pin.sym} 700 1010 0 1 {name=l40 lab=clock_n}
T {as Ccouple_p} 760 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 980 0 0 {name=Rbias_p w=0.5e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 950 0 1 {name=l41 lab=vtail}
C {lab_pin.sym} 1400 1010 0 1 {name=l42 lab=clock_p}
T {1 kohm: with 670 fF of coupling the duty cycle settles with about 1.4 ns time constant after release at slow; 500 ohm starved the latches of clock swing with 340 fF} 1460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1180 0 0 {name=Rbias_n w=0.5e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1150 0 1 {name=l43 lab=vtail}
C {lab_pin.sym} 0 1210 0 1 {name=l44 lab=clock_n}
T {as Rbias_p} 60 1140 0 0 0.2 0.2 {}
T {master latch, tracking while clock_p is high} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=Mhead_master_p[3:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l45 lab=head_master_p}
C {lab_pin.sym} -20 1440 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 20 1410 0 1 {name=l47 lab=vddd}
C {lab_pin.sym} 20 1440 0 1 {name=l48 lab=vddd}
T {4 x 5u: 60 mV drop at the 0.33 mA of one side; one 20u device set the output level with a whole 2 nm length draw. Opens in power-down, so the forced output carries no current} 60 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1440 0 0 {name=Mhead_master_n[3:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l300 lab=head_master_n}
C {lab_pin.sym} 2080 1440 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 2120 1410 0 1 {name=l302 lab=vddd}
C {lab_pin.sym} 2120 1440 0 1 {name=l303 lab=vddd}
T {4 x 5u, always on, to match the other side's header; holds this output high in power-down with no path to vss} 2160 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1440 0 0 {name=Rload_master_p w=4e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1410 0 1 {name=l49 lab=head_master_p}
C {lab_pin.sym} 700 1470 0 1 {name=l50 lab=i_p}
T {600 ohm: 0.5 V differential swing at tt and 0.36 V at slow, where 400 ohm left too little for the buffers; 4 x 9.2 um, since the 2 x 4.6 um load's 0.5 % sigma moved the crossing by 0.2 ps} 760 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1440 0 0 {name=Rload_master_n w=4e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1410 0 1 {name=l51 lab=head_master_n}
C {lab_pin.sym} 1400 1470 0 1 {name=l52 lab=i_n}
T {as the other load} 1460 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1640 0 0 {name=Mmaster_data_p[1:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l53 lab=i_n}
C {lab_pin.sym} -20 1640 0 0 {name=l54 lab=q_n}
C {lab_pin.sym} 20 1670 0 1 {name=l55 lab=track_master}
C {lab_pin.sym} 20 1640 0 1 {name=l56 lab=vss}
T {2 x 3u: steers the clock current fully with the latch swing; half the old 4 x 3u, since their capacitance slowed the outputs more than their mismatch moved them} 60 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1640 0 0 {name=Mmaster_data_n[1:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1610 0 1 {name=l57 lab=i_p}
C {lab_pin.sym} 680 1640 0 0 {name=l58 lab=q_p}
C {lab_pin.sym} 720 1670 0 1 {name=l59 lab=track_master}
C {lab_pin.sym} 720 1640 0 1 {name=l60 lab=vss}
T {as the other data device} 760 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1640 0 0 {name=Mmaster_hold_p[1:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1610 0 1 {name=l61 lab=i_n}
C {lab_pin.sym} 1380 1640 0 0 {name=l62 lab=i_p}
C {lab_pin.sym} 1420 1670 0 1 {name=l63 lab=hold_master}
C {lab_pin.sym} 1420 1640 0 1 {name=l64 lab=vss}
T {2 x 3u: as wide as the data pair} 1460 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1840 0 0 {name=Mmaster_hold_n[1:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1810 0 1 {name=l65 lab=i_p}
C {lab_pin.sym} -20 1840 0 0 {name=l66 lab=i_n}
C {lab_pin.sym} 20 1870 0 1 {name=l67 lab=hold_master}
C {lab_pin.sym} 20 1840 0 1 {name=l68 lab=vss}
T {as the other hold device} 60 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1840 0 0 {name=Mmaster_clock_t[11:0] l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1810 0 1 {name=l69 lab=track_master}
C {lab_pin.sym} 680 1840 0 0 {name=l70 lab=clock_p}
C {lab_pin.sym} 720 1870 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 720 1840 0 1 {name=l72 lab=vss}
T {12 x 2u/0.2u: biased near threshold, so the latch delay follows its threshold, the leading mismatch term. 0.2u draws more current than 0.13u at vtail and halves the length term; 0.26u no longer divided} 760 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1840 0 0 {name=Mmaster_clock_h[5:0] l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1810 0 1 {name=l73 lab=hold_master}
C {lab_pin.sym} 1380 1840 0 0 {name=l74 lab=clock_n}
C {lab_pin.sym} 1420 1870 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1420 1840 0 1 {name=l76 lab=vss}
T {6 x 2u/0.2u: half the track device, which keeps the divider near 3 mA; through the held output level its threshold moves ck about 1.5 times as much as the track device's} 1460 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2040 0 0 {name=Mmaster_force l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l77 lab=i_p}
C {lab_pin.sym} -20 2040 0 0 {name=l78 lab=pd}
C {lab_pin.sym} 20 2070 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 2040 0 1 {name=l80 lab=vss}
T {holds this output low in power-down: with the header open no current flows} 60 2000 0 0 0.2 0.2 {}
T {slave latch, tracking while clock_n is high} -40 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=Mhead_slave_p[3:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l81 lab=head_slave_p}
C {lab_pin.sym} -20 2300 0 0 {name=l82 lab=pd}
C {lab_pin.sym} 20 2270 0 1 {name=l83 lab=vddd}
C {lab_pin.sym} 20 2300 0 1 {name=l84 lab=vddd}
T {as Mhead_master_p} 60 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2300 0 0 {name=Mhead_slave_n[3:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2330 0 1 {name=l310 lab=head_slave_n}
C {lab_pin.sym} 2080 2300 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2120 2270 0 1 {name=l312 lab=vddd}
C {lab_pin.sym} 2120 2300 0 1 {name=l313 lab=vddd}
T {as Mhead_master_n} 2160 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 2300 0 0 {name=Rload_slave_p w=4e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 2270 0 1 {name=l85 lab=head_slave_p}
C {lab_pin.sym} 700 2330 0 1 {name=l86 lab=q_p}
T {as Rload_master_p} 760 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 2300 0 0 {name=Rload_slave_n w=4e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2270 0 1 {name=l87 lab=head_slave_n}
C {lab_pin.sym} 1400 2330 0 1 {name=l88 lab=q_n}
T {as the other load} 1460 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=Mslave_data_p[1:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l89 lab=q_n}
C {lab_pin.sym} -20 2500 0 0 {name=l90 lab=i_p}
C {lab_pin.sym} 20 2530 0 1 {name=l91 lab=track_slave}
C {lab_pin.sym} 20 2500 0 1 {name=l92 lab=vss}
T {as Mmaster_data_p} 60 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2500 0 0 {name=Mslave_data_n[1:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2470 0 1 {name=l93 lab=q_p}
C {lab_pin.sym} 680 2500 0 0 {name=l94 lab=i_n}
C {lab_pin.sym} 720 2530 0 1 {name=l95 lab=track_slave}
C {lab_pin.sym} 720 2500 0 1 {name=l96 lab=vss}
T {as the other data device} 760 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2500 0 0 {name=Mslave_hold_p[1:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2470 0 1 {name=l97 lab=q_n}
C {lab_pin.sym} 1380 2500 0 0 {name=l98 lab=q_p}
C {lab_pin.sym} 1420 2530 0 1 {name=l99 lab=hold_slave}
C {lab_pin.sym} 1420 2500 0 1 {name=l100 lab=vss}
T {as Mmaster_hold_p} 1460 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=Mslave_hold_n[1:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l101 lab=q_p}
C {lab_pin.sym} -20 2700 0 0 {name=l102 lab=q_n}
C {lab_pin.sym} 20 2730 0 1 {name=l103 lab=hold_slave}
C {lab_pin.sym} 20 2700 0 1 {name=l104 lab=vss}
T {as the other hold device} 60 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2700 0 0 {name=Mslave_clock_t[11:0] l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2670 0 1 {name=l105 lab=track_slave}
C {lab_pin.sym} 680 2700 0 0 {name=l106 lab=clock_n}
C {lab_pin.sym} 720 2730 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 720 2700 0 1 {name=l108 lab=vss}
T {as Mmaster_clock_t} 760 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2700 0 0 {name=Mslave_clock_h[5:0] l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2670 0 1 {name=l109 lab=hold_slave}
C {lab_pin.sym} 1380 2700 0 0 {name=l110 lab=clock_p}
C {lab_pin.sym} 1420 2730 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1420 2700 0 1 {name=l112 lab=vss}
T {as Mmaster_clock_h} 1460 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2900 0 0 {name=Mslave_force l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2870 0 1 {name=l113 lab=q_p}
C {lab_pin.sym} -20 2900 0 0 {name=l114 lab=pd}
C {lab_pin.sym} 20 2930 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 2900 0 1 {name=l116 lab=vss}
T {holds this output low in power-down: with the header open no current flows} 60 2860 0 0 0.2 0.2 {}
