* Avelane phases: quadrature spacing at the divider outputs and at the sub-DAC clock inputs

.include $ROOT/spice/subdac_drivers.spice

* Supplies, each clock block with its own ammeter. The run starts from the power-down operating point
* and releases pd at 0.5 ns, as the chip wakes.
vdd vddd_bench 0 {vdd}
vdivider vddd_bench vddd_divider 0
vclock0 vddd_bench vddd_clock0 0
vclock1 vddd_bench vddd_clock1 0
vclock2 vddd_bench vddd_clock2 0
vclock3 vddd_bench vddd_clock3 0
vdrivers vddd_bench vddd 0
vss vss 0 0
vpower_down power_down 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
rpower_down power_down pd 50
xpower_down pd_n pd vddd vss sg13g2_inv_2

* 2 GHz clock, 0.4 V p-p per side around vddd - 0.25 V, through 50 ohm with 30 ps edges
vclock_p source_p 0 pulse({vdd-0.45} {vdd-0.05} 0 30p 30p 220p 500p)
vclock_n source_n 0 pulse({vdd-0.05} {vdd-0.45} 0 30p 30p 220p 500p)
rsource_p source_p clk_p 50
rsource_n source_n clk_n 50

* bench reference into the bias mirror, which makes vtail and vlow as in the chip
vreference reference_supply 0 {vdd}
ireference reference_supply iref 100u
xbias iref pd vddd_bench vddd_bench vss vbias vlow vtail bias_mirror
* the array's reference diode and its cells' gates on vbias
XMreference vbias vbias vss vss sg13_lv_nmos w=12u l=0.72u ng=2 m=1
xcell_gates vbias vss cparasitic C=14p

xdivider clk_p clk_n vtail pd vddd_divider vss i_p i_n q_p q_n quadrature_divider
xclock0 i_p i_n pd vddd_clock0 vss ck0 tap0 clock_buffer
xclock1 q_p q_n pd vddd_clock1 vss ck1 tap1 clock_buffer
xclock2 i_n i_p pd vddd_clock2 vss ck2 tap2 clock_buffer
xclock3 q_n q_p pd vddd_clock3 vss ck3 tap3 clock_buffer

* clock lines across 32 driver inputs, as in the top level
xwire_ck0 ck0 vss cparasitic C=60f
xwire_ck1 ck1 vss cparasitic C=60f
xwire_ck2 ck2 vss cparasitic C=60f
xwire_ck3 ck3 vss cparasitic C=60f

* logic clock pins
xtap0 logic_ck0 tap0 vddd vss sg13g2_buf_4
xtap1 logic_ck1 tap1 vddd vss sg13g2_buf_4
xtap2 logic_ck2 tap2 vddd vss sg13g2_buf_4
xtap3 logic_ck3 tap3 vddd vss sg13g2_buf_4
xtree0 logic_ck0 vss cparasitic C=30f
xtree1 logic_ck1 vss cparasitic C=30f
xtree2 logic_ck2 vss cparasitic C=30f
xtree3 logic_ck3 vss cparasitic C=30f

