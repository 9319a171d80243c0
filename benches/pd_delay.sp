Avelane power-down delay alone: its delay, and the pd pulses that it ignores

vddd vddd 0 {vdd}

* vbias from 100 uA in a reference diode like the array's (two 6u/0.72u fingers)
iref 0 vbias 100u
xreference_a vbias vbias 0 0 sg13_lv_nmos w=6u l=0.72u
xreference_b vbias vbias 0 0 sg13_lv_nmos w=6u l=0.72u

* One 10 ns pd pulse from 2 ns gives D. From 20 ns, pulse k of 61 starts at 20 ns + k x 4.5 ns and
* is 0.5 ns + k x 50 ps wide between its 50 % points, with 30 ps edges, all through 50 ohm.
.param first=20n slot=4.5n start_width=0.5n width_step=50p pulses=61 edge=30p
vlong long 0 pwl(0 0 2n 0 2.03n {vdd} 12n {vdd} 12.03n 0)
bsweep source long v = (time > first && time < first + pulses * slot) ?
+ vdd * max(0, min(1, min((time - first - floor((time - first) / slot) * slot) / edge,
+ (start_width + floor((time - first) / slot) * width_step + edge - (time - first - floor((time - first) / slot) * slot)) / edge))) : 0
rpd source pd 50

xdut pd vbias vddd 0 delayed pd_delay
* one kit NAND input, as at the top level
xload load_out delayed vddd vddd 0 sg13g2_nand2_1

.control
set num_threads=1
save v(pd) v(delayed)
tran 5p 300n 0 5p
set wr_singlescale
set wr_vecnames
wrdata pd_delay.txt v(pd) v(delayed)
.endc
.end
