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
| pd falls | first pulse on the third ck0 rising edge | restart at once |
| rst_n falls | falls at once | stop at once if pd is high |

Every clk_out pulse is a whole ck0 high phase, so the user's logic sees no runt pulse across power-down entry or release. In power-down the bias mirror keeps the array's reference diode on the bench reference, so vbias stays within a few millivolts of its active value, and the drivers hold vlow; this is what makes the wake fast.

## Electrical characteristics

<!-- The table between these markers is written by doc/datasheet_table.py from a signoff run's values. -->
<!-- table start -->
<!-- table end -->

## Main curves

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
