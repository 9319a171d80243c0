* Avelane wake bench fixture: the whole-DAC fixture with a clock that sets no breakpoints in power-down

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vload vload 0 {vdd}

* 2 GHz clock through 50 ohm with 30 ps edges, running throughout. From quiet_start to quiet_stop, which
* the deck sets inside the power-down, a B source makes the same wave from time, because a pulse source
* puts a breakpoint at each of its edges and so holds the steps short while nothing else moves. Both
* must be multiples of 500 ps, where the wave is low, so that the hand-over makes no step. Without the
* breakpoints a step may cross a whole edge, which moves the DAC's power-down current at slow from 1.24
* to 1.34 uA and at fast, where the row reads it, by 0.1 %.
.param clock_mid={vdd-0.25}
vwave_active wave_active 0 pulse(0 1 0 30p 30p 220p 500p {floor(quiet_start / 500p + 0.5)})
vwave_after wave_after 0 pulse(0 1 {quiet_stop} 30p 30p 220p 500p)
.func quiet_wave(phase) {max(0, min(1, min(phase / 30p, (280p - phase) / 30p)))}
bwave wave 0 v = v(wave_active) + v(wave_after) + (time >= quiet_start && time < quiet_stop ? quiet_wave(time - 500p * floor(time / 500p)) : 0)
bclock_p clock_p 0 v = clock_mid - 0.2 + 0.4 * v(wave)
bclock_n clock_n 0 v = clock_mid + 0.2 - 0.4 * v(wave)
rclock_p clock_p clk_p 50
rclock_n clock_n clk_n 50

iref 0 iref 100u

* modulator-driver load, 50 ohm and 0.3 pF per side
rload_p outp vload 50
cload_p outp vload 0.3p
rload_n outn vload 50
cload_n outn vload 0.3p

xdut clk_p clk_n code[0] code[1] code[2] code[3] code[4] code[5] code[6] code[7] code[8] code[9] code[10] code[11] code[12] code[13] code[14] code[15] clk_out rst_n pd iref outp outn vdda vddd 0 avelane
