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
| clk_p, clk_n | input | 2 GHz differential clock, CML levels about vdd - 0.25 V common mode, 0.4 V differential swing |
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

Every clk_out pulse is a whole ck0 high phase, so the user's logic sees no runt pulse across power-down entry or release. In power-down the bias mirror keeps the array's reference diode on the bench reference, so vbias stays within a few millivolts of its active value, the divider's tail bias follows vbias, and the drivers hold vlow; this is what makes the wake fast. The clock buffers hold all four ck high, so every driver latch is transparent and the array shows the logic's balanced zero from release until the first data slot.

## Electrical characteristics

Supplies 1.08 to 1.32 V and 0 to 85 C: typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, 0 C with resistors and capacitors at wcs; fast is ff, 1.32 V, 85 C with them at bcs. The table below is still that of the first build's CI run, named in it, with the first clock path; the second clock path (a DC-coupled divider) changed the phase, wake and power figures, and a whole run of it had not finished when this was written. The README gives the second clock path's figures from its runs, among them a worst phase spacing of 4.78 ps over 20 samples, the spread of the lanes' high times under mismatch (14.5 ps against the project's 5 ps) and the clock start at typical and slow (1.11 and 1.49 ns against the project's 1 ns), which are unmet. The crossed corners of these ranges were run once outside CI; their figures are in the design notes (doc/design.md, 'Crossed corners'), and one of them, ss at 0 C with the passives at bcs, finds a tone full scale just outside the measurement's gain window.

<!-- The table between these markers is written by doc/datasheet_table.py from a signoff run's values. -->
<!-- table start -->
Figures from the whole signoff run of commit d7480a1 on a clean clone (.ci/run). A mismatch row gives least / mean / greatest of its samples at typical. 'schematic, extracted array' means every block as its schematic with the cell array as its drawn layout's extraction.

| Parameter | Limit | tt | slow | fast | Status | Source |
|---|---|---|---|---|---|---|
| SNDR in 0 to 1 GHz, coherent full-scale tone in bin 29 of a 128-sample record (0.906 GHz), whole DAC on transistors with the extracted cell array | at least 22 dB | 27.03 | 26.53 | 27.2 | met | schematic, extracted array |
| stretch: SNDR at typical | at least 24 dB | 27.03 |  |  | met (stretch) | schematic, extracted array |
| output slots of the tone record whose level is not the sum of its two overlapping samples, whole DAC on transistors | at most 0 | 0 |  |  | met | schematic, extracted array |
| the main function at every corner | at most 0 | 0 | 0 | 0 | met | schematic, extracted array |
| model SNDR minus transistor SNDR on the same tone, model parameters from block runs at the same corner | -1.5 to 1.5 dB | -0.04673 | 0.1775 | -0.09826 | met | model against schematic, extracted array |
| worst INL of the four sub-DACs, endpoint fit, transistors, mismatch at typical, untrimmed | at most 0.25 LSB | 0.01561 / 0.03101 / 0.04404 (20 samples) |  |  | met | schematic, extracted array |
| worst DNL of the four sub-DACs, transistors, mismatch at typical, untrimmed | at most 0.25 LSB | 0.01319 / 0.01808 / 0.02286 (20 samples) |  |  | met | schematic, extracted array |
| largest deviation of a sub-DAC full-scale current from the mean of the four, transistors | at most 1 % | 2.163e-08 | 4.519e-05 | 3.879e-08 | met | schematic, extracted array |
| the same in the mismatch run at typical | at most 1 % | 0.08738 / 0.2253 / 0.4434 (20 samples) |  |  | met | schematic, extracted array |
| largest deviation of an adjacent quadrature phase spacing from 250 ps at the sub-DAC clock inputs, schematic | at most 5 ps | 0.09351 | 0.2784 | 0.205 | met | schematic |
| the same in the mismatch run at typical | at most 5 ps | 1.001 / 2.812 / 5.003 (20 samples) |  |  | unmet | schematic |
| time from power-down release until the output stays within half an LSB of its final value, after 200 ns of power-down from active operation with the clock running, transistors | at most 30 ns | 9.689 | 15.79 | 9.144 | met | schematic, extracted array |
| stretch: wake-up time | at most 10 ns | 9.689 | 15.79 | 9.144 | unmet (stretch) | schematic, extracted array |
| supply current in power-down, bench reference excluded, transistors | at most 20 uA |  |  | 14.35 | met | schematic, extracted array |
| supply power converting the full-scale tone, every block and the logic on transistors, bench reference excluded | at most 70 mW | 40.12 |  |  | met | schematic, extracted array |
| failed checks of the logic's self-checking bench | at most 0 | 0 |  |  | met | RTL in Icarus |
| unknown outputs after reset | at most 0 | 0 |  |  | met | RTL in Icarus |
| routing violations of the logic after the stock flow | at most 0 | 0 |  |  | met | routed logic |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | 0.0608 |  |  | met | routed logic |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.0497 |  |  | met | routed logic |
| switch gate low level above the common source of a cell carrying its current, driver transparent | at most 400 mV | 354.9 |  |  | met | schematic, extracted array |
| the same at slow | at most 465 mV |  | 464.9 |  | met | schematic, extracted array |
| the same at fast | at most 310 mV |  |  | 246.4 | met | schematic, extracted array |
| lowest gp/gn crossing on a clock edge as a fraction of the gate swing above the low level | at least 0.5 | 0.5805 | 0.5669 | 0.5719 | met | schematic, extracted array |
| transparent and power-down states whose gate levels disagree with the driver's truth table | at most 0 | 0 | 0 | 0 | met | schematic, extracted array |
| the DAC's full scale from the static sub-DAC steps (32 sample steps), within 10 % of the specified 400 mV | 360 to 440 mV | 416.7 | 429.1 | 397.4 | met | schematic, extracted array |
| the main function at ss, 1.08 V and 85 C | at most 0 |  | 0 |  | met | schematic, extracted array |
| time from power-down release after an unlimited sleep to the first phase edge from which the four phases run in turn, a slot apart | at most 1 ns | 1.802 | 4.159 | 1.495 | unmet | schematic, extracted array |
| time from power-down release until the output stays within half an LSB of its final value, from the power-down operating point (an unlimited sleep) | at most 30 ns | 7.688 | 11.79 | 7.392 | met | schematic, extracted array |
| shortest high or low pulse of clk_out across power-down entry and release, at least 80 % of the 500 ps half period | at least 400 ps | 472.4 | 424 | 471.5 | met | schematic, extracted array |
| largest deviation of a sub-DAC full scale from the mean of the four in the model, its cell currents from the extracted array at the corner | at most 1 % | 0.004955 | 0.04367 | 0.008222 | met | model |
| the model's DAC full scale from its sub-DAC steps, within 10 % of the specified 400 mV | 360 to 440 mV | 412.2 | 422.2 | 393 | met | model |
<!-- table end -->

## Main curves

The curves are drawn by doc/plots.py (`make datasheet`) from the output of the same whole signoff run as the table.

![Output spectrum at typical, transistors and model](datasheet_spectrum.png)

![INL and DNL of the worst mismatch sample](datasheet_linearity.png)

![Wake after 200 ns of power-down](datasheet_wake.png)

![Phase spacing over the mismatch samples](datasheet_phases.png)

![The drawn cell array](cell_array_layout.png)

## Long spectra and burst traffic on the model

These records are too long for transistor simulation and run on the model alone, with the parameters that the tone bench's block runs gave at typical in the whole signoff run of commit d7480a1 (`make model-spectrum` and `make model-burst` on that run's model_parameters.json). The figures come from the model.

