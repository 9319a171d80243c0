# Design failures

Each entry is a failure met while building Avelane, with its cause and the fix that the design now carries.

## Conversion control missed setup at the slow corner

The first flow run routed cleanly but ended at -0.23 ns of setup slack at the slow corner (1.08 V, 125 C, 5% derate). Lane 1 had its thermometer encoder in the 750 ps hop from phase 2 to phase 1. Clock-to-output (0.38 ns), two gate levels (0.37 ns) and setup (0.20 ns) do not fit in 750 ps, and even one gate level in such a hop left -0.06 ns. The encoder is now split into a terms register and an AND-OR register, each in a 1 ns same-phase hop, and the 750 ps hops carry 4-bit data with no gates. Every lane gained two cycles of latency and 52 flip-flops were added. The flow now ends at +0.063 ns setup and +0.098 ns hold.

## No clock tree for phase 0

With clk_out passed straight from ck0, the resizer's port buffer on clk_out sat on the ck0 net and the tree builder built no tree for ck0. The flow now disconnects that buffer before the tree is built and joins it to the lightest ck0 leaf afterwards, so clk_out leaves with about the delay of the registers that capture code.

## Co-simulated logic hung ngspice

A d_cosim port of 65 bits made ngspice spin without end, because the Icarus shim packs each port into one 32-bit word. The co-simulation wrapper uses ports of at most 16 bits. A second Icarus instance in one deck also fails, so the bench pattern source runs in Verilator.

## Whole-DAC transient too slow

The first whole-DAC run took 38 s of CPU per simulated nanosecond, which would put the 41 ns tone run near 26 minutes. The KLU solver and the default relative tolerance cut that by about 40%.

## Divider did not divide in the whole DAC

The first whole-DAC tone run held ck0 high for all 41 ns, and the output stayed at zero. The divider had been sized against a bench tail reference of 10u/0.13u at 100 uA (0.505 V), while the bias mirror's first vtail diode was 0.5 um long and gave 0.443 V. At that bias the latch tails carried too little current to regenerate, and both outputs of each latch settled near vddd. The bias mirror's vtail diode now has the divider's length, which gives 0.52 V, and the divider toggles from its start state in the whole DAC. The divider still depends strongly on its tail bias, which a corner or mismatch run of the bias and divider together should cover.

## Tone record misread as a swapped sign

The first tone run converted correctly but reported 128 code errors and a negative full scale. The measurement looked for the middle of each slot within 100 ps of the phase edge at the clock buffer, while the driver and switch put it about 320 ps after that edge, so it read the neighbouring slot. It also counted the pipeline from the wrong edge, because clk_out is high at the operating point and the bench source takes that as its first edge. The search now covers up to 495 ps, which is still far from the 16 ns shift that would turn the tone's sign, and the latency counts five cycles from the first rising crossing of phase 0. The same run also showed the output at zero until about 8 ns, because the longer pipeline had not yet filled, so the record now starts at 9 ns.

## Wake run too long

The first wake run (a start in power-down, 200 ns of power-down with the 2 GHz clock running, and release) did not finish in 30 minutes of CPU at typical. In power-down every edge of the input clock still costs about a dozen time points of the whole DAC, and ngspice tightens its truncation-error tolerance for circuits with XSPICE devices. Restoring the usual tolerance (xtrtol=7) cut the power-down part by 40 %. The run is now split in two benches that run side by side: `wake` (247 ns, about 18 CPU-minutes at typical and slow) and `sleep_wake` (37 ns from the power-down operating point, about 5 to 12 CPU-minutes).

## Clock phase spacing under mismatch

The phases run meets the 5 ps spacing at all three corners on the nominal schematic (0.09 ps at typical), but the 20-sample mismatch run at typical gives a worst spacing error of 9.2 ps, with six samples over 5 ps. Runs with one block mismatched at a time put the divider at 1.1 to 1.9 ps of spacing sigma, led by its clock devices near threshold and its load resistors, and the four buffers at 1.7 to 3.5 ps, split between the input amplifier, whose offset meets the divider's slow output edges, and the inverter chain. Each needs roughly halving: a faster divider output with more current, a larger buffer input pair and more instances in the chain. That redesign is not done, and the row stands in signoff/pending.

