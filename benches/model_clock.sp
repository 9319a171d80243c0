* Avelane model: phase edges of the clock buffers and the clock's start after power-down release

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vreference reference_supply 0 {vdd}
ireference reference_supply iref 100u

* The run starts from the power-down operating point, which stands for a sleep of any length, and
* releases pd at 0.5 ns.
vpower_down power_down 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
rpower_down power_down pd 50
xpd_invert pd_n pd vddd 0 sg13g2_inv_2

xbias iref pd vdda vddd 0 vbias vlow vtail bias_mirror
* the array's reference diode and its cells' gates on vbias, which vtail follows
XMreference vbias vbias 0 0 sg13_lv_nmos w=12u l=0.72u ng=2 m=1
xcell_gates vbias 0 cparasitic C=14p

* 2 GHz clock, 0.4 V p-p per side around vddd - 0.25 V, through 50 ohm with 30 ps edges
.param clock_mid={vdd-0.25}
vclock_p clock_p 0 pulse({clock_mid-0.2} {clock_mid+0.2} 0 30p 30p 220p 500p)
vclock_n clock_n 0 pulse({clock_mid+0.2} {clock_mid-0.2} 0 30p 30p 220p 500p)
rclock_p clock_p clk_p 50
rclock_n clock_n clk_n 50

xdivider clk_p clk_n vtail pd vddd 0 i_p i_n q_p q_n quadrature_divider
xclock0 i_p i_n pd vddd 0 ck0 tap0 clock_buffer
xclock1 q_p q_n pd vddd 0 ck1 tap1 clock_buffer
xclock2 i_n i_p pd vddd 0 ck2 tap2 clock_buffer
xclock3 q_n q_p pd vddd 0 ck3 tap3 clock_buffer

* clock lines across 32 driver inputs
xwire_ck0 ck0 0 cparasitic C=60f
xwire_ck1 ck1 0 cparasitic C=60f
xwire_ck2 ck2 0 cparasitic C=60f
xwire_ck3 ck3 0 cparasitic C=60f

* logic clock pins
xtap0 logic_ck0 tap0 vddd 0 sg13g2_buf_4
xtap1 logic_ck1 tap1 vddd 0 sg13g2_buf_4
xtap2 logic_ck2 tap2 vddd 0 sg13g2_buf_4
xtap3 logic_ck3 tap3 vddd 0 sg13g2_buf_4
xtree0 logic_ck0 0 cparasitic C=30f
xtree1 logic_ck1 0 cparasitic C=30f
xtree2 logic_ck2 0 cparasitic C=30f
xtree3 logic_ck3 0 cparasitic C=30f

* Sub-DAC k is clocked by phase k and its latches by phase k+2. Its drivers hold the balanced zero, so
* the eight of cells 0 to 7 act alike, as do the eight of cells 8 to 15: each group is one driver
* with m=8, which loads ck and cl as the eight do, and drives its eight gate lines tied together.
* A gate line is 5 fF of route, 23 fF of the drawn array's wiring and about 12 fF of switch gate.
xdrivers0_outn vddd ck0 ck2 vddd pd_n vlow vddd 0 gp0_outn gn0_outn cell_driver m=8
xdrivers0_outp 0 ck0 ck2 0 pd_n vlow vddd 0 gp0_outp gn0_outp cell_driver m=8
xdrivers1_outn vddd ck1 ck3 vddd pd_n vlow vddd 0 gp1_outn gn1_outn cell_driver m=8
xdrivers1_outp 0 ck1 ck3 0 pd_n vlow vddd 0 gp1_outp gn1_outp cell_driver m=8
xdrivers2_outn vddd ck2 ck0 vddd pd_n vlow vddd 0 gp2_outn gn2_outn cell_driver m=8
xdrivers2_outp 0 ck2 ck0 0 pd_n vlow vddd 0 gp2_outp gn2_outp cell_driver m=8
xdrivers3_outn vddd ck3 ck1 vddd pd_n vlow vddd 0 gp3_outn gn3_outn cell_driver m=8
xdrivers3_outp 0 ck3 ck1 0 pd_n vlow vddd 0 gp3_outp gn3_outp cell_driver m=8
xgates_gp0_outn gp0_outn 0 cparasitic C=320f
xgates_gn0_outn gn0_outn 0 cparasitic C=320f
xgates_gp0_outp gp0_outp 0 cparasitic C=320f
xgates_gn0_outp gn0_outp 0 cparasitic C=320f
xgates_gp1_outn gp1_outn 0 cparasitic C=320f
xgates_gn1_outn gn1_outn 0 cparasitic C=320f
xgates_gp1_outp gp1_outp 0 cparasitic C=320f
xgates_gn1_outp gn1_outp 0 cparasitic C=320f
xgates_gp2_outn gp2_outn 0 cparasitic C=320f
xgates_gn2_outn gn2_outn 0 cparasitic C=320f
xgates_gp2_outp gp2_outp 0 cparasitic C=320f
xgates_gn2_outp gn2_outp 0 cparasitic C=320f
xgates_gp3_outn gp3_outn 0 cparasitic C=320f
xgates_gn3_outn gn3_outn 0 cparasitic C=320f
xgates_gp3_outp gp3_outp 0 cparasitic C=320f
xgates_gn3_outp gn3_outp 0 cparasitic C=320f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pd ck0 ck1 ck2 ck3
tran 20p 9n
let pd = v(pd)
let ck0 = v(ck0)
let ck1 = v(ck1)
let ck2 = v(ck2)
let ck3 = v(ck3)
wrdata model_clock.txt pd ck0 ck1 ck2 ck3
.endc
.end
