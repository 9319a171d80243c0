# Avelane design notes

Avelane converts four 4-bit samples per 1 GHz clock cycle into a 4 GS/s differential current. Four sub-DACs of sixteen equal NMOS cells each take every fourth sample. Sub-DAC k is clocked by phase k of a 1 GHz quadrature clock, holds its sample while its phase is high (500 ps) and returns to a balanced zero, eight cells to each side, while it is low. Two sub-DACs are always active, so each 250 ps slot carries x[n] + x[n-1]. That sum has its zero at 2 GHz, which takes the image of the return-to-zero hold away from the band edge. Every cell carries its current at all times, so the supply current does not depend on the data.

This page explains the circuits as they are built and where they depart from the plan. The figures quoted here come from runs on the schematic at typical unless a run is named.

## Signal path

| Block | Form | What it does |
|---|---|---|
| current_cell | xschem | 30u/0.72u source (21.6 um2, 0.85 % current sigma) under an 8u/0.13u switch pair. gp steers the current to outp, gn to outn. |
| cell_array | xschem, drawn | 64 cells as separate instances (sub-DAC k owns cells 16k to 16k+15), the reference diode as two 6u/0.72u fingers at the centre, and 36 dummies in a ring. The layout is drawn by layout/cell_array.tcl, and every whole-DAC bench simulates its capacitance extraction. |
| cell_driver | xschem | Latch transparent while cl is high, then a gate that passes the latch while ck is high and z while ck is low. Output stages pull up to vddd with PMOS and down to vlow with PMOS, strong up and weak down, so gp and gn cross in the upper part of the swing. |
| subdac_drivers | SPICE | 16 drivers, z high for cells 0 to 7 and low for 8 to 15 (the balanced zero). |
| termination | xschem | Two 50 ohm rsil resistors to vdda, 8 um wide, with their bodies on vss as the layout will have them. |

A thermometer one steers its cell to outn, so outp - outn grows with the code. Code x turns x + 8 cells to outn, and cell 15 never switches. The external load is the modulator driver, 50 ohm and 0.3 pF per side to the supply, so each side sees 25 ohm and one sample step is 12.5 mV differential.

The switch pair sits on a common source near 0.36 V at the slow corner. Body effect puts the switch threshold near 0.52 V, so the switch is 8 um wide rather than the 0.65 V of gate drive that the plan assumed. With the output as low as 0.815 V at slow, the source keeps 0.18 V above its saturation voltage and the on switch 0.27 V. No cascode fits.

## Drawn array

The array is drawn by a Magic Tcl script with the kit's device generator (layout/cell_array.tcl, `make layout`). It places a core of 8 by 8 positions: in the left half the cell in column u and row v belongs to sub-DAC (u + v) mod 4, and the right half is the left half turned through 180 degrees. Each row and each column therefore holds every sub-DAC twice, cells 2m and 2m+1 of a sub-DAC are point twins, and all four sub-DACs and the reference diode share one centroid at the array's centre. A ring of dummy sources surrounds the core. The cells-per-sub-DAC count is a parameter of the script, for the six-bit array.

```
Entries are sub-DAC:cell. d = dummy (30u/0.72u, all terminals on vss). R = reference finger
(6u/0.72u). : = centre column. Gate ports are at the top edge; the outp and outn collectors
(Metal5) lie below the bottom ring.

         d     d     d     d     d        d     d     d     d     d
row 7    d   3:62  0:14  1:30  2:46  :  3:49  2:33  1:17  0:01   d
row 6    d   2:44  3:60  0:12  1:28  :  0:03  3:51  2:35  1:19   d
row 5    d   1:26  2:42  3:58  0:10  :  1:21  0:05  3:53  2:37   d
row 4    d   0:08  1:24  2:40  3:56  R  2:39  1:23  0:07  3:55   d
row 3    d   3:54  0:06  1:22  2:38  R  3:57  2:41  1:25  0:09   d
row 2    d   2:36  3:52  0:04  1:20  :  0:11  3:59  2:43  1:27   d
row 1    d   1:18  2:34  3:50  0:02  :  1:29  0:13  3:61  2:45   d
row 0    d   0:00  1:16  2:32  3:48  :  2:47  1:31  0:15  3:63   d
         d     d     d     d     d        d     d     d     d     d
```

Each cell is its source with the switch pair above it, mirrored about the cell's axis, so outp runs on a Metal4 bus on the left of each column and outn on the mirror-image bus on the right. Each gate line is its own Metal2 track from the lowest row to the top edge, with a Metal3 stub across the whole half channel, so every gate route within a sub-DAC has the same length, and vss shields close each half channel. vbias is a Metal1 line per row joined by a Metal2 spine up the centre column, and vss is one net (a tap rail per row, the source network below and the shields), because two grounds that both tap the substrate would be shorted. The array measures 196.8 by 130.2 um. Its extraction gives 23.2 to 24.0 fF of wiring on each gate line, 278.5 fF on outp, 277.2 fF on outn and 584.3 fF on vbias (`signoff extract signoff/cell_array.toml` on the present drawing, every capacitor on the net summed; the drawing of commit 9a94d75, with TopMetal2 rail straps 1 um wider, gave 279.3, 278.1 and 584.5 fF); these replace the estimated wire loads of the schematic.

### Source network

The cells return their 16 mA through the Metal1 tap rail under each row, 0.6 um wide, which costs 4.6 ohm per column pitch at 2 mA a rail. Above each cell rail, between the two Metal4 buses of every column, a via stack runs from a widened Metal1 pad (6.2 by 1.28 um, three rows of Via1) to a Metal5 pad (4.4 by 2.2 um). A TopMetal1 strap 5.2 um wide runs down each column over its eight stacks, a TopMetal2 strap 8 um wide runs over each cell rail across the whole array and meets every column strap through TopVia2, and TopMetal2 straps 4 um wide at the left and right edges carry the two vss pins. The rail straps keep 5 um apart, the kit's space beside a TopMetal2 line wider than 5 um over a run of more than 50 um (TM2.bR). The Metal3 to Metal5 pads keep 1.2 um from the buses (see doc/failures.md). The Metal1 and Metal2 straps at the rails' ends and the Metal2 shields remain.

The source network bench (measure/source_network.py, bench `source_network` of signoff/cell_array.toml) reads the drawn GDS with KLayout, traces the vss net from its pins, and finds each cell as the source device whose gate is off vss and whose drain is a net of its own. Each rectangle of the net becomes a line of resistors along its longer side, each via cut a resistor, each cell a 0.25 mA sink spread over its source contacts and the reference diode a 100 uA sink, and the pins ideal ground; ngspice solves the operating point. The sheet and via resistances are the kit's Magic extraction deck's high-resistance set (135 mohm/sq for Metal1, 103 for Metal2 to Metal5, 21 and 15 for the top metals, 20 ohm a cut for Via1 to Via4, 4 for TopVia1 and 2.2 for TopVia2); its default set is about a fifth lower, so the figure also covers the metals' rise with temperature. The bench checks that the extracted netlist holds as many cells as the GDS it read.