Two sizing attempts followed, each judged by the 20-sample run at typical with the spacing error printed at the divider outputs as well as at the buffer outputs. The first (larger coupling capacitors, split headers and loads, 0.2 um clock devices in the latches and the buffers' input pairs, tails and inverter chains) brought the worst spacing to 5.003 ps, with 2.08 ps at the divider and 3.62 ps of buffer delay step. Its sizes came from divider-level sensitivities, which missed that the divider's mismatch also moves the buffers' delays through the latch's held output level, so the sigma came out about 40 % above the prediction. The second attempt added a stronger buffer (1.41 mA at typical) and gave 5.29 ps, within the sampling noise of the first, so it was reverted. Dead ends on the way: latch clock devices 0.26 um or 0.3 um long stop the divider dividing, twice the input buffer tail current did not help, and skewed inverter chains stretched the ck high time past 680 ps. With the latch clock devices as near-threshold tails, sizing levels off near 2 ps of sigma per spacing within the divider's 3 mA and the buffers' 1.5 mA; a real tail source per latch or more current is the likely next step. The row stands in signoff/pending with its best figure, 5.003 ps.

## Planted clock-buffer fault crashes at slow

The first planted clock-buffer copy gave a 736 ps spacing error at typical, but at slow the patched phases run failed its operating point (timestep too small), so sign-off counted a crash, not a catch. The fault is now a phase-1 buffer copy whose final PMOS was typed with 8 fingers instead of 16. It simulates at every corner and fails the phase row by its figure: 12.6, 18.7 and 9.2 ps at typical, slow and fast.

## Divider did not start after power-down

The wake run at typical showed all four clock-buffer outputs rising once at each release and then staying high, with no divider swing for 6 ns after the first release and 22 ns after the second. In power-down each latch pulled one output low while one shared header cut both loads, so the other output had nothing to hold it up and both sat at 0 V. The release then started each latch from its balanced point, which a noiseless run leaves only slowly. Each load now has its own header: the one above the forced output opens in power-down, the other is always on and holds its output at vddd with no path to vss. The tone, power and phases benches had hidden this with `.ic`, and they now start from power-down as the chip does.

## Divider tail bias floated at slow

With both latch outputs held, the divider still ran at slow in a small-swing mode that the clock buffers could not convert. The latch clock devices take their bias from vtail through a switch that opens in power-down. At slow vtail is 0.58 V and the switch's NMOS gate only 1.08 V, so with body effect the switch was off, and the bias sat 50 mV low wherever the release kick had left it. A transmission gate did no better, because its PMOS is off at 0.58 V too. The switch is gone: the clock bias is vtail itself, which the bias mirror and the divider both pull to vss in power-down.

## vtail decoupling slowed the wake

The 0.94 pF of cap_cmim on vtail took about 5 ns to charge from the 100 uA tail reference after release, and the divider ran with a small swing until then. It is now 0.15 pF, and at typical the phases run regularly 0.56 ns after release.

## Divider start at slow

At slow the divider still needs about 4 ns after release before its swing is large enough for the clock buffers, against about 1 ns aimed for. The latch clock devices sit near threshold, so their current needs vtail within about 20 mV of its 0.58 V. After release the input buffer's tail current rises with vtail, its output common mode falls by about 0.15 V, and that step couples through the 340 fF clock capacitors onto the clock bias and through the bias resistors back onto vtail. The loop multiplies the load on vtail about fourfold and stretches its settling to a few nanoseconds. Five attempts, each run as a 6 ns start at slow on a copy of the netlists, moved the start by at most 0.7 ns: ten times the vtail reference current (1 mA), a header release delayed by an RC so that the forced state outlives the tail bias (the latch then lost the state anyway, its tail still too weak), clock devices 1.5 times wider, a separate small PMOS mirror for vtail that settles in 0.7 ns, and a local diode bias for the input buffer's tail. None was kept. The likely cure is a clock path whose bias does not pass through the input buffer's common mode, such as DC coupling from the buffer to the latch clock devices, which is a redesign of the divider.

## Clock gate in synthesis and timing

Yosys infers no latch with an asynchronous clear: it folded the reset into the latch's enable and data, which put a gate on the latch clock. Synthesis now instantiates the kit's sg13g2_dllrq_1 and sg13g2_and2_2 under `SYNTHESIS`, and simulation keeps the `always_latch`. OpenSTA inferred no clock-gating check on a gate whose clock reaches only a port, so a setup and hold pair of data checks on the AND, made one-cycle checks by multicycle paths, stands in. The generated clock clk_out first took its latency through the latch (1.5 ns, with -0.85 ns of code setup); `-combinational` fixed that. The AND plus the resizer's port buffer then left clk_out 0.3 ns after the capturing registers (-0.07 ns of code setup at slow), so after the clock tree the AND drives the port itself and takes its clock from the latch's leaf.

## Power-down that the co-simulated logic left on

With the analog power-down taken from the logic's clock_stop output, the wake run after an unlimited sleep started with the analog running: a co-simulated output is low at the operating point, so the operating point had clock_stop low, and the analog was powered down only for the 1 ns before its release. The output is now clock_run, active high, and one kit inverter makes the analog power-down, so an output that is still low at power-up leaves the analog off. The wake benches also hold reset low for the first 0.5 ns, as the chip's power-up should.

## Array drawing

The kit's device generator takes its parameters as separate words (`{*}$params`) and its width per finger. Full-height gate tracks at 0.44 um pitch gave 30 to 49 fF per gate line, since tracks at a channel's edge had one neighbour and the others two; vss shields closing each half channel made them equal, and a 0.64 um pitch with tracks starting at the lowest stub brought them to 23.1 to 23.4 fF. The array bench's DC sweep needed `reltol=1e-5`, because with the default the first sweep point differed from the rest by 0.04 % at slow, a fifth of the mismatch being measured.

## Tone record started on an unsettled slot

The whole CI run of the commit that first started the tone from power-down gave 22.1, 19.0 and 23.6 dB at typical, slow and fast, with 1, 4 and 0 code errors. The clock gate holds clk_out until the third ck0 pulse after release, so the slot that holds sample 0 came after the fixed 9 ns settling time, and the first two cycles after it still carry the wake (the bias kick and the lanes leaving reset), up to 14 mV off at slow. The record now starts two cycles after the slot of sample 0, counted from the first clk_out edge, and the run is 47 ns long so that the slow corner's record fits. Measured again on that run's own waveforms, the tone gives 27.1, 26.5 and 27.2 dB with no code error. The power bench of the same run printed no power: its launch clock, clk_out from the logic's gate netlist, leaves about 0.26 ns after ck0, where the co-simulated logic has none, so the delay search (0 to 745 ps) found the neighbouring slot. The search now starts a slot before the edge, and the same waveforms give no code error and 39.5 mW.

## Wake bench ran with the logic dead

The wake command bench writes its own deck, and the co-simulation wrappers name their binaries by $ROOT, which signoff sets only in plain decks. ngspice took the unset name with a warning, loaded no logic and ran on. Until the analog power-down came from the logic this went unseen, because a dead logic drives every switch to zero, which is code -8, the wake bench's own code; with the power-down from the logic's clock_run the analog never woke and the run failed. The bench now copies the project's includes into its deck with $ROOT set, and a warning that a simulation binary failed to load, could not be opened or has mismatched ports fails the run. The wake figures of earlier runs did not include the logic's pipeline and are not used.

## Full scale at slow in the tone record

The cascoded bias branch brought the static full scale to 405, 398 and 427 mV at typical, slow and fast, but the tone record still finds 379, 340 and 412 mV. At slow the dynamic full scale is 15 % below the static one, so the cause of the first landing's low figure at slow lies mostly in the switching (settling of the gates and the common source within a slot, or the driver's slow fall at slow), not in the bias. It is not resolved; the function check's gain window (20 %) still holds it.

