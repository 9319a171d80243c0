* Avelane model: cell current recovery after power-down release, clock stopped with ck and cl high

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vreference reference_supply 0 {vdd}
ireference reference_supply iref 100u

* The run starts from the power-down operating point, which stands for a sleep of any length, and
* releases pd at 1 ns.
vpower_down power_down 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)
rpower_down power_down pd 50
xpd_invert pd_n pd vddd 0 sg13g2_inv_2

xbias iref pd vdda vddd 0 vbias vlow vtail bias_mirror

* stopped clock: each buffer's input held on the side that gives ck high
vclock_high clock_high_source 0 {vdd}
vclock_low clock_low_source 0 {vdd-0.4}
rclock_high clock_high_source clock_high 600
rclock_low clock_low_source clock_low 600
xclock0 clock_high clock_low pd vddd 0 ck0 tap0 clock_buffer
xclock1 clock_high clock_low pd vddd 0 ck1 tap1 clock_buffer
xclock2 clock_high clock_low pd vddd 0 ck2 tap2 clock_buffer
xclock3 clock_high clock_low pd vddd 0 ck3 tap3 clock_buffer
xwire_ck0 ck0 0 cparasitic C=60f
xwire_ck1 ck1 0 cparasitic C=60f
xwire_ck2 ck2 0 cparasitic C=60f
xwire_ck3 ck3 0 cparasitic C=60f
xtap0 logic_ck0 tap0 vddd 0 sg13g2_buf_4
xtap1 logic_ck1 tap1 vddd 0 sg13g2_buf_4
xtap2 logic_ck2 tap2 vddd 0 sg13g2_buf_4
xtap3 logic_ck3 tap3 vddd 0 sg13g2_buf_4

* Every sub-DAC holds the balanced zero, so the eight drivers of its cells 0 to 7 act alike, as do the
* eight of cells 8 to 15: each group is one driver with m=8 on the eight gate lines tied together.
* Each group's lines carry 8 x 5 fF of route from the drivers to the array's edge.
xdrivers0_outn vddd ck0 ck2 vddd pd_n vlow vddd 0 gp0_outn gn0_outn cell_driver m=8
xdrivers0_outp 0 ck0 ck2 0 pd_n vlow vddd 0 gp0_outp gn0_outp cell_driver m=8
xwire_gp0_outn gp0_outn 0 cparasitic C=40f
xwire_gn0_outn gn0_outn 0 cparasitic C=40f
xwire_gp0_outp gp0_outp 0 cparasitic C=40f
xwire_gn0_outp gn0_outp 0 cparasitic C=40f
xdrivers1_outn vddd ck1 ck3 vddd pd_n vlow vddd 0 gp1_outn gn1_outn cell_driver m=8
xdrivers1_outp 0 ck1 ck3 0 pd_n vlow vddd 0 gp1_outp gn1_outp cell_driver m=8
xwire_gp1_outn gp1_outn 0 cparasitic C=40f
xwire_gn1_outn gn1_outn 0 cparasitic C=40f
xwire_gp1_outp gp1_outp 0 cparasitic C=40f
xwire_gn1_outp gn1_outp 0 cparasitic C=40f
xdrivers2_outn vddd ck2 ck0 vddd pd_n vlow vddd 0 gp2_outn gn2_outn cell_driver m=8
xdrivers2_outp 0 ck2 ck0 0 pd_n vlow vddd 0 gp2_outp gn2_outp cell_driver m=8
xwire_gp2_outn gp2_outn 0 cparasitic C=40f
xwire_gn2_outn gn2_outn 0 cparasitic C=40f
xwire_gp2_outp gp2_outp 0 cparasitic C=40f
xwire_gn2_outp gn2_outp 0 cparasitic C=40f
xdrivers3_outn vddd ck3 ck1 vddd pd_n vlow vddd 0 gp3_outn gn3_outn cell_driver m=8
xdrivers3_outp 0 ck3 ck1 0 pd_n vlow vddd 0 gp3_outp gn3_outp cell_driver m=8
xwire_gp3_outn gp3_outn 0 cparasitic C=40f
xwire_gn3_outn gn3_outn 0 cparasitic C=40f
xwire_gp3_outp gp3_outp 0 cparasitic C=40f
xwire_gn3_outp gn3_outp 0 cparasitic C=40f

xarray gp3_outp gp3_outp gp3_outp gp3_outp gp3_outp gp3_outp gp3_outp gp3_outp gp3_outn gp3_outn gp3_outn gp3_outn gp3_outn gp3_outn gp3_outn gp3_outn gp2_outp gp2_outp gp2_outp gp2_outp gp2_outp gp2_outp gp2_outp gp2_outp gp2_outn gp2_outn gp2_outn gp2_outn gp2_outn gp2_outn gp2_outn gp2_outn gp1_outp gp1_outp gp1_outp gp1_outp gp1_outp gp1_outp gp1_outp gp1_outp gp1_outn gp1_outn gp1_outn gp1_outn gp1_outn gp1_outn gp1_outn gp1_outn gp0_outp gp0_outp gp0_outp gp0_outp gp0_outp gp0_outp gp0_outp gp0_outp gp0_outn gp0_outn gp0_outn gp0_outn gp0_outn gp0_outn gp0_outn gp0_outn
+ gn3_outp gn3_outp gn3_outp gn3_outp gn3_outp gn3_outp gn3_outp gn3_outp gn3_outn gn3_outn gn3_outn gn3_outn gn3_outn gn3_outn gn3_outn gn3_outn gn2_outp gn2_outp gn2_outp gn2_outp gn2_outp gn2_outp gn2_outp gn2_outp gn2_outn gn2_outn gn2_outn gn2_outn gn2_outn gn2_outn gn2_outn gn2_outn gn1_outp gn1_outp gn1_outp gn1_outp gn1_outp gn1_outp gn1_outp gn1_outp gn1_outn gn1_outn gn1_outn gn1_outn gn1_outn gn1_outn gn1_outn gn1_outn gn0_outp gn0_outp gn0_outp gn0_outp gn0_outp gn0_outp gn0_outp gn0_outp gn0_outn gn0_outn gn0_outn gn0_outn gn0_outn gn0_outn gn0_outn gn0_outn
+ outp outn vbias 0 cell_array

* the outputs' own supply, so that its current is the 64 cells'
voutput output_supply 0 {vdd}
xtermination outp outn output_supply 0 termination
rload_p output_supply outp 50
rload_n output_supply outn 50
cload_p output_supply outp 0.3p
cload_n output_supply outn 0.3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pd vbias i(voutput)
tran 50p 16n
let pd = v(pd)
let vbias = v(vbias)
let cell = -i(voutput) / 64
wrdata model_bias.txt pd vbias cell
.endc
.end