* sub-DAC k is clocked by phase k and its latches by phase k+2; the data hold the balanced zero,
* so every switch gate stays put and each clock line sees the same load
xsubdac0 vddd vddd vddd vddd vddd vddd vddd vddd vss vss vss vss vss vss vss vss
+ ck0 ck2 pd_n vlow vddd vss
+ gp0_0 gp0_1 gp0_2 gp0_3 gp0_4 gp0_5 gp0_6 gp0_7 gp0_8 gp0_9 gp0_10 gp0_11 gp0_12 gp0_13 gp0_14 gp0_15
+ gn0_0 gn0_1 gn0_2 gn0_3 gn0_4 gn0_5 gn0_6 gn0_7 gn0_8 gn0_9 gn0_10 gn0_11 gn0_12 gn0_13 gn0_14 gn0_15 subdac_drivers
xsubdac1 vddd vddd vddd vddd vddd vddd vddd vddd vss vss vss vss vss vss vss vss
+ ck1 ck3 pd_n vlow vddd vss
+ gp1_0 gp1_1 gp1_2 gp1_3 gp1_4 gp1_5 gp1_6 gp1_7 gp1_8 gp1_9 gp1_10 gp1_11 gp1_12 gp1_13 gp1_14 gp1_15
+ gn1_0 gn1_1 gn1_2 gn1_3 gn1_4 gn1_5 gn1_6 gn1_7 gn1_8 gn1_9 gn1_10 gn1_11 gn1_12 gn1_13 gn1_14 gn1_15 subdac_drivers
xsubdac2 vddd vddd vddd vddd vddd vddd vddd vddd vss vss vss vss vss vss vss vss
+ ck2 ck0 pd_n vlow vddd vss
+ gp2_0 gp2_1 gp2_2 gp2_3 gp2_4 gp2_5 gp2_6 gp2_7 gp2_8 gp2_9 gp2_10 gp2_11 gp2_12 gp2_13 gp2_14 gp2_15
+ gn2_0 gn2_1 gn2_2 gn2_3 gn2_4 gn2_5 gn2_6 gn2_7 gn2_8 gn2_9 gn2_10 gn2_11 gn2_12 gn2_13 gn2_14 gn2_15 subdac_drivers
xsubdac3 vddd vddd vddd vddd vddd vddd vddd vddd vss vss vss vss vss vss vss vss
+ ck3 ck1 pd_n vlow vddd vss
+ gp3_0 gp3_1 gp3_2 gp3_3 gp3_4 gp3_5 gp3_6 gp3_7 gp3_8 gp3_9 gp3_10 gp3_11 gp3_12 gp3_13 gp3_14 gp3_15
+ gn3_0 gn3_1 gn3_2 gn3_3 gn3_4 gn3_5 gn3_6 gn3_7 gn3_8 gn3_9 gn3_10 gn3_11 gn3_12 gn3_13 gn3_14 gn3_15 subdac_drivers