## Planted cell-sizing fault missed once the array was drawn

The cell-sizing fault patched the array's schematic, but once the whole-DAC benches simulate the drawn array's extraction, the patched schematic no longer reached any bench, and the whole CI run reported that fs_match never went from pass to fail. The slip is now in the drawing script, where such a slip would be made: cell 40 is drawn with the reference half's single finger, and the static bench at typical then gives 4.0 % of full-scale mismatch against the 1 % limit.

## Full scale against the rsil termination

At the crossed corners the static full scale reached 345 mV at ss, 1.08 V and 0 C with the passives at bcs and 484 mV at ff, 1.32 V and 85 C with the passives at wcs, against the project's 360 to 440 mV. The cell current came from the bench's reference alone, while each output side sees rsil in parallel with the 50 ohm load. A first set of variants, run with a scratch bench of one sub-DAC at all eight corners, put an rppd / (rsil + rppd) ratio into a degenerated PMOS branch mirror (940 ohm under the 200 uA input; 159 ohm of rsil and 53 ohm of rppd under a 40-finger output), which meant dropping the NMOS cascode and lowering the PMOS cascode gate. At slow that left 0.1 V across the branch mirror and 0.21 V across the uncascoded NMOS scale device, and the input current moved from 180 uA at 1.08 V to 209 uA at 1.32 V, so the full scale came out at 346 to 475 mV. Moving the degeneration to the NMOS scale pair with all-rsil degeneration overcorrected: rsil's 3100 ppm/K against the load's half share left the two fast corners at 85 C at 341 and 372 mV; 70 % rsil gave 362 to 425 mV. The design now degenerates the NMOS scale pair with 1.4 kohm of rppd on the input side and 400 ohm of rsil with 216 ohm of rppd on the branch side, with every cascode in place. The static bench gives 366 to 429 mV over the three locked and five crossed corners (`signoff sim` on the schematic of commit cf1bcbf with the extracted array), the driver rows hold (354.9, 464.9 and 246.4 mV), the wake after an unlimited sleep at slow stays at 11.8 ns, and 20 mismatch samples give INL 0.044 LSB, DNL 0.023 LSB and 0.44 % full-scale mismatch. The change costs the driver_off_slow row 0.9 mV of its margin, which is now 0.1 mV.