| Drawing | Worst difference between two cells' sources | Sources above the pins | Reference diode above the pins |
|---|---|---|---|
| Metal1 rails, one Metal2 pin at the top of the left strap (commit 03e5767) | 33.5 mV | 57.5 to 91.0 mV | 83.6 mV |
| Top-metal straps, pins along both edges (commit 9a94d75) | 0.079 mV | 0.83 to 0.91 mV | 0.89 mV |
| The same with the TopMetal2 rail straps 8 um wide rather than 9 um (the present drawing) | 0.083 mV | 0.83 to 0.91 mV | 0.90 mV |

The first two rows come from `signoff sim signoff/cell_array.toml source_network --corner tt` with the bench of commit 833b699, the last from the CI run named in the README. The plan's own resistor model gave 24 to 74 mV for the old drawing. This network also holds the Via1 cuts through which all 16 mA reached the Metal2 pin: with them taken as shorts (a one-off run of the same script) the old drawing gives 22.9 to 58.8 mV and a spread of 35.9 mV, so the cuts lifted every source by about 33 mV and changed the spread little. At gm/Id of 9.6 /V, 0.083 mV is 0.08 % of a cell's current. The simulated benches keep vss ideal and the extraction holds capacitance only, so none of them sees this drop: `signoff sim signoff/avelane.toml static --corner tt` on the extraction of commit 9a94d75 gives the same figures as the CI run of commit d7480a1 on the old drawing: 416.66 mV of DAC full scale, and 0.044 LSB of INL, 0.023 LSB of DNL and 0.44 % of full-scale mismatch, worst of 20 mismatch samples.

### Wide-line spacing

Sign-off's DRC runs the kit's KLayout deck, which checks the spacing rules for wide lines (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) as the separation between a metal and its own wide part; that passes two wide lines that face each other, whether apart or joined into one polygon. The `wide_spacing` bench of signoff/cell_array.toml (measure/wide_spacing.py) checks those rules on the drawn GDS with the metal's edges against the wide part's edges, with the rule values read from the kit's rule file, and the project's row allows no violation.

## Clocking

| Block | Form | What it does |
|---|---|---|
| quadrature_divider | xschem | CML input buffer (2.4 mA tail, rppd loads behind a 60 ohm level-shift resistor) DC-coupled to the clock pairs of two CML latches in a divide-by-two loop. Every tail is a mirror of vtail at the cells' density: 64 fingers for the input buffer and 32 for each latch. Each latch has rppd loads behind split headers. 4.9 mA at slow and 5.8 mA at fast, 3.5 to 7.5 ns after release (phases runs); the CI run gives typical. |
| clock_buffer | xschem | CML to CMOS by an NMOS pair (eight 2u/0.2u instances a side) into a PMOS mirror, then CMOS stages of 0.2 um devices. Output ck drives 32 driver inputs and about 60 fF of line; tap has the polarity of ck and drives a kit sg13g2_buf_4 at the logic's clock pin. 1.0 mA at slow and 1.9 mA at fast; the CI run gives typical. |

One latch changes on the rising input edge and the other on the falling edge, so adjacent phases are half an input period apart plus the difference of the two latch delays. Every device on the clock path is split into separate instances, because the kit draws each instance's length with 2 nm sigma whatever its width. Phase 0 is I, phase 1 is Q, phase 2 is the inverse of I and phase 3 the inverse of Q.

### Latch choice

The first divider set each latch's current with clock devices biased near threshold, AC-coupled to its input buffer. Their current followed the input amplitude, the corner and each device's threshold, and the coupling network had to recharge after every release, so the divider started 1.8, 4.2 and 1.5 ns after release and its spacing sigma levelled off near 2 ps. The second divider stacks three levels under each latch's loads: a tail, the clock pair and the data and hold pairs. At 1.08 V that stack fits only if every level is wide and the clock pair's gates sit below the data pair's. The input buffer's loads therefore hang from a 60 ohm resistor that carries the whole tail, which puts the clock high level 0.2 V below vddd, and the data, hold and clock devices run at 20 to 40 uA/um.

The choice was made from a DC operating point of one latch with the clock held (clk_p 0.4 V above clk_n through 50 ohm) and vtail from a diode at the cells' density, every gate at or below vddd:

| Node (V) | ss, 1.08 V, 0 C | tt | ff, 1.32 V, 85 C |
|---|---|---|---|
| vtail | 0.485 | 0.433 | 0.377 |
| clock high / low (input buffer outputs) | 0.855 / 0.518 | 0.986 / 0.647 | 1.114 / 0.789 |
| latch output high / low | 1.080 / 0.684 | 1.199 / 0.810 | 1.316 / 0.946 |
| data pair source | 0.350 | 0.501 | 0.665 |
| latch tail drain | 0.193 | 0.355 | 0.532 |
| input buffer tail drain | 0.218 | 0.365 | 0.523 |
| divider current (mA) | 4.2 | 4.7 | 5.1 |

At ss the latch tail keeps 0.19 V, the clock pair 0.16 V and the data pair 0.33 V, and the highest gate is the latch output at vddd. The tails were later widened by a third, for the divider's edge once vtail had settled (doc/failures.md, 'Phase spacing flattered by the release kick'); the phases runs at slow since then show the divider dividing with 4.9 mA.

### Tail bias through power-down

vtail is vbias itself, filtered by about 250 ohm of rppd, and every tail on it is a cell-source finger (L 0.72 um) at the cells' density. vtail therefore carries no DC current, needs no diode of its own and holds its value through any sleep, because the bench reference holds vbias in power-down. In power-down the divider's headers open and pull-downs hold the clock pairs' gates low, so every tail sits in triode with no current, and on release the tails conduct at once. Leaving triode they give back about 0.3 pC, which lifts vtail by 45 to 85 mV from slow to fast, and the divider divides through it. The larger current shortens the clock's high times while it lasts, by up to 130 ps at fast. With 1 kohm of filter vtail took 15.7, 19.2 and 17.5 ns at tt, slow and fast to come within 5 mV of its final value (`signoff sim signoff/avelane.toml sleep_wake` at each corner, schematic with the extracted array); with 250 ohm it takes 9.7 ns at fast in the same bench, with the same wake. The phases bench measures from 3.5 to 7.5 ns after release, inside that recovery, so its high times are those of the first bursts after a wake, not the settled ones; the settled ones were taken from 20 ns runs of the same bench (table below). The clock path's headers load the analog power-down net with about 1 pF, so the top level drives it through a kit sg13g2_inv_8, whose edge stays under 0.1 ns.

