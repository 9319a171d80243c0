* Avelane stopped-clock fixture: supplies, a 2 GHz clock that stops and restarts, bench reference, load
* and the DAC. The deck sets ck0_stop (1: the clock stops with ck0 high, 0: low), stop (the last
* rising input edge, a multiple of 0.5 ns) and restart (a falling input edge, 0.25 ns past a
* multiple of 0.5 ns), and drives rst_n and pd.

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vload vload 0 {vdd}

* Input clock, in units of 0.2 V about its common mode: high from stop to restart. The first wave
* runs until stop, the second from restart. The third cancels the input period before the last, so
* ck0 ends one toggle earlier, when ck0 sampled 0.9 ns before stop would otherwise end away from
* ck0_stop. The last input edge is at stop either way, and every change of the sum falls inside a
* high plateau, so the clock keeps its 30 ps edges throughout.
.param clock_mid={vdd-0.25}
vwave_run wave_run 0 pulse(1 -1 250p 30p 30p 220p 500p {floor(stop / 500p + 0.5)})
vwave_restart wave_restart 0 pulse(0 -2 {restart} 30p 30p 220p 500p)
vwave_cancel wave_cancel 0 pulse(0 2 {stop - 750p} 30p 30p 220p 500p 1)

* A bench instrument samples the DAC's ck0 once, 0.6 ns after the rising input edge 1.5 ns before
* stop. Three input periods follow, each toggling ck0 once, so ck0 ends opposite to the sample
* unless one period is cancelled. The sample assumes that ck0 settles within 0.6 ns of a rising
* input edge and moves on no falling edge, as the present divider does (0.28 to 0.48 ns).
vcheck check 0 pwl(0 0 {stop - 900p} 0 {stop - 890p} {vdd})
asample [xdut.ck0 check] [ck0_digital check_digital] sample_bridge
aflop ck0_digital check_digital null null sampled_digital sampled_digital_n sample_flop
aheld [sampled_digital] [sampled] held_bridge
.model sample_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model sample_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model held_bridge dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=10p)

bclock_p clock_p 0 v = clock_mid + 0.2 * (v(wave_run) + v(wave_restart) + v(wave_cancel) * (1 - abs(v(sampled) - ck0_stop)))
bclock_n clock_n 0 v = clock_mid - 0.2 * (v(wave_run) + v(wave_restart) + v(wave_cancel) * (1 - abs(v(sampled) - ck0_stop)))
rclock_p clock_p clk_p 50
rclock_n clock_n clk_n 50

iref 0 iref 100u

* modulator-driver load, 50 ohm and 0.3 pF per side
rload_p outp vload 50
cload_p outp vload 0.3p
rload_n outn vload 50
cload_n outn vload 0.3p

xdut clk_p clk_n code[0] code[1] code[2] code[3] code[4] code[5] code[6] code[7] code[8] code[9] code[10] code[11] code[12] code[13] code[14] code[15] clk_out rst_n pd iref outp outn vdda vddd 0 avelane

xsource clk_out code[0] code[1] code[2] code[3] code[4] code[5] code[6] code[7] code[8] code[9] code[10] code[11] code[12] code[13] code[14] code[15] vddd 0 tone_hold