## Tone record inside the wake at the crossed corners

At ss, 1.08 V and 85 C the tone run had one code error, 0.25 LSB off at 15.3 ns: the divider starts 4.7 ns after release there, and the record began at 9 ns, before the output had settled. At ss with the passives at bcs the divider starts 8.1 ns after release, and the 47 ns run could not hold the record at all. The record now starts at 18 ns, the run lasts 53 ns, and the project row function_hot keeps the ss, 85 C case in CI. With the longer run the ss case with bcs passives converts at 26.2 dB but finds a full scale of 292 mV, outside the measurement's 20 % gain window, so all 128 slots count as code errors (see the crossed-corner notes in doc/design.md); that case is listed as open.

## Driver bench time-out at the crossed corners

The driver bench stopped at its 3-minute time-out at all five crossed corners while other runs loaded the machine; alone it took about 3.5 minutes of CPU there. Its time-out is now 8 minutes, and the other benches' time-outs are set to twice their run times in the CI run of commit d7480a1.

## Model refused the fast corner's bias recovery

The first tone run at fast with the full-scale tracking failed in the model's input check: the block run gave a cell current 2.08 times its final value just after release (the release kick), and the check allowed at most 2. The kick is real, so the check now allows up to 4; the model at fast then agrees with the transistors within 0.1 dB.

## Array ground through Metal1 rails

The first drawn array returned its 64 sources through the 0.6 um Metal1 tap rails to one Metal2 pin at the top of the left strap. Every simulated bench keeps vss ideal and the extraction holds capacitance only, so no figure showed it; the source network bench put the sources 57.5 to 91.0 mV above the pin with 33.5 mV between two cells, a third of a cell's current at gm/Id of 9.6 /V. Via stacks between the buses of each column now lift every cell rail to TopMetal1 straps down the columns and TopMetal2 straps across the rails, with the pins on TopMetal2 along both edges, and 0.079 mV remains.

## Ground straps loading the outputs

The first version of those straps had its Metal3 to Metal5 pads 0.3 um from the Metal4 output buses and TopMetal1 straps 9 um wide across every rail. The extraction then gave 394 fF on outp and 393 fF on outn against 242 and 241 fF before, nearly all of it to vss. With the pads 1.2 um from the buses and TopMetal1 running down the columns between the buses rather than across them, the outputs carry 279 and 278 fF, and the source spread is 0.079 mV rather than 0.088 mV.

## Analog left on by a stopped clock

The analog blocks took their power-down only from the logic's clock_run, which falls once the clk_out gate has closed, and the gate closes only while ck0 is low. With the input clock stopped and ck0 high, pd left the analog at full power (about 26 mA at typical in the stopped-clock bench before the analog stops). The analog power-down now also follows pd after a delay of 1.4 to 2.2 ns (xschem/pd_delay.sch), combined as not clock_run, or pd and the delayed pd, so a running clock still closes the gate first and the release stays immediate.

## Power-down delay spread with the corner

The first delay discharged its ramp through an NMOS whose gate was pd itself. Its current followed the process, supply and temperature together, so D came out 2.2 times longer at slow than at fast in scratch runs of the leaf alone, and 1 to 3 ns left about 15 % at each end. The sink now takes its gate from vbias, at the cells' length and 1/15 of a cell's width, so its current follows the bench reference, and D spans 1.42 to 2.19 ns across the three corners.