* switch gates of the array: 8 um switches, about 12 fF each
xgate_p0_0 gp0_0 vss cparasitic C=12f
xgate_n0_0 gn0_0 vss cparasitic C=12f
xgate_p0_1 gp0_1 vss cparasitic C=12f
xgate_n0_1 gn0_1 vss cparasitic C=12f
xgate_p0_2 gp0_2 vss cparasitic C=12f
xgate_n0_2 gn0_2 vss cparasitic C=12f
xgate_p0_3 gp0_3 vss cparasitic C=12f
xgate_n0_3 gn0_3 vss cparasitic C=12f
xgate_p0_4 gp0_4 vss cparasitic C=12f
xgate_n0_4 gn0_4 vss cparasitic C=12f
xgate_p0_5 gp0_5 vss cparasitic C=12f
xgate_n0_5 gn0_5 vss cparasitic C=12f
xgate_p0_6 gp0_6 vss cparasitic C=12f
xgate_n0_6 gn0_6 vss cparasitic C=12f
xgate_p0_7 gp0_7 vss cparasitic C=12f
xgate_n0_7 gn0_7 vss cparasitic C=12f
xgate_p0_8 gp0_8 vss cparasitic C=12f
xgate_n0_8 gn0_8 vss cparasitic C=12f
xgate_p0_9 gp0_9 vss cparasitic C=12f
xgate_n0_9 gn0_9 vss cparasitic C=12f
xgate_p0_10 gp0_10 vss cparasitic C=12f
xgate_n0_10 gn0_10 vss cparasitic C=12f
xgate_p0_11 gp0_11 vss cparasitic C=12f
xgate_n0_11 gn0_11 vss cparasitic C=12f
xgate_p0_12 gp0_12 vss cparasitic C=12f
xgate_n0_12 gn0_12 vss cparasitic C=12f
xgate_p0_13 gp0_13 vss cparasitic C=12f
xgate_n0_13 gn0_13 vss cparasitic C=12f
xgate_p0_14 gp0_14 vss cparasitic C=12f
xgate_n0_14 gn0_14 vss cparasitic C=12f
xgate_p0_15 gp0_15 vss cparasitic C=12f
xgate_n0_15 gn0_15 vss cparasitic C=12f
xgate_p1_0 gp1_0 vss cparasitic C=12f
xgate_n1_0 gn1_0 vss cparasitic C=12f
xgate_p1_1 gp1_1 vss cparasitic C=12f
xgate_n1_1 gn1_1 vss cparasitic C=12f
xgate_p1_2 gp1_2 vss cparasitic C=12f
xgate_n1_2 gn1_2 vss cparasitic C=12f
xgate_p1_3 gp1_3 vss cparasitic C=12f
xgate_n1_3 gn1_3 vss cparasitic C=12f
xgate_p1_4 gp1_4 vss cparasitic C=12f
xgate_n1_4 gn1_4 vss cparasitic C=12f
xgate_p1_5 gp1_5 vss cparasitic C=12f
xgate_n1_5 gn1_5 vss cparasitic C=12f
xgate_p1_6 gp1_6 vss cparasitic C=12f
xgate_n1_6 gn1_6 vss cparasitic C=12f
xgate_p1_7 gp1_7 vss cparasitic C=12f
xgate_n1_7 gn1_7 vss cparasitic C=12f
xgate_p1_8 gp1_8 vss cparasitic C=12f
xgate_n1_8 gn1_8 vss cparasitic C=12f
xgate_p1_9 gp1_9 vss cparasitic C=12f
xgate_n1_9 gn1_9 vss cparasitic C=12f
xgate_p1_10 gp1_10 vss cparasitic C=12f
xgate_n1_10 gn1_10 vss cparasitic C=12f
xgate_p1_11 gp1_11 vss cparasitic C=12f
xgate_n1_11 gn1_11 vss cparasitic C=12f
xgate_p1_12 gp1_12 vss cparasitic C=12f
xgate_n1_12 gn1_12 vss cparasitic C=12f
xgate_p1_13 gp1_13 vss cparasitic C=12f
xgate_n1_13 gn1_13 vss cparasitic C=12f
xgate_p1_14 gp1_14 vss cparasitic C=12f
xgate_n1_14 gn1_14 vss cparasitic C=12f
xgate_p1_15 gp1_15 vss cparasitic C=12f
xgate_n1_15 gn1_15 vss cparasitic C=12f
xgate_p2_0 gp2_0 vss cparasitic C=12f
xgate_n2_0 gn2_0 vss cparasitic C=12f
xgate_p2_1 gp2_1 vss cparasitic C=12f
xgate_n2_1 gn2_1 vss cparasitic C=12f
xgate_p2_2 gp2_2 vss cparasitic C=12f
xgate_n2_2 gn2_2 vss cparasitic C=12f
xgate_p2_3 gp2_3 vss cparasitic C=12f
xgate_n2_3 gn2_3 vss cparasitic C=12f
xgate_p2_4 gp2_4 vss cparasitic C=12f
xgate_n2_4 gn2_4 vss cparasitic C=12f
xgate_p2_5 gp2_5 vss cparasitic C=12f
xgate_n2_5 gn2_5 vss cparasitic C=12f
xgate_p2_6 gp2_6 vss cparasitic C=12f
xgate_n2_6 gn2_6 vss cparasitic C=12f
xgate_p2_7 gp2_7 vss cparasitic C=12f
xgate_n2_7 gn2_7 vss cparasitic C=12f
xgate_p2_8 gp2_8 vss cparasitic C=12f
xgate_n2_8 gn2_8 vss cparasitic C=12f
xgate_p2_9 gp2_9 vss cparasitic C=12f
xgate_n2_9 gn2_9 vss cparasitic C=12f
xgate_p2_10 gp2_10 vss cparasitic C=12f
xgate_n2_10 gn2_10 vss cparasitic C=12f
xgate_p2_11 gp2_11 vss cparasitic C=12f
xgate_n2_11 gn2_11 vss cparasitic C=12f
xgate_p2_12 gp2_12 vss cparasitic C=12f
xgate_n2_12 gn2_12 vss cparasitic C=12f
xgate_p2_13 gp2_13 vss cparasitic C=12f
xgate_n2_13 gn2_13 vss cparasitic C=12f
xgate_p2_14 gp2_14 vss cparasitic C=12f
xgate_n2_14 gn2_14 vss cparasitic C=12f
xgate_p2_15 gp2_15 vss cparasitic C=12f
xgate_n2_15 gn2_15 vss cparasitic C=12f
xgate_p3_0 gp3_0 vss cparasitic C=12f
xgate_n3_0 gn3_0 vss cparasitic C=12f
xgate_p3_1 gp3_1 vss cparasitic C=12f
xgate_n3_1 gn3_1 vss cparasitic C=12f
xgate_p3_2 gp3_2 vss cparasitic C=12f
xgate_n3_2 gn3_2 vss cparasitic C=12f
xgate_p3_3 gp3_3 vss cparasitic C=12f
xgate_n3_3 gn3_3 vss cparasitic C=12f
xgate_p3_4 gp3_4 vss cparasitic C=12f
xgate_n3_4 gn3_4 vss cparasitic C=12f
xgate_p3_5 gp3_5 vss cparasitic C=12f
xgate_n3_5 gn3_5 vss cparasitic C=12f
xgate_p3_6 gp3_6 vss cparasitic C=12f
xgate_n3_6 gn3_6 vss cparasitic C=12f
xgate_p3_7 gp3_7 vss cparasitic C=12f
xgate_n3_7 gn3_7 vss cparasitic C=12f
xgate_p3_8 gp3_8 vss cparasitic C=12f
xgate_n3_8 gn3_8 vss cparasitic C=12f
xgate_p3_9 gp3_9 vss cparasitic C=12f
xgate_n3_9 gn3_9 vss cparasitic C=12f
xgate_p3_10 gp3_10 vss cparasitic C=12f
xgate_n3_10 gn3_10 vss cparasitic C=12f
xgate_p3_11 gp3_11 vss cparasitic C=12f
xgate_n3_11 gn3_11 vss cparasitic C=12f
xgate_p3_12 gp3_12 vss cparasitic C=12f
xgate_n3_12 gn3_12 vss cparasitic C=12f
xgate_p3_13 gp3_13 vss cparasitic C=12f
xgate_n3_13 gn3_13 vss cparasitic C=12f
xgate_p3_14 gp3_14 vss cparasitic C=12f
xgate_n3_14 gn3_14 vss cparasitic C=12f
xgate_p3_15 gp3_15 vss cparasitic C=12f
xgate_n3_15 gn3_15 vss cparasitic C=12f

* KLU fails the power-down operating point of this deck at slow, where Sparse finds it in seconds.
.options sparse

.control
set num_threads=1
save i_p i_n q_p q_n ck0 ck1 ck2 ck3 vtail i(vdivider) i(vclock0) i(vclock1) i(vclock2) i(vclock3)
tran 10p 8n
meas tran divider_a avg i(vdivider) from=4n to=8n
meas tran clock0_a avg i(vclock0) from=4n to=8n
meas tran clock1_a avg i(vclock1) from=4n to=8n
meas tran clock2_a avg i(vclock2) from=4n to=8n
meas tran clock3_a avg i(vclock3) from=4n to=8n
let divider_current = divider_a * 1e3
let clock_current = max(max(clock0_a, clock1_a), max(clock2_a, clock3_a)) * 1e3
echo "divider_ma = $&divider_current"
echo "clock_buffer_ma = $&clock_current"
set wr_singlescale
set wr_vecnames
wrdata phases.txt i_p i_n q_p q_n ck0 ck1 ck2 ck3 vtail
.endc
.end