The clock buffer's first inverter sets the high time, because amp rises slowly through the PMOS mirror and falls fast through the input pair. With four 1 um NMOS in that inverter, tuned for the first divider, the settled high time was 590 ps at typical and 636 ps at fast with the DC-coupled divider, which left clk_out low for 364 ps at fast against the project's 400 ps (stopped_clock_high at fast). Ten put the inverter's threshold lower on amp:

| High time, settled (phases bench run to 20 ns, measured from 14 ns; schematic) | tt | slow | fast |
|---|---|---|---|
| four 1 um NMOS | 589 ps (sleep_wake, last slots) | 575 ps (sleep_wake, last slots) | 629 ps |
| eight | | | 561 ps |
| ten (the design) | 542 ps | 526 ps | 539 ps |
| twelve | | | 520 ps |

In power-down each clock buffer holds amp low, so ck and tap are high. Every driver latch is then transparent and loads the logic's balanced zero, and whichever lanes are high when the divider starts present that zero rather than the last sample before power-down.

## Bias and power-down

The bench pushes 100 uA into iref. While active, iref enters an input diode and feeds two PMOS mirrors. The first (100 uA into its diode) biases vtail and the vlow follower. The second, cascoded on both its NMOS scale stage and its PMOS pair, delivers about 870 uA into a 16-finger stiffening diode on vbias beside the array's 100 uA reference diode. This gives vbias about 125 ohm, which with the cells' 14 pF of gate capacitance and 2.4 pF of cap_cmim makes a time constant of about 2 ns, so the release kick (the 64 sources leaving triode return about 0.8 pC to vbias) decays within the wake budget. The stiffening branch takes its reference from iref, never from vbias, because a branch mirrored from vbias adds no conductance. In the first landing that branch was a plain 0.3 um PMOS mirror whose drain sat at vbias, about 0.9 V below its source at fast and 0.5 V at slow, so channel-length modulation moved the cell current with supply and the full scale came out at 340 mV at slow and 456 mV at fast. The cascodes hold both mirror drains at matched voltages at every corner.