## Stopped-clock bench and the held divider

The first stopped-clock decks stopped the input, sampled ck0 0.55 ns later and, where ck0 was at the wrong level, added one more input period before raising pd 1.5 ns after the stop. At slow ck0 follows a rising input edge by 0.48 ns, which left 56 ps before the sample. At fast the present divider, its input held, lost its state about 0.9 ns after the last edge: ck0 rose with no input edge, clk_out gave one pulse with pd low, and the ck0-low run found ck0 high when pd rose. The AC coupling of its clock devices (about 0.7 ns) lets both latches' clock gates settle at vtail, after which all four phases drift high. The decks now sample ck0 0.9 ns before the stop and, where needed, cancel the input period before the last, so the last edge always falls at the stop and pd rises 0.7 ns after it, between ck0 settling at slow and the drift at fast. The first post step also looked for a still input from 1 ns before pd, where the added period ends, and rejected a good run at typical; it now checks from pd's rise.

## Clock buffer tail from a mirror

Two buffers with a mirrored tail were tried in place of the switch at vddd. The first took its tail from vtail through one PMOS mirror: in phases runs the lanes' high times came out 364 ps at fast, 484 ps at typical and 599 ps at slow, because the pair's switching point moved with the mirror's current against the fixed divider swing. The second was a symmetric OTA (two PMOS mirrors and an NMOS mirror into the output stage) with the tail from vtail: the high times held at 528 to 551 ps across the three corners, but 20 mismatch samples at typical gave spacing errors of 9.5 to 31 ps, against 5 ps: each extra mirror adds its own offset to the output edge. The buffer keeps its switched tail (with its gate at the power-down net, not vddd); the mirrored tail stays open in `signoff/pending`.

## Release kick cancelled on vtail

The divider's tails return about 0.3 pC to vtail when they leave triode at release. A cap_cmim driven by an inverter from the power-down net was added to pull vtail down by the same charge. Its edge came after the tails' own kick, so it first deepened and then overshot the step; in phases runs at typical the latches lost their swing and the divider stopped dividing. The capacitor and its driver were removed, and the divider divides through the 60 mV kick, which decays through the 1 kohm filter.

## Analog release slowed by the clock path's headers

With the new divider the analog power-down net carries about 1 pF of header gates, and the pd_n net about 3 pF. Driven by an sg13g2_inv_2 each, analog_pd released over more than a nanosecond at slow, and the sleep_wake run at slow gave a first regular phase edge 4.26 ns after release. The NAND's output then drove an sg13g2_inv_2 and an sg13g2_inv_8, and pd_n an sg13g2_inv_8, and the first phase edge came 1.46 ns after release at slow. A diagnostic run of sleep_wake at slow (analog_pd saved) still put analog_pd's fall 343 ps after pd's, because the release passed the co-simulated logic's clock_run and three gates. Since clock_run is high whenever pd is low, the run signal is now not pd, or clock_run and not the delayed pd, so the release passes one NAND and one sg13g2_inv_8: analog_pd falls 203 ps after pd at slow. The first phase edge moved by 4 ps only (1.455 ns), because the divider's first move waits for the input clock: in that run pd fell 3 ps before an input rising edge, the divider was up for the next one, 500 ps later, and with every ck held high in power-down a lane's first rising edge needs the divider's second move, another 500 ps, and the buffer's 0.3 ns at slow. The project's goal of 1 ns therefore stays open at slow.

## Phases operating point at slow

Once the phases bench started from the power-down operating point with the bias_mirror block, the KLU solver failed to find the operating point at slow. The bench sets `.options sparse` for its own run; no run compared the two solvers' transients.

## Clock buffer with a doubled input pair

With the new divider the lanes' high times spread by up to 13.6 ps over 20 mismatch samples at typical (sigma 3.3 ps; 2.1 ps on the nominal schematic), against the project's 5 ps. Doubling the buffer's input pair to sixteen 2u/0.2u devices a side, to halve the pair's offset in time, made it worse: the nominal spread rose to 8.0 ps and the first seven samples gave 6.2 to 30.5 ps, with spacing errors up to 4.5 ps, because the larger pair loads the divider's 290 ohm outputs and slows the edge through which every offset turns into time. The pair stays at eight devices a side; the spread under mismatch stays open.

## Phase spacing flattered by the release kick