A 4096-sample record (1.024 us) with one full-scale tone at a time, measured over 0 to 1 GHz. The ideal column is the same codes through an ideal overlapped hold, so the difference is what the modelled circuit costs.

| Tone (MHz) | SNDR (dB) | SFDR (dB) | Ideal SNDR (dB) | Code errors |
|---|---|---|---|---|
| 59.6 | 33.28 | 43.98 | 32.98 | 0 |
| 184.6 | 28.82 | 37.23 | 28.60 | 0 |
| 309.6 | 29.57 | 36.28 | 29.47 | 0 |
| 434.6 | 28.94 | 35.58 | 28.94 | 0 |
| 559.6 | 28.41 | 35.79 | 28.63 | 0 |
| 684.6 | 27.43 | 33.47 | 27.82 | 0 |
| 809.6 | 27.71 | 34.66 | 28.04 | 0 |
| 934.6 | 25.25 | 31.67 | 25.63 | 0 |

Burst traffic: four bursts of 256 random samples with 50 ns of power-down between them. The wake is the time from the release of pd to the last slot more than half an LSB from the burst's settled line, and is never earlier than the slot of the burst's first sample.

| Burst | Release (ns) | First sample (ns after release) | Wake (ns) | Code errors |
|---|---|---|---|---|
| 0 | 0.314 | 9.246 | 9.246 | 0 |
| 1 | 126.130 | 9.241 | 9.241 | 0 |
| 2 | 251.946 | 9.242 | 9.242 | 0 |
| 3 | 377.758 | 9.241 | 9.241 | 0 |

In the model the wake is the clock start, the clk_out gate's two cycles and the pipeline's refill: the bias recovers within a nanosecond of release (its block run's time constant is 0.36 ns at typical), so the first sample already lands within half an LSB. The transistor wake at typical is longer (see the table), because the model leaves out the slower tail of the bias recovery that the block run's single exponential does not follow.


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