Each output side sees its rsil termination in parallel with the 50 ohm load, and rsil moves with its sheet corner (6.02 to 7.98 ohm/sq) and by 3100 ppm/K, so a cell current fixed by the bench reference leaves the full scale 12 % low to 15 % high across the crossed corners. The NMOS scale pair that sets the stiffening branch is therefore degenerated: 1.4 kohm of rppd under its input device (0.14 V at 100 uA, far above the pair's Vgs mismatch) against 400 ohm of rsil and 216 ohm of rppd under the branch's scale device. The branch current, and with it the cell current, falls as rsil rises. All-rsil degeneration overcorrects, because the load side moves half as much as rsil; the rppd shares the corner's sheet shift, which takes back part of the tracking. The static bench gives a DAC full scale of 417, 429 and 397 mV at typical, slow and fast (the CI run of commit d7480a1) and 366 to 427 mV at the five crossed corners (`signoff sim` of the static bench on the scratch crossed-corner configuration with the schematic of commit cf1bcbf; blocks as schematics, the array extracted; doc/failures.md), against the project's row of 400 mV within 10 %. What remains is the cell current's own dependence on supply, ff at 1.08 V against 1.32 V, which no resistor ratio removes.

vlow comes from a replica of the cell (source and on switch) whose common source drives an 80u/0.13u PMOS follower, decoupled by 11.25 pF of cap_cmim. It sits one threshold above the cells' common source (0.84 V at typical with the first build's 0.6 um replica switch; the present 0.55 um switch puts the driver's low level 8.2 mV lower at slow, by the driver bench) and sinks the falling gates' charge, rising about 20 mV for 100 uA. vtail is vbias through about 250 ohm of rppd (see Tail bias through power-down).

In power-down a PMOS routes iref into the array's reference diode alone, which holds vbias within 7 mV of its active value. vtail follows vbias and stays biased, but the divider's input buffer and latches draw nothing: their headers open and NMOS pull-downs hold the clock pairs' gates low. Each latch load has its own PMOS header: the one above the output that an NMOS pulls low opens in power-down, and the other stays on and holds its output at vddd, so each latch rests with one output low and one high and no path from vddd to vss. The release then starts each latch from a full imbalance rather than from its balanced point. The clock buffers hold ck and tap high, so the driver latches are transparent and show the logic's balanced zero. In each driver, series devices cut the output stages from vddd and vlow and separate NMOS clamp gp and gn to vss, so no cell conducts and vlow keeps its charge. A keeper of about 1.7 uA (a 1 uA replica and a sub-microamp pull-up) held vlow within about 12 mV of its active value through an unlimited sleep with the 0.6 um replica switch; the narrower switch moves the active value, not the keeper's, by about 8 mV. The conversion control is held in reset.

The analog blocks take their power-down from the logic's clock_run output as well as from pd, so that they stop only after the clk_out gate has closed (see below). The gate closes only while ck0 is low, though, and a link often stops its clock before it sleeps. If the input clock stops with ck0 high, clock_run stays high. The analog power-down therefore also follows pd once pd has been high for a delay D. D is longer than a ck0 high phase and the gate's closing, so a running clock still closes the gate first and no clk_out pulse is cut. Since clock_run is high whenever pd is low, the run signal is analog_run = not pd, or clock_run and not the delayed pd, made at the top level from an sg13g2_nand2_1 on clock_run and the inverted delay and an sg13g2_nand2_2 on pd. The release then passes one NAND and an sg13g2_inv_8, which drives the clock path's headers (about 1 pF), and a second sg13g2_inv_8 drives pd_n into the drivers (about 3 pF). The first form, not clock_run or pd and the delayed pd, released through the co-simulated logic and three gates, 343 ps after pd at slow (doc/failures.md).

The delay (xschem/pd_delay.sch) is a 30 fF cap_cmim ramp, precharged to vddd by a PMOS while pd is low and discharged while pd is high by an NMOS of the cells' length at 1/15 of a cell's width, whose gate is vbias. It therefore sinks about 17 uA that follow the bench reference rather than the corner, and vbias is held in power-down. An inverter near vddd/2 and two more stages square the output. When pd falls the PMOS restores the ramp (an empty one to 90 % of vddd in 0.3 to 0.8 ns, in scratch runs of the leaf), so a pd pulse shorter than D, which leaves the ramp above the threshold, is forgotten, and the delay acts on assertion only. Once the ramp is empty no current flows. A sink gated from pd itself spread D by a factor of 2.2 from slow to fast in scratch runs of the leaf alone; from vbias the spread is 1.5.

| Figure (`signoff sim signoff/avelane.toml pd_delay`, schematic) | tt | slow | fast |
|---|---|---|---|
| D, pd rising to the delayed output rising (project row: 1 to 3 ns) | 1.68 ns | 2.19 ns | 1.42 ns |
| longest pd pulse ignored, in 50 ps steps (project row: at least 1 ns) | 1.55 ns | 2.00 ns | 1.35 ns |
| delayed output falling after pd falls (masked by the AND with pd) | 362 ps | 676 ps | 225 ps |

At the crossings of the corners (`--at` on the same bench, passives as at the named corner) D is 1.49 ns at fast and 0 C, 1.30 ns at fast and 1.08 V, 1.92 ns at slow and 85 C and 2.08 ns at slow and 1.32 V, and the longest ignored pulse 1.20 to 1.95 ns. No mismatch run of the delay was made.


## Conversion control

The conversion control is synthesisable SystemVerilog on sg13g2_stdcell (rtl/conversion_control.sv). Each lane's two's-complement sample becomes offset binary and then a 16-switch thermometer from row and column terms, with code 0 giving the eight-cell balanced zero. Each lane is carried to its own phase by 270-degree hops of 750 ps that hold 4-bit data with no gates. The encoder sits in two 1 ns hops of the lane's own phase, the terms in the first and their AND-OR in the second, because even one gate level does not fit a 750 ps hop at the slow Liberty corner (see doc/failures.md).

| Lane | 4-bit hops | Terms register | Last register | Window opens |
|---|---|---|---|---|
| 0 | phase 0 at 1.0 and 2.0 ns | phase 0 at 3.0 ns | phase 0 at 4.0 ns | 5.00 ns |
| 1 | phase 3 at 0.75, phase 2 at 1.5, phase 1 at 2.25 ns | phase 1 at 3.25 ns | phase 1 at 4.25 ns | 5.25 ns |
| 2 | phase 3 at 0.75, phase 2 at 1.5 and 2.5 ns | phase 2 at 3.5 ns | phase 2 at 4.5 ns | 5.50 ns |
| 3 | phase 3 at 0.75, 1.75 and 2.75 ns | phase 3 at 3.75 ns | phase 3 at 4.75 ns | 5.75 ns |

Times count from the input register on phase 0. Reset and power-down clear every register after the input register at once, and each phase domain releases through its own two-flop synchroniser. The logic has 164 flip-flops, one latch and 306 cells after synthesis with the typical Liberty. clk_out is ck0 through a clock gate. A latch, transparent while ck0 is low and cleared while rst_n is low, holds the phase-0 domain's synchronised release, and an AND of ck0 and the latch drives clk_out. clk_out therefore starts and stops only while ck0 is low, and every pulse is a whole ck0 high phase. On entry, pd resets the logic at once, and the gate closes at the next fall of ck0, or at once if ck0 is already low; only then does clock_run fall and stop the analog clock path. If the input clock has stopped with ck0 high, clock_run stays high, and the analog stops D after pd through the delayed path instead; the clock buffers then pull ck0 low, which ends clk_out's pulse and closes the gate. On release, clock_run rises with pd's fall and the analog clock path restarts at once. The gate opens in the ck0 low phase after the second phase-0 rising edge free of reset and power-down, so the first clk_out pulse is the third ck0 pulse after release, and the irregular edges of the waking clock path stay inside the chip. Asserting rst_n closes the gate at once and may cut a clk_out pulse short, so rst_n should be held low at power-up.

| Event | clk_out | clock_run and the analog |
|---|---|---|
| pd rises, ck0 low | stays low | falls at once; the analog stops |
| pd rises, ck0 high | finishes the pulse | falls when ck0 falls |
| pd rises, input clock stopped with ck0 high | stays high until the analog stops, then falls | stays high; the analog stops D after pd through the delayed path |
| pd pulse shorter than D, clock running | as for any pd | as for any pd; the delayed path ignores the pulse |
| pd falls | first pulse on the third ck0 rising edge | rises at once; the analog restarts at once |
| rst_n falls | falls at once | falls at once if pd is high |

The gate is a kit sg13g2_dllrq_1 and sg13g2_and2_2 in synthesis, because Yosys infers no latch with an asynchronous clear. The flow times it with a setup and hold data check on the AND; in the flow run of commit ecda92e (`signoff sim signoff/avelane.toml flow`) that check ends at +0.06 ns at slow with no time borrowed by the latch.

The flow routes the netlist of the project's own synthesis (synth/conversion_control.tcl, `make logic`), and the power and wake benches simulate that same netlist as kit cells; the flow bench fails if the cells it routed differ from those of the benches' netlist.

| Port contract at the pins (flow constraints) | Value |
|---|---|
| code valid after a clk_out rising edge | from 0.35 ns |
| code held after the next clk_out rising edge | until that edge (the benches' source changes code 12.5 ps after it) |
| load on clk_out | 20 fF |
| clock_run | asynchronous, not timed (a false path), one kit NAND input as load |
| sw outputs, against the driver latch's closing edge | 0.10 ns before it (max), 0.05 ns after it (min) |

## Power-down with a stopped clock

Two benches stop the 2 GHz input and then raise pd: stopped_clock_high (benches/stopped_clock_high.sp) with ck0 high and stopped_clock_low with ck0 low. Each starts the whole DAC from power-down and reset as the chip does, converts code -8, stops the input after a rising edge with clk_p held 0.4 V above clk_n, raises pd 0.7 ns later, restarts the clock 16.55 ns after pd and releases pd 0.75 ns after that. Both share the fixture benches/stopped_clock.spice, whose clock keeps the 50 ohm and 30 ps edges of the other whole-DAC benches. Which level ck0 stops at depends on the divider's state, not on the input's held level, so the fixture samples ck0 once 0.9 ns before the stop, with an XSPICE flip-flop outside the DAC, and cancels the input period before the last when ck0 would otherwise end at the wrong level. The post step (measure/stopped_clock_post.py) fails the run if ck0 is not at the intended level when pd rises or if the input moves during the current window. It prints the mean supply current of vdda, vddd and the load's return from 5 to 15 ns after pd, the time from pd to ck0's fall (high case), the wake from the release until the output stays within half an LSB of the level over the run's last 4 ns, and the shortest clk_out pulse of the run. The logic is co-simulated, so its leakage is not in the current; the wake bench adds it to its own figure. stopped_clock_low also gives pd a 1 ns pulse at 9 ns, while clk_out runs, which is shorter than D at every corner.

| Figure (`signoff sim signoff/avelane.toml BENCH --corner C`, schematic with the extracted array) | tt | slow | fast |
|---|---|---|---|
| ck0 high: supply current 5 to 15 ns after pd (project row at fast: at most 20 uA) | 9.54 uA | 76.7 uA | 14.5 uA |
| ck0 high: pd to ck0 falling | 2.48 ns | 3.24 ns | 2.16 ns |
| ck0 high: wake after the restart (project row: at most 30 ns) | 9.19 ns | 13.3 ns | 8.64 ns |
| ck0 high: shortest clk_out pulse (project row: at least 400 ps) | 472.8 ps | 421.6 ps | 475.7 ps |
| ck0 low: supply current 5 to 15 ns after pd | 6.59 uA | 7.29 uA | 12.4 uA |
| ck0 low: wake after the restart | 9.19 ns | 12.5 ns | 9.64 ns |
| ck0 low, with the 1 ns pd pulse: shortest clk_out pulse | 458.2 ps | 421.6 ps | 471.1 ps |
| CPU time of the run, ck0 high and ck0 low | 10.5 and 12.2 min | 8.2 and 9.6 min | 10.6 and 11.5 min |

The shortest clk_out pulses are ordinary low phases of the running clock, at slow and fast before the stop or after the restart, and at typical the first low phases after the restart (the wake bench finds 424 ps at slow); no pulse is cut at entry, at the pd pulse or at release. At slow the current window still holds the end of the entry: ck0 falls 3.2 ns after pd, D and about 1 ns for the clock buffers, and the buffers whose outputs were high pull ck2 and ck3 low only 5.5 to 5.9 ns after pd (3.1 to 4 ns in the ck0-low run), each fall drawing about 1 mA as 32 driver inputs switch. The row is held at fast, where leakage is greatest, as the specification holds its power-down current.

The table above was taken on the first divider. On the DC-coupled divider the benches print the time from pd to the analog's power-down in place of ck0's fall, because the clock buffers now hold ck high in power-down. One run of stopped_clock_high at fast (`signoff sim`, before the buffer's first inverter and the divider's tails were resized) gave 18.9 uA from 5 to 15 ns after pd, the analog stopping 1.74 ns after pd, and a wake of 8.19 ns after the restart. ck0 fell 0.42 ns after the analog stopped, as the buffers' tails opened, and rose again 0.53 ns later under the buffers' hold; the logic's gate latch, transparent during that low phase, closed, so clk_out ended its pulse there and stayed low. The shortest clk_out pulse of that run, 374 ps, was an ordinary low phase after the restart, from the buffers' high time of 636 ps at fast, which the resized inverter brings to about 505 ps (doc/failures.md). The CI run gives the figures of the design as it stands (README).

## Crossed corners

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges, on the design of commit c4eeef7 (before the full-scale fix below) with the extracted array (scratch configurations that add these corners to signoff/avelane.toml and signoff/cell_array.toml; `signoff sim ... --corner NAME`). The tone was added where the static full scale moved most.

| Figure | ss, 1.08 V, 85 C | ff, 1.08 V, 85 C | ff, 1.32 V, 0 C | ss, 1.08 V, 0 C, passives bcs | ff, 1.32 V, 85 C, passives wcs |
|---|---|---|---|---|---|
| static: DAC full scale (mV; project row 360 to 440) | **451.4** | 402.0 | 381.1 | **345.1** | **484.2** |
| static: worst INL, DNL (LSB) | 0.0007, 0.0004 | 0.001, 0.0008 | 0.0002, 0.0001 | 0.003, 0.003 | 0.0007, 0.0004 |
| array alone: full scale (mA), fs mismatch | 6.66, under 0.001 % | 6.91, under 0.001 % | 8.76, under 0.001 % | 7.04, under 0.001 % | 8.74, under 0.001 % |
| phases: spacing error (ps) | 0.14 | 0.18 | 0.09 | 0.10 | 0.28 |
| phases: divider, one clock buffer (mA) | 2.00, 0.93 | 2.58, 1.16 | **3.79**, **1.69** | 2.09, 1.02 | **3.49**, **1.52** |
| driver: low level above the common source (mV) | 413 | 262 | 307 | 460 | 249 |
| driver: crossing fraction, truth errors | 0.57, 0 | 0.59, 0 | 0.57, 0 | 0.57, 0 | 0.57, 0 |
| sleep_wake: wake (ns; at most 30) | 13.3 | 10.2 | 7.1 | 15.3 | 8.4 |
| sleep_wake: first regular phase edge (ns; project goal 1) | **4.71** | **3.58** | 0.97 | **8.12** | **1.03** |
| tone, record from 9 ns in a 47 ns run: SNDR, code errors, full scale | 26.4 dB, **1**, 369 mV | | | record did not fit the run | 27.3 dB, 0, 463 mV |
| tone, record from 18 ns in a 56 ns run: SNDR, code errors, full scale | 26.5 dB, 0, 368 mV | | | 26.2 dB, **128**, **292 mV** | |

What failed, and what was done:

- The full scale followed the rsil termination, 345 to 484 mV. The bias mirror's scale pair now tracks rsil (see 'Bias and power-down'), which gives 420, 366, 406, 379 and 427 mV at these five corners in the same order as the table, all within the project's 10 % row. The full scale is not kept as a CI row at the crossed corners, because the passive crossings are no corner of the configuration; the table's figures were made once, with `signoff sim` on the same scratch configuration.
- The tone at ss and 85 C had one code error, 0.25 LSB off in the record's sixth slot at 15.3 ns: the divider starts 4.7 ns after release there, and the record began before the wake had settled. The record now starts at 18 ns and the run lasts 53 ns; the project row function_hot keeps this case in CI (the tone at the slow corner at 85 C).
- At ss with the passives at bcs the divider starts 8.1 ns after release, so the 47 ns tone run could not hold the record; in the longer run the output converts (26.2 dB) but its full scale is 292 mV, 27 % low, which is outside the measurement's 20 % gain window, so every slot counts as a code error. The static full scale there was 345 mV; the rest is the dynamic loss at ss (340 against 398 mV at the locked slow corner before the full-scale tracking), whose cause in the switching is not found yet. With the full-scale tracking the static full scale there is 379 mV and the tone finds 319.7 mV, still 0.1 % outside the window (tone at that corner on commit cf1bcbf's design, outside CI). This case is listed in signoff/pending.
- The divider's start after an unlimited sleep is slower at ss and 85 C (4.7 ns) and at ss with bcs passives (8.1 ns) than at the locked slow corner (3.9 ns); it stays pending with the clock_start row.
- On the second clock path (commit 80ce1b4, `signoff sim` of sleep_wake with `--at temp=85` at slow, and at a scratch corner ss, 1.08 V, 0 C with the passives at bcs) regular phases start 1.53 ns after release at ss and 85 C and 1.46 ns at ss with bcs passives, against 1.49 ns at the locked slow corner; the wakes are 11.13 and 8.57 ns, and vtail comes within 5 mV of its final value after 16.99 and 4.49 ns. Both starts stay over the 1 ns of the clock_start row, pending with it.
- The divider and clock buffers draw up to 3.79 and 1.69 mA at ff, 1.32 V and 0 C, over the plan's 3 and 1.5 mA.

## Real-number model

The model (model/, SystemVerilog with real numbers, run in Icarus) is built from the same blocks as the chip and runs the conversion control RTL itself, so codes reach it as they reach the transistors. Its equations:

| Block | File | Equation |
|---|---|---|
| phases | model/phase_clock.sv | ck_k rises at t0 + phase_rise_k + n x 1 ns and falls at t0 + phase_fall_k + n x 1 ns, t0 = release + clock_start |
| cells and drivers | model/subdac.sv | cell k carries I_k x b(t), b(t) = 1 - (1 - bias_start_fraction) exp(-(t - release) / bias_tau); the driver latch follows sw while ck_(k+2) is high; while ck_k is high the cells follow the latch, and while it is low they return to the balanced zero |
| switched pulse | model/subdac.sv | each moved cell ramps over edge / 0.8 centred on_delay after ck's rise or off_delay after its fall, with glitch charge per moved cell and feedthrough charge per clock edge on the same centre |
| output | model/output_load.sv | per side R = termination parallel 50 ohm and C = output capacitance + 0.3 pF; v_side = vdd - R I_side through the pole, integrated exactly per step; vdiff = v_outp - v_outn |

Its parameters come from block runs at the corner that signoff sets, in the same command as the model (measure/model_blocks.py): a DC run of the bias mirror with the extracted array and the termination gives each of the 64 cell currents, the termination's resistance and, from an AC run, each side's capacitance; one sub-DAC's drivers clocked by two clock buffers give the switched cell's delays, edge, glitch and feedthrough (the cell current is deconvolved from vdiff through the model's own pole); the divider and the four clock buffers released from power-down give the phase edges and the clock start; the bias mirror with its array released from power-down gives the recovery of the cell current. The tone bench runs these and the model on the transistor tone's stimulus and prints model_sndr_db and model_error_db beside the transistor SNDR; the model bench prints the model's full scale per sub-DAC, from which the project's rows model_fs_match and model_full_scale are judged. The planted cell-sizing fault reaches the model through the extracted array's cell currents.

Long records run on the model alone as make targets: `make model-spectrum PARAMETERS=FILE` (4096-sample records, one tone at a time across the band) and `make model-burst PARAMETERS=FILE` (four bursts of 256 samples with 50 ns of power-down between them). FILE is the model_parameters.json that the model or tone bench leaves in its run folder. Their results from the parameters of `signoff sim signoff/avelane.toml model --corner tt` are in the datasheet.

## Departures from the plan

| Plan | Built | Reason |
|---|---|---|
| Pipeline refills in 4 ns | 5 cycles from input register to window | The encoder needs two same-phase hops to meet setup at the slow corner. |
| Tone record after 8 ns of settling | from 18 ns, and never before the eighth slot after sample 0; the run starts in power-down and reset, both released at 0.3 ns, and lasts 56 ns | The longer pipeline and the clock gate hold the balanced zero until about 10 ns at typical, and at the crossed corners the divider starts up to 8 ns after release and the output settles by 15.3 ns. No bench starts a latch or the divider with `.ic`. |
| Wake bench: 8 ns active, 200 ns of power-down, 32 ns | two benches. `wake` starts in power-down and reset, releases reset at 0.5 ns and power-down at 1 ns, holds power-down from 20 ns to 220 ns and runs 32 ns past the release. `sleep_wake` starts from the power-down operating point and runs 36 ns past its release | The two run side by side. The active part before power-down is long enough for a settled level after a start from power-down, and 32 ns after release lets any wake up to the 30 ns limit print its figure. The final level of `sleep_wake` is the last 4 ns of the run, which must also show no drift. |
| Power-down current from the wake run | the wake run's supply current plus the logic's leakage from its gate netlist at the same corner (benches/logic_leakage.sp), both in the one command bench `wake` | The wake run co-simulates the logic, which draws no supply current there. |
| Power bench: 8 ns | 13 ns, record from 9.75 ns | The logic's gate netlist leaves reset later than the ideal model, and the run starts in power-down. |
| Analog power-down from pd | from the logic's clock_run, or from pd held for the delay D | clk_out must not be cut short by power-down, and a stopped clock must not leave the analog on. |
| Switch gate drive about 0.65 V | about 0.52 V threshold with body effect | 8 um switches keep the on switch in saturation at slow. |
| Divider at most 3 mA, each clock buffer at most 1.5 mA | 3.5 mA and 1.64 mA at fast (2.9 and 1.24 mA at typical) | The sizing for phase mismatch needs the current; the typical figures stay within the plan's power table. |
| At most 24 devices per driver | 28 transistors | The local clock complements, the latch, the zero gate and the power-down cut-offs and clamps need them. |

## Simulation cost

A whole-DAC transient costs about 30 ms of CPU per Newton iteration, nearly all of it device evaluation, so the 53 ns tone run takes about 28 minutes at typical in a loaded CI run (the CI run of commit d7480a1). The KLU solver is used in every run. ngspice tightens the truncation-error tolerance of any circuit with XSPICE devices, and the configuration restores the usual value (xtrtol=7), which cuts the time points of a clocked run by about 40 %.

## CI time

A whole CI run is about its CPU total over the cores, since signoff runs every bench, corner, mismatch sample and planted fault as its own process. The budget is 300 CPU-minutes and the goal 240. Each bench's CPU comes from single `signoff sim` runs with `-j 1` on this machine while other work loaded it, so single figures scatter by about 10 %; the table names the run behind each. Benches whose circuit changed since their figure was taken (wake, sleep_wake, stopped-clock, tone) were not measured again alone.

| Bench | Runs in a whole run | CPU per run (min) | Total (min) | Per-run figure from |
|---|---|---|---|---|
| static | 26: three corners, 20 samples, the cell-sizing fault at three corners | 1.6 at typical, 2.5 at slow, 1.3 at fast | 42 | single runs of commit e62f6e1 on a loaded machine (below) |
| phases | 26: three corners, 20 samples, the clock-buffer fault at three corners | 2.1 at typical with the 10 ps step; slow and fast counted at 1.8 | 54 | typical measured on commit a80f1fd's schematic; slow and fast scaled from their 5 ps ratio to typical |
| tone | 4: three corners and the crossed row at ss and 85 C | 20.1 at typical, 17.0 at slow, 15.3 at the crossed row | 72 | runs of commit 5d55719 (fast counted at typical's figure) |
| model | 6: three corners, the cell-sizing fault at three corners | 1.9 | 11 | commit 03e5767 |
| wake | 3 | 34.0 at slow, 35.3 at fast, 33.5 at typical | 103 | the wake cuts below, on commit e62f6e1's circuit |
| sleep_wake | 3 | 9.6 | 29 | commit 03e5767 at slow |
| stopped_clock_high, stopped_clock_low | 3 each | 8.2 to 12.2 | 63 | runs on the first divider (section 'Power-down with a stopped clock') |
| pd_delay | 3 | under 0.5 | 1.5 | its configuration note |
| power | 1, at typical | 10.7 | 11 | commit d414ca5 |
| driver | 3 | 3.2 | 10 | commit 03e5767 at slow |
| array and source_network (cell_array) | 20 samples and one network | 0.1 | 2 | commit 03e5767 |
| logic, flow | 2 and 1 | 0.04 and 6.3 | 6 | commit 03e5767 |
| Sum | | | 405 | |

The build, the unit tests and the array's DRC, LVS and extraction come on top; the README gives the CPU of the whole CI run.

The whole CI run of commit edd719a took 455 CPU-minutes (user and system time of `.ci/run` under /usr/bin/time) and 65 minutes of wall time on 8 cores, of which the DAC's spec check took 57 minutes; the run of commit 404e117, with the same benches, took 527 CPU-minutes and 77 minutes on the same machine, so whole runs scatter by about 15 %. The table above, from single runs, undercounts: in a CI run eight runs share the cores, and each runs slower than alone (the wake at fast took 35.8 minutes in the run of edd719a and 41.9 in that of 404e117, against 35.3 alone). The minutes each bench's runs took in the CI run of edd719a, from the first to the last file written in each run folder, are below; they add up to 443, close to the measured CPU, since each run is one single-threaded ngspice. The flow's row is its wall time: it runs on several threads, and its folder holds copied files with old times, which a first count took for its start. A planted fault's row gives the wall time of its three corners together.

| Bench | Runs | Minutes in the CI run | Longest run |
|---|---|---|---|
| wake | 3 | 104.1 | 35.8 |
| tone | 4 | 87.7 | 23.9 |
| phases | 23, and the clock-buffer fault | 50.2, and 4.9 | 2.5 |
| static | 23, and the cell-sizing fault | 45.5, and 3.9 | 2.6 |
| stopped_clock_low | 3 | 38.6 | 14.1 |
| sleep_wake | 3 | 36.4 | 13.1 |
| stopped_clock_high | 3 | 33.3 | 11.7 |
| flow | 1 | 3.8 (wall) | 3.8 |
| power | 1 | 14.0 | 14.0 |
| driver | 3 | 9.6 | 3.4 |
| model | 3, and the cell-sizing fault | 5.4, and 4.4 | 2.0 |
| pd_delay | 3 | 1.0 | 0.3 |

The power bench's run now ends at 14 ns and took 15.0 CPU-minutes alone at typical. The sum is over the budget of 300 CPU-minutes. The largest parts are the wake (103), the tone (72), the stopped-clock benches (63) and the phases with their samples and fault (54).

The cuts kept, each checked at one corner against the run before it:

- Tone: no 5 ps cap on the time step, which had held 9,300 of the run's 13,400 time points at the cap. At slow the run fell from 26.2 to 17.0 CPU-minutes and from 13,407 to 5,927 time points; the SNDR went from 26.53 to 26.44 dB, the code errors stayed 0 and the full scale went from 365.4 to 365.6 mV. The two waveforms differ by 2.1 mV rms, most of it a 4 ps shift of the output against clk_out, which moves the delay search's pick from 340 to 330 ps. At typical the uncapped run took 20.1 CPU-minutes with its block runs and gave 27.01 dB, no code error and a model error of -0.02 dB, against 27.03 dB, none and -0.05 dB with the cap in the CI run of commit d7480a1.
- Tone: the model's block runs and the model itself only where a row reads the model's figures. The crossed row at ss and 85 C reads code errors alone, so that run skips them: with the uncapped step it took 15.3 CPU-minutes and gave 26.43 dB, no code error and 342.0 mV. At slow the four block runs took 1.3 CPU-minutes. The crossed run before the cuts was not measured here; the table counts it at the slow run's 26.2.
- Power: no 5 ps cap on the time step. At typical the run fell from 22.8 CPU-minutes (the loaded CI run of commit d7480a1) to 10.7, with 40.18 mW against 40.12 mW and no code error.
- Wake: the power-down current is the time-weighted mean of the supply current, the trapezoidal integral over the run's own time points divided by the 100 ns window. The old mean of samples on a fixed 50 ps grid put ten samples at the same phases of every clock period. In the present design they fell in the negative lobes of the clock's edge currents and gave 0.22 uA at slow, where the time-weighted mean of the same run is 1.24 uA. At fast the two agree within 0.3 % (10.64 and 10.67 uA), and in `signoff sim signoff/avelane.toml stopped_clock_high --corner fast`, whose input is still, within 0.02 % (18.807 and 18.804 uA). The stopped-clock benches use the same mean.
- Wake: from 30 ns to 218 ns, inside the power-down, the clock comes from a B source with the same 30 ps edges through the same 50 ohm, so that its edges set no breakpoints; the entry and the release keep the pulse source. At slow the power-down (20 to 220 ns) took 5,700 time points instead of 11,205, and the wake deck fell from 38.3 and 39.4 CPU-minutes (the old deck run twice) to 32.8. The wake, clock start, settled level, glitch and clk_out pulse stayed within 0.001 ns, 0.5 ps, 0.001 mV, 0.001 mV and 0.7 ps at slow and at fast. The DAC's power-down current moved from 1.24 to 1.34 uA at slow and from 10.67 to 10.68 uA at fast, where the row reads it. At slow its mean of about 1.3 uA sits under edge currents of up to 18 uA, so where the steps fall across the edges moves the time-weighted mean: the eight step patterns tried gave 1.24 to 1.51 uA. At fast the leakage dominates and the DAC's current plus the logic's went from 16.16 to 16.17 uA.
- Wake: the logic's leakage run steps at most 20 ps instead of 10 ps and took 2.9 instead of 4.4 CPU-minutes at slow. Its current still decays through the 7 to 9 ns window, so the mean depends a little on the step: 0.1244, 0.1233, 0.1217 and 0.1179 uA at slow with 5, 10, 20 and 50 ps, and 5.491 and 5.485 uA at fast with 10 and 20 ps.

With both cuts a wake run at slow took 35.7 CPU-minutes against 42.7 and 43.8 for the old decks, both measured by timing ngspice on the decks that `signoff sim signoff/avelane.toml wake --corner slow` composes, on this machine while other work loaded it. Whole `signoff sim signoff/avelane.toml wake --corner NAME --samples 0 -j 1` runs of commit da5d29a, timed with /usr/bin/time, took 34.0 CPU-minutes at slow, 35.3 at fast and 33.5 at typical, with the figures above at slow and fast. That misses the aim of 25 CPU-minutes. In the old deck the first 20 ns took 6.0 CPU-minutes with loading and the operating point, the power-down 23 and the 32 ns after the release 9 to 10 (runs stopped at 20 and 220 ns). The power-down took 33,474 Newton iterations of about 41 ms, three for each of its time points; in the two active parts the median step is 10.5 ps and the 50 ps cap binds at 2 of their 4,605 points.

- Phases: a 10 ps print step in place of 5 ps, which ngspice also takes as the largest time step. At typical on the present clock path (commit a80f1fd's schematic, one run of each beside the other on a loaded machine) the run fell from 206.5 to 128.6 CPU-seconds; the worst spacing error went from 0.1915 to 0.1920 ps, the divider's share from 0.077 to 0.079 ps, lane 0's high time from 505.57 to 505.52 ps and the spread of the high times from 0.403 to 0.431 ps.

Tried and not kept:

- Wake: a larger cap on the step. With the pulse clock and a 100 ps cap the run took 36.5 CPU-minutes against 38.3 and 39.4, with 15,045 time points against 15,881. With the B-source clock, caps of 25, 35 and 100 ps took 35.6, 32.2 and 35.2 CPU-minutes against 32.8 at 50 ps, since the larger steps were rejected more often. The wake figures stayed within 0.3 mV and 0.7 ps. The DAC's power-down current at slow was 1.30 uA with the pulse clock and 1.32, 1.34 and 1.36 uA with the B source at 25, 35 and 100 ps.
- Wake: breakpoints at the start of each clock edge only, from a separate PWL source, with the wave from the B source. Rejected time points rose from 822 to 3,077, the Newton iterations stayed at 56,000, and the run took 37.1 CPU-minutes with a 50 ps cap and with a 100 ps cap; the DAC's power-down current at slow was 1.47 and 1.51 uA.
- Wake: a shorter active part before the power-down. After the first release the last slot more than half an LSB from the final level comes at 10.3 ns, and the level over 14 to 18 ns is 0.07 mV from that over 16 to 20 ns. Entering power-down at 18 ns would save about 180 of the first part's 1,760 time points, under half a CPU-minute, so the entry stays at 20 ns.
- Wake: the run ends 32 ns after the release so that a wake up to the 30 ns limit prints its figure; the wake at slow is 14.8 ns. The deck saves 11 vectors, all of them used.
- Static sweep: raising the iteration limit of a DC point (itl2) and device bypass left the sweep's 4,128 Newton iterations at slow about the same (4,436 and 4,128) and its CPU within the scatter; each of the 64 points needs about 65 iterations of 25 ms.
- Static sweep as a stepped transient. Each of the 64 steps was held for 10 ns behind 50 ps data edges, from sources whose codes move linearly between whole steps; the time step had no error control (trtol=1000), so it grew from 0.5 ns after each edge to 5 ns, and each level was read at the last point of its hold. The levels agreed with the DC sweep within 7 uV (2 uV at slow) and the figures as in the table below, but the runs were not cheaper where most of them run. At slow a run fell from 4,361 to 2,252 Newton iterations and from 147.9 to 93.6 CPU-seconds; at typical it rose from 2,466 to 2,901 iterations and from 93.4 to 115.1 CPU-seconds, and at fast from 2,066 to 2,692 and from 80.4 to 104.7. With 22 of the bench's 26 runs at typical, the CI total would grow. At slow most of a DC point's iterations go to the nodes between the stacked transistors of the flipped driver's clocked inverter, whose levels leakage sets and which Newton, with no voltage limiting in the PSP model, crosses a thermal voltage or so at a time; the transient leaves them on their capacitance. At typical a flip costs 29 iterations in a bench of one driver and about 35 in the whole DAC, and the transient's settling after each edge costs more than that. Holds of 5 to 20 ns and steps of up to 10 ns did no better at typical: the first 17 steps took 950 to 1,206 iterations, against 966 in the DC sweep.
- Static sweep with sources that move linearly between whole steps, in the DC sweep itself. At whole steps they equal the hard thresholds, and the first 17 points at slow took the same 1,513 iterations; sweeping in half and quarter steps, so that Newton starts closer, took 1,893 and 2,031.
- Static sweep with a shunt resistance from every node to ground (rshunt). At slow 100 Mohm cut the sweep to 1,616 iterations (66 CPU-seconds), but the current it draws from the bias mirror lowered the DAC full scale by 0.86 mV; 1 Gohm lowered it by 0.08 mV and left 3,145 iterations. In a bench of one driver at typical it saved nothing.
- Static sweep with looser Newton tolerances (reltol 0.01, abstol 1 nA, vntol 1 mV) or a larger gmin: a flip in a bench of one driver at slow still took 38 to 39 iterations.
- The array bench needed no cut: a sample takes 6 to 8 CPU-seconds, extraction included.

The transient's figures beside the DC sweep's, from `signoff sim signoff/avelane.toml static --corner slow` and `--corner fast` with `--samples 0` and `--corner tt --samples 2` (commit e62f6e1, and the same runs with the transient deck, which was not committed). The CPU figures above come from the decks of these runs rerun side by side on the loaded machine.

| Corner | Sweep | INL (LSB) | DNL (LSB) | Full-scale mismatch (%) | Mean sub-DAC full scale (mV) | DAC full scale (mV) |
|---|---|---|---|---|---|---|
| slow | DC | 0.00038 | 0.00020 | 0.00005 | 201.155 | 429.131 |
| slow | transient | 0.00048 | 0.00030 | 0.00069 | 201.154 | 429.128 |
| typical | DC | 0.00032 | 0.00016 | 0.00000 | 195.309 | 416.659 |
| typical | transient | 0.00032 | 0.00016 | 0.00152 | 195.313 | 416.667 |
| typical, sample 1 | DC | 0.02701 | 0.01682 | 0.1550 | 196.223 | 418.610 |
| typical, sample 1 | transient | 0.02697 | 0.01681 | 0.1549 | 196.223 | 418.610 |
| typical, sample 2 | DC | 0.03325 | 0.01821 | 0.1247 | 200.277 | 427.257 |
| typical, sample 2 | transient | 0.03325 | 0.01821 | 0.1242 | 200.278 | 427.260 |
| fast | DC | 0.00034 | 0.00017 | 0.00000 | 186.282 | 397.402 |
| fast | transient | 0.00036 | 0.00034 | 0.00268 | 186.288 | 397.415 |