The phases bench measures from 3.5 to 7.5 ns after release, while the tails' release kick still held vtail 20 to 50 mV high through its 1 kohm filter, so the divider ran at 5.05 to 5.38 mA rather than its settled 4.2 to 4.6 mA. The 20-sample run there gave a worst spacing error of 4.36 ps. With the filter cut to 250 ohm, so that vtail settles in about 10 ns, and the buffer's first inverter widened for the settled high time, the same run gave 6.96 ps and a spread of high times up to 28.5 ps: the smaller divider swing turns every offset into more time. Putting the 1 kohm filter back beside the wider inverter gave 2.4 to 4.1 ps on the first three samples (run stopped there). Tails 20 % wider (58 and 29 fingers) gave 5.26 ps, one sample of 20 over 5 ps. The divider's tails are now a third wider (64 and 32 fingers): 5.8 mA at fast, within the plan's 6 mA.

## Short clk_out low phases at fast

The first stopped_clock_high run at fast on the DC-coupled divider gave a shortest clk_out pulse of 374 ps against the project's 400 ps. It was no cut pulse but an ordinary low phase: the clock buffers, tuned on the first divider, held ck high for 636 ps of each 1000 ps at fast once vtail had settled (589 ps at typical), and the high time grew through the 20 ns after each release as the release kick left vtail. The buffer's first inverter now has ten 1 um NMOS instead of four, which puts its threshold lower on the slowly rising amp node: settled high times of 526 to 542 ps across the corners in 20 ns phases runs, before the divider's tails were widened, which shortens them further (504 to 520 ps in the phases window).

## Code errors at ss and 85 C on the second clock path

The CI run of commit faca4ac gave 4 code errors in the tone at ss, 1.08 V and 85 C (project row function_hot), where the first build had none; `signoff sim` of the tone there reproduced them (26.77 dB, full scale 346 mV, worst residual 0.315 LSB, spread over the record, not at its start). The phases there are regular (high times 493.5 ps, spread 0.2 ps), so the clock path is not the cause. A run of the same deck to 27 ns with lane 0's switch gates saved shows the gates swinging only 270 mV (vlow 818 mV, high 1080 mV) and taking about 300 ps to move 200 mV apart, so the output settles through the whole 250 ps slot with a time constant near 80 ps and never flattens; 20 ps either side of the best delay gives 61 and 65 code errors. Two driver changes were run on the same deck outside CI: the shared cut-off devices at twice their width (12 um up, 8 um down), which loads no switching node, gave 1 code error and 355.6 mV; with the output stage 1.25 times wider as well (3 um up, 2 um down) 2 code errors and 361.7 mV. Neither was kept; the row stays open in `signoff/pending`. The dynamic full-scale loss at slow has the same cause.

Two more changes were run on the same deck at ss and 85 C. A narrower replica switch in the bias mirror (0.55 um for 0.6 um), which lowers vlow by about 8 mV and widens the gates' swing by as much, gave 3 code errors and 352.9 mV; with the doubled cut-off devices as well, 2 code errors and 363.6 mV (worst residual 0.278 LSB). The narrower replica is kept, since it also brings the driver's low level at slow from 465.57 to 457.36 mV above the common source, under the project's 465 mV (driver bench at slow, same deck with the changed netlist). The doubled cut-off devices are not, because in power-down they leak between vddd and the clamped gates, and at fast the stopped-clock current has only 1 uA of margin. None of the four changes makes the eye wider than about 20 ps, so the settling itself needs a faster or wider gate swing, which stays open.

## Power record past the end of its run

The CI run of commit faca4ac gave no active power: on the second clock path clk_out first rises at 4.20 ns at typical, 0.8 ns later than on the first, and the power measurement sized its record from its settle time rather than from the first slot it took, so the record's last slots fell after the 13 ns run. The record is now sized from the first slot taken, and the run ends at 14 ns (44.75 mW at typical in the CI run of commit edd719a).

## TopMetal2 straps closer than the wide-line space

The TopMetal2 straps over the cell rails were 9 um wide and 4 um apart along their whole 189 um run, under TM2.bR, which asks for 5 um beside a line wider than 5 um over a run of more than 50 um. Sign-off's DRC passed them, because the kit's deck checks the rule as the separation between TopMetal2 and its own wide part, and that passes two wide lines facing each other; the same construction serves M1.e, M1.f, Mn.e and Mn.f. The straps are now 8 um wide and 5 um apart, and the project's wide_spacing bench checks those five rules with the layer's edges against the wide part's edges, which finds the 7 gaps of the old drawing.
