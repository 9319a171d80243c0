# Avelane datasheet

Avelane is a 4 GS/s, 4-bit, four-way interleaved return-to-zero current-steering DAC on IHP SG13G2, the transmit DAC of an optical I/O chiplet. Four sub-DACs of sixteen equal NMOS cells take every fourth sample. Each holds its sample for 500 ps and returns to a balanced zero, so two sub-DACs always overlap and each 250 ps slot carries x[n] + x[n-1]. The output is 400 mV peak-to-peak differential nominal into on-chip 50 ohm rsil terminations and an external 50 ohm, 0.3 pF load per side. A power-down pin stops every block but the bench reference, and the DAC wakes within nanoseconds.

## Block diagram

```
 clk_p/n 2 GHz -> quadrature_divider -> clock_buffer x4 -> ck0..ck3 ----------------------> clk_out
                                                              |
 code[15:0] @ 1 GHz -> conversion_control -> 64 switches -> cell_driver x64 -> cell_array (64 cells)
 pd, rst_n ---------------/        iref -> bias_mirror (vbias, vlow, vtail)          | outp/outn
                                                        termination (50 ohm rsil to vdda) + load
```

| Block | Function |
|---|---|
| quadrature_divider | CML divide-by-two of the 2 GHz input clock into four phases a quarter period apart |
| clock_buffer (4) | CML to CMOS; each drives the 16 drivers of one sub-DAC and one logic clock pin |
| conversion_control | synthesised logic: four lanes of offset-binary to thermometer encoding, each retimed into its own phase; the clk_out gate |
| cell_driver (64) | a latch and a return-to-zero gate per cell, with the switch gate low level one threshold above the cells' common source |
| cell_array | 64 cells of 250 uA in a common-centroid array with a dummy ring (drawn in Magic) |
| bias_mirror | vbias for the cells from the 100 uA bench reference, vlow for the drivers, vtail for the divider; power-down |
| termination | 50 ohm rsil per side to vdda |

## Pins

| Pin | Direction | Description |
|---|---|---|
| clk_p, clk_n | input | 2 GHz differential clock driven through 50 ohm per side. Each side swings 0.4 V peak-to-peak about vddd - 0.25 V (0.8 V peak-to-peak differential), with 30 ps linear ramps and a 50 % duty cycle. The phase rows hold for this input. With 0.2 V peak-to-peak on each side, the phase spacing under mismatch fails the specification's 5 ps limit. |
| code[15:0] | input | four two's-complement 4-bit samples per clk_out cycle; code[3:0] is the first in time |
| clk_out | output | 1 GHz launch clock for code, ck0 through a clock gate; low in power-down and reset |
| pd | input | power-down, active high |
| rst_n | input | reset, active low; hold low at power-up |
| iref | input | 100 uA reference current into the chip |
| outp, outn | output | differential current output; outp - outn rises with the code |
| vdda | supply | analog supply and termination return, 1.08 to 1.32 V |
| vddd | supply | clock, driver and logic supply, 1.08 to 1.32 V |
| vss | supply | ground and substrate |

### Code timing contract

| Parameter | Value |
|---|---|
| code valid after a clk_out rising edge | from 0.35 ns |
| code held | until the next clk_out rising edge |
| load on clk_out | at most 20 fF |
| latency from the clk_out edge that launches a group to the slot of its first sample | 6 cycles of clk_out |

### Power-down sequence

| Event | clk_out | Analog blocks |
|---|---|---|
| pd rises while ck0 is low | stays low | stop at once |
| pd rises while ck0 is high | finishes its pulse | stop when ck0 falls |
| pd rises while the input clock is stopped with ck0 high | stays high until the analog stops, then falls | stop after the power-down delay D (1.4 to 2.2 ns) |
| pd pulse shorter than D | as for any pd | as for any pd; the delay ignores it |
| pd falls | first pulse on the third ck0 rising edge | restart at once |
| rst_n falls | falls at once | stop at once if pd is high |

The input clock may stop before pd rises, held at either differential level. Which level ck0 then stops at depends on the divider's state, not on the level at which the input stopped. If ck0 is low, the analog stops at once; if it is high, clk_out stays high and the analog stops D after pd, which ends that clk_out pulse. Either way no clk_out pulse is cut short, and the clock should be restarted before pd falls. While pd is low, a DC-coupled divider whose input is held at equal levels may run on its own, so clk_out may keep pulsing; hold the input at a differential level, or raise pd.

