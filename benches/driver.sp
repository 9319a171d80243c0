* Avelane cell driver: switch gate levels, crossing and the transparent truth table

vddd vddd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0
vreference reference_supply 0 {vdd}
ireference reference_supply iref 100u

* bias mirror, active
vpd pd 0 0
xbias iref pd vdda vddd vss vbias vlow vtail bias_mirror

* The other 63 drivers' falling gates return about 0.1 mA to vlow on the tone, which lifts it by
* about 20 mV; this one driver alone would leave vlow at its idle level.
iother_gates vddd vlow 100u

* clock line as the clock buffer drives it: about 130 ohm of output stage, 60 fF of line and 50 fF of
* the other 31 inputs. ck and cl toggle as phases 0 and 2 from 1 ns to 6 ns, then both stay high.
.param edge=25p
vck ck_source 0 pwl(0 0 {1n-edge/2} 0 {1n+edge/2} {vdd} {1.5n-edge/2} {vdd} {1.5n+edge/2} 0
+ {2n-edge/2} 0 {2n+edge/2} {vdd} {2.5n-edge/2} {vdd} {2.5n+edge/2} 0
+ {3n-edge/2} 0 {3n+edge/2} {vdd} {3.5n-edge/2} {vdd} {3.5n+edge/2} 0
+ {4n-edge/2} 0 {4n+edge/2} {vdd} {4.5n-edge/2} {vdd} {4.5n+edge/2} 0
+ {5n-edge/2} 0 {5n+edge/2} {vdd} {5.5n-edge/2} {vdd} {5.5n+edge/2} 0
+ {6n-edge/2} 0 {6n+edge/2} {vdd})
vcl cl_source 0 pwl(0 {vdd} {1n-edge/2} {vdd} {1n+edge/2} 0 {1.5n-edge/2} 0 {1.5n+edge/2} {vdd}
+ {2n-edge/2} {vdd} {2n+edge/2} 0 {2.5n-edge/2} 0 {2.5n+edge/2} {vdd}
+ {3n-edge/2} {vdd} {3n+edge/2} 0 {3.5n-edge/2} 0 {3.5n+edge/2} {vdd}
+ {4n-edge/2} {vdd} {4n+edge/2} 0 {4.5n-edge/2} 0 {4.5n+edge/2} {vdd}
+ {5n-edge/2} {vdd} {5n+edge/2} 0 {5.5n-edge/2} 0 {5.5n+edge/2} {vdd})
rck ck_source ck 130
rcl cl_source cl 130
xline_ck ck vss cparasitic C=110f
xline_cl cl vss cparasitic C=110f

* data from the logic's sg13g2_buf_1, about 3 kohm, over 20 fF of route; it changes 200 ps after a
* latch closes. z is 0 (the cell rests on outp) until 3.2 ns, then 1, then 0 again at 8 ns.
* Clocked: d = 1 for the edges at 1 to 3 ns, d = 0 for those at 4 and 5 ns, so every z and data path
* switches twice. Transparent from 6 ns: (d, z) = (0, 1), (1, 1), (1, 0), (0, 0), then pd_n falls at
* 10 ns and d rises at 12.5 ns; the clamps take about 0.8 ns at typical, and more than 1 ns at slow
* with the drawn array's gate wiring, to pull a high gate to vss.
vd d_source 0 pwl(0 {vdd} 3.2n {vdd} 3.25n 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0 12.5n 0 12.55n {vdd})
rd d_source d 3k
xroute_d d vss cparasitic C=20f
vz z_source 0 pwl(0 0 3.2n 0 3.25n {vdd} 8n {vdd} 8.05n 0)
rz z_source z 100
vpd_n pd_n_source 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
rpd_n pd_n_source pd_n 500

xdriver d ck cl z pd_n vlow vddd vss gp gn cell_driver

* switch gate lines, about 30 um of Metal2 each
xwire_gp gp vss cparasitic C=5f
xwire_gn gn vss cparasitic C=5f

* The driver steers cell 8; the other 63 cells hold the balanced zero on static gates.
xarray
+ vddd vddd vddd vddd vddd vddd vddd vddd vlow vlow vlow vlow vlow vlow vlow vlow
+ vddd vddd vddd vddd vddd vddd vddd vddd vlow vlow vlow vlow vlow vlow vlow vlow
+ vddd vddd vddd vddd vddd vddd vddd vddd vlow vlow vlow vlow vlow vlow vlow vlow
+ vddd vddd vddd vddd vddd vddd vddd gp vlow vlow vlow vlow vlow vlow vlow vlow
+ vlow vlow vlow vlow vlow vlow vlow vlow vddd vddd vddd vddd vddd vddd vddd vddd
+ vlow vlow vlow vlow vlow vlow vlow vlow vddd vddd vddd vddd vddd vddd vddd vddd
+ vlow vlow vlow vlow vlow vlow vlow vlow vddd vddd vddd vddd vddd vddd vddd vddd
+ vlow vlow vlow vlow vlow vlow vlow gn vddd vddd vddd vddd vddd vddd vddd vddd
+ outp outn vbias vss cell_array
ecommon common 0 xarray.xcell[8].common 0 1

xtermination outp outn vdda vss termination
rload_p vdda outp 50
rload_n vdda outn 50
cload_p vdda outp 0.3p
cload_n vdda outn 0.3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save gp gn common ck cl d z pd_n vlow
tran 2p 14n
wrdata driver.txt gp gn common ck cl d z pd_n vlow
.endc
.end