Every clk_out pulse is a whole ck0 high phase, so the user's logic sees no runt pulse across power-down entry or release in the benches, which co-simulate the logic in Icarus. With the logic as kit cells and 20 fF on clk_out, the first clk_out pulses after a power-down or reset release were shorter than the regular ones. In power-down the bias mirror keeps the array's reference diode on the bench reference, so vbias stays within a few millivolts of its active value, the divider's tail bias follows vbias, and the drivers hold vlow; this is what makes the wake fast. The clock buffers hold all four ck high, so every driver latch is transparent and the array shows the logic's balanced zero from release until the first data slot.

## Electrical characteristics

Supplies 1.08 to 1.32 V and 0 to 85 C: typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, 0 C with resistors and capacitors at wcs; fast is ff, 1.32 V, 85 C with them at bcs. The table below comes from the whole CI run of commit c1c1a8e, on the second clock path (a DC-coupled divider). Its unmet project rows are open in the sign-off's pending list: the spread of the lanes' high times under mismatch, the clock start at typical and slow, and the main function at ss, 1.08 V and 85 C, where the tone finds 3 slots a little more than a quarter LSB off (the output there settles through the whole slot). The crossed corners of these ranges were run once outside CI; their figures are in the design notes (doc/design.md, 'Crossed corners'), and one of them, ss at 0 C with the passives at bcs, finds a tone full scale just outside the measurement's gain window. The table's phase rows (the quadrature spacing and the lanes' high times) hold for the input clock that the pin table gives.

<!-- The table between these markers is written by doc/datasheet_table.py from a signoff run's values. -->
<!-- table start -->
Figures from the whole CI run of commit c1c1a8e. A mismatch row gives least / mean / greatest of its samples at typical. 'schematic, extracted array' means every block as its schematic with the cell array as its drawn layout's extraction.

| Parameter | Limit | tt | slow | fast | Status | Source |
|---|---|---|---|---|---|---|
| SNDR in 0 to 1 GHz, coherent full-scale tone in bin 29 of a 128-sample record (0.906 GHz), whole DAC on transistors with the extracted cell array | at least 22 dB | 27.15 | 26.65 | 27.27 | met | schematic, extracted array |
| stretch: SNDR at typical | at least 24 dB | 27.15 |  |  | met (stretch) | schematic, extracted array |
| output slots of the tone record whose level is not the sum of its two overlapping samples, whole DAC on transistors | at most 0 | 0 |  |  | met | schematic, extracted array |
| the main function at every corner | at most 0 | 0 | 0 | 0 | met | schematic, extracted array |
| model SNDR minus transistor SNDR on the same tone, model parameters from block runs at the same corner | -1.5 to 1.5 dB | -0.2125 | 0.2193 | -0.1356 | met | model against schematic, extracted array |
| worst INL of the four sub-DACs, endpoint fit, transistors, mismatch at typical, untrimmed | at most 0.25 LSB | 0.01852 / 0.02729 / 0.0553 (20 samples) |  |  | met | schematic, extracted array |
| worst DNL of the four sub-DACs, transistors, mismatch at typical, untrimmed | at most 0.25 LSB | 0.01515 / 0.01888 / 0.02785 (20 samples) |  |  | met | schematic, extracted array |
| largest deviation of a sub-DAC full-scale current from the mean of the four, transistors | at most 1 % | 2.109e-08 | 0.0003578 | 3.03e-08 | met | schematic, extracted array |
| the same in the mismatch run at typical | at most 1 % | 0.09139 / 0.228 / 0.4618 (20 samples) |  |  | met | schematic, extracted array |
| largest deviation of an adjacent quadrature phase spacing from 250 ps at the sub-DAC clock inputs, schematic | at most 5 ps | 0.1917 | 0.3215 | 0.4003 | met | schematic |
| the same in the mismatch run at typical | at most 5 ps | 0.6666 / 2.398 / 4.777 (20 samples) |  |  | met | schematic |
| time from power-down release until the output stays within half an LSB of its final value, after 200 ns of power-down from active operation with the clock running, transistors | at most 30 ns | 9.232 | 14.34 | 8.952 | met | schematic, extracted array |
| stretch: wake-up time | at most 10 ns | 9.232 | 14.34 | 8.952 | unmet (stretch) | schematic, extracted array |
| supply current in power-down, bench reference excluded, transistors | at most 20 uA |  |  | 16.22 | met | schematic, extracted array |
| supply power converting the full-scale tone, every block and the logic on transistors, bench reference excluded | at most 70 mW | 44.75 |  |  | met | schematic, extracted array |
| failed checks of the logic's self-checking bench | at most 0 | 0 |  |  | met | RTL in Icarus |
| unknown outputs after reset | at most 0 | 0 |  |  | met | RTL in Icarus |
| routing violations of the logic after the stock flow | at most 0 | 0 |  |  | met | routed logic |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | 0.0608 |  |  | met | routed logic |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.0497 |  |  | met | routed logic |
| switch gate low level above the common source of a cell carrying its current, driver transparent | at most 400 mV | 342.8 |  |  | met | schematic, extracted array |
| the same at slow | at most 465 mV |  | 457.3 |  | met | schematic, extracted array |
| the same at fast | at most 310 mV |  |  | 233.3 | met | schematic, extracted array |
| lowest gp/gn crossing on a clock edge as a fraction of the gate swing above the low level | at least 0.5 | 0.5822 | 0.5659 | 0.5741 | met | schematic, extracted array |
| transparent and power-down states whose gate levels disagree with the driver's truth table | at most 0 | 0 | 0 | 0 | met | schematic, extracted array |
| the DAC's full scale from the static sub-DAC steps (32 sample steps), within 10 % of the specified 400 mV | 360 to 440 mV | 417.3 | 430.1 | 397.8 | met | schematic, extracted array |
| the main function at ss, 1.08 V and 85 C | at most 0 |  | 3 |  | unmet | schematic, extracted array |
| time from power-down release after an unlimited sleep to the first phase edge from which the four phases run in turn, a slot apart | at most 1 ns | 1.115 | 1.487 | 0.8141 | unmet | schematic, extracted array |
| time from power-down release until the output stays within half an LSB of its final value, from the power-down operating point (an unlimited sleep) | at most 30 ns | 8.732 | 9.344 | 9.202 | met | schematic, extracted array |
| shortest high or low pulse of clk_out across power-down entry and release, at least 80 % of the 500 ps half period | at least 400 ps | 481.1 | 461.5 | 458.1 | met | logic co-simulated in Icarus (ideal output edges), clk_out unloaded |
| greatest minus least of the four lanes' high times at the sub-DAC clock inputs, schematic | at most 5 ps | 0.4313 | 0.2263 | 0.2145 | met | schematic |
| the same in the mismatch run at typical | at most 5 ps | 1.046 / 5.676 / 14.54 (20 samples) |  |  | unmet | schematic |
| largest excursion of the output from the balanced zero in the 5 ns after release from 200 ns of power-down, before any data can arrive (half an LSB) | at most 12.5 mV | 4.742 | 4.433 | 4.545 | met | schematic, extracted array |
| delay from pd rising to the delayed power-down, longer than a ck0 high phase and the clock gate's closing, short of a stopped clock's wasted power | 1 to 3 ns | 1.68 | 2.187 | 1.421 | met | schematic, extracted array |
| longest pd pulse that leaves the delayed power-down low; every shorter pulse must do so too | at least 1 ns | 1.55 | 2 | 1.35 | met | schematic, extracted array |
| mean supply current (vdda, vddd and the load's return) 5 to 15 ns after pd, the input clock stopped with ck0 high; logic leakage not included | at most 20 uA |  |  | 19.03 | met | schematic, extracted array |
| the same with ck0 low | at most 20 uA |  |  | 16.3 | met | schematic, extracted array |
| time from pd's release, the clock restarted 0.75 ns before it, until the output stays within half an LSB of the run's final level, after a power-down with the clock stopped and ck0 high | at most 30 ns | 8.233 | 10.84 | 8.456 | met | schematic, extracted array |
| the same with ck0 low | at most 30 ns | 8.233 | 10.34 | 8.205 | met | schematic, extracted array |
| shortest high or low pulse of clk_out in a run with a 1 ns pd pulse while the clock runs and a power-down with the clock stopped | at least 400 ps | 481.1 | 460.7 | 458.2 | met | logic co-simulated in Icarus (ideal output edges), clk_out unloaded |
| shortest high or low pulse of clk_out in a run whose clock stops with ck0 high before a power-down | at least 400 ps | 481.1 | 463.5 | 458.2 | met | logic co-simulated in Icarus (ideal output edges), clk_out unloaded |
| largest deviation of a sub-DAC full scale from the mean of the four in the model, its cell currents from the extracted array at the corner | at most 1 % | 0.01438 | 0.02468 | 0.005243 | met | model |
| the model's DAC full scale from its sub-DAC steps, within 10 % of the specified 400 mV | 360 to 440 mV | 411.4 | 416.1 | 392 | met | model |
<!-- table end -->

## Main curves

The curves are drawn by doc/plots.py (`make datasheet`) from the output of the same whole signoff run as the table.

![Output spectrum at typical, transistors and model](datasheet_spectrum.png)

![INL and DNL of the worst mismatch sample](datasheet_linearity.png)

![Wake after 200 ns of power-down](datasheet_wake.png)

![Phase spacing over the mismatch samples](datasheet_phases.png)

![The drawn cell array](cell_array_layout.png)

## Long spectra and burst traffic on the model

These records are too long for transistor simulation and run on the model alone, with the parameters that the tone bench's block runs gave at typical in the whole CI run of commit edd719a (`make model-spectrum` and `make model-burst` on that run's model_parameters.json). The figures come from the model.

A 4096-sample record (1.024 us) with one full-scale tone at a time, measured over 0 to 1 GHz. The ideal column is the same codes through an ideal overlapped hold, so the difference is what the modelled circuit costs.

| Tone (MHz) | SNDR (dB) | SFDR (dB) | Ideal SNDR (dB) | Code errors |
|---|---|---|---|---|
| 59.6 | 33.07 | 43.95 | 32.98 | 0 |
| 184.6 | 28.67 | 37.28 | 28.60 | 0 |
| 309.6 | 29.53 | 36.43 | 29.47 | 0 |
| 434.6 | 28.97 | 35.59 | 28.94 | 0 |
| 559.6 | 28.60 | 36.16 | 28.63 | 0 |
| 684.6 | 27.71 | 33.83 | 27.82 | 0 |
| 809.6 | 27.87 | 34.78 | 28.04 | 0 |
| 934.6 | 25.36 | 31.93 | 25.63 | 0 |

Burst traffic: four bursts of 256 random samples with 50 ns of power-down between them. The wake is the time from the release of pd to the last slot more than half an LSB from the burst's settled line, and is never earlier than the slot of the burst's first sample.

| Burst | Release (ns) | First sample (ns after release) | Wake (ns) | Code errors |
|---|---|---|---|---|
| 0 | 0.314 | 9.282 | 9.282 | 0 |
| 1 | 126.166 | 9.278 | 9.278 | 0 |
| 2 | 252.014 | 9.282 | 9.282 | 0 |
| 3 | 377.866 | 9.278 | 9.278 | 0 |

In the model the wake is the clock start, the clk_out gate's two cycles and the pipeline's refill: the bias recovers within a nanosecond of release (its block run's time constant is 0.37 ns at typical), so the first sample already lands within half an LSB. The transistor wake after 200 ns of power-down is 9.23 ns at typical and 14.34 ns at slow in the same CI run (see the table); the model leaves out the slower tail of the bias recovery that the block run's single exponential does not follow.


## Departures from the 65 nm optical-link prototype

Avelane follows the architecture of the master's thesis on a four-way time-interleaved return-to-zero current-steering DAC prototype in 65 nm SOI CMOS for a 100 Gbit Ethernet optical link: sixteen equal cells per sub-DAC with a balanced zero (section 3.1), the switch driver's crossing point and low level (section 3.3), the row-and-column thermometer encoder (section 3.4) and the 270-degree retiming of lane data (section 4.4). It departs from it where the kit or the chiplet asks.

| Prototype | Avelane | Reason |
|---|---|---|
| Four clock phases from a passive RC polyphase filter (sections 4.3 to 4.5) | a CML divide-by-two of a clock at twice the phase rate | The filter's phase spacing follows its RC product, which moves across corners; the divider's spacing is set by the input clock's half period. |
| LVDS receivers (chapter 6) and the RRC interpolator (chapter 5) | none; code arrives as 16 CMOS bits per 1 ns cycle | The chiplet's own logic supplies the samples beside the DAC. |
| 7 GS/s per DAC from four 1.75 GS/s sub-DACs (section 2.3) | 4 GS/s from four 1 GS/s sub-DACs | The 1.2 V sg13_lv devices of SG13G2 leave less speed and headroom than the 65 nm SOI devices; the logic meets timing at 1 GHz per phase at the slow corner. |
| No power-down | a power-down pin with a wake of nanoseconds | The optical I/O chiplet sleeps between bursts. |

## Estimates and what is not simulated

ngspice's devices are silent in transient, so every SNDR figure above holds no device noise. The output noise was not estimated with `.noise` either; a noise figure for this datasheet is still to be made. The clock input's jitter is not modelled. Layout parasitics are extracted for the cell array only; every other block is simulated as its schematic with estimated wire loads.
