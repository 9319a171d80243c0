# Avelane

Avelane is a 4 GS/s, 4-bit, four-way interleaved return-to-zero current-steering DAC on IHP SG13G2, the transmit DAC of an optical I/O chiplet. Four sub-DACs of sixteen equal NMOS cells are clocked 90 degrees apart by a CML divide-by-two from a 2 GHz clock. Each holds its sample for 500 ps and then returns to a balanced zero, so two sub-DACs always overlap and the output of each 250 ps slot is x[n] + x[n-1], with a zero at 2 GHz. Full scale is 400 mV peak-to-peak differential into 50 ohm rsil terminations and a 50 ohm, 0.3 pF load per side. A power-down pin stops everything but the bench reference, and the DAC wakes within nanoseconds.

```
 clk_p/n 2 GHz -> quadrature_divider -> clock_buffer x4 -> ck0..ck3 ----------------------> clk_out
                                                              |
 code[15:0] @ 1 GHz -> conversion_control (SystemVerilog) -> 64 switches -> cell_driver x64 -> cell_array (64 cells)
 pd, rst_n ---------------/        iref -> bias_mirror (vbias, vlow, vtail)                      | outp/outn
                                                                 termination (50 ohm rsil to vdda) + load
```

The design is described in [doc/design.md](doc/design.md), the plan's review in [doc/design_review.rst](doc/design_review.rst) and the failures met on the way in [doc/failures.md](doc/failures.md).

## Results

The figures below come from the whole `.ci/run` of commit c1c1a8e on a clean clone of this machine (the "CI run"), which ended green: the array's configuration signs off (SIGNOFF PASS), and the DAC's ends SIGNOFF OPEN with three rows failing, each listed in `signoff/pending`. Later commits change documents only. Every figure is from transistor-level simulation, with the cell array as its drawn layout's capacitance extraction (the "extracted array") and every other block as its schematic, except where the source says model, RTL, co-simulated logic or routed logic. Limits are the specification's, or the project's own where marked.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| SNDR in 0 to 1 GHz, full-scale tone at 0.906 GHz | at least 22 dB (24 dB stretch at tt) | 27.15 dB | 26.65 dB | 27.27 dB | extracted array |
| Code errors in the tone record | 0 | 0 | 0 | 0 | extracted array |
| Tone at ss, 1.08 V and 85 C: code errors, SNDR, full scale | project: 0 code errors | | **3**, 26.78 dB, 352.9 mV | | extracted array; in signoff/pending |
| Model SNDR minus transistor SNDR | within 1.5 dB | -0.21 dB | +0.22 dB | -0.14 dB | model against extracted array |
| Tone full scale; DAC full scale from the static steps | project: 360 to 440 mV (static) | 394.3; 417.3 mV | 371.8; 430.1 mV | 386.1; 397.8 mV | extracted array |
| INL, DNL, worst sub-DAC, 20 mismatch samples | at most 0.25 LSB | 0.055, 0.028 LSB | | | extracted array |
| Full-scale mismatch of the sub-DACs, 20 samples | at most 1 % | worst 0.46 % | | | extracted array |
| Phase spacing error | at most 5 ps | 0.19 ps | 0.32 ps | 0.40 ps | schematic |
| Phase spacing error, 20 samples | at most 5 ps (aim 3.5) | worst 4.78 ps; sigma of the 80 spacings 1.79 ps | | | schematic |
| Lanes' high times; spread of the four | project: spread at most 5 ps | 505.4 to 505.8 ps; 0.43 ps | 517.3 to 517.5 ps; 0.23 ps | 489.1 to 489.4 ps; 0.21 ps | schematic |
| The spread, 20 samples | project: at most 5 ps | **worst 14.54 ps**, mean 5.68 ps | | | schematic; in signoff/pending |
| Divider and one clock buffer current, 3.5 to 7.5 ns after release | plan: at most 6 and 2.5 mA at fast | 5.73, 1.41 mA | 4.86, 1.02 mA | 5.82, 1.88 mA | schematic |
| Wake after 200 ns of power-down | at most 30 ns (10 ns stretch) | 9.23 ns | 14.34 ns | 8.95 ns | extracted array |
| Largest excursion from the balanced zero before the first data after that release | project: at most 12.5 mV | 4.74 mV | 4.43 mV | 4.54 mV | extracted array |
| Power-down current: whole DAC (DAC, logic leakage) | at most 20 uA at fast | 2.28 (1.88, 0.40) uA | 1.49 (1.36, 0.12) uA | 16.2 (10.7, 5.5) uA | extracted array; logic as kit cells |
| Active power, full-scale tone | at most 70 mW at tt | 44.75 mW | | | extracted array, logic as kit cells |
| Wake after an unlimited sleep | project: at most 30 ns | 8.73 ns | 9.34 ns | 9.20 ns | extracted array |
| First regular phase edge after that release | project: at most 1 ns | **1.11 ns** | **1.49 ns** | 0.81 ns | extracted array; in signoff/pending |
| vtail within 5 mV of its final value after that release | (printed) | 9.24 ns | 4.74 ns | 11.99 ns | extracted array |
| Power-down delay D, longest pd pulse ignored | project: 1 to 3 ns, at least 1 ns | 1.68, 1.55 ns | 2.19, 2.00 ns | 1.42, 1.35 ns | schematic |
| Input clock stopped with ck0 high: supply current 5 to 15 ns after pd, wake after the restart, shortest clk_out pulse | project: at most 20 uA at fast, 30 ns, at least 400 ps | 12.10 uA, 8.23 ns, 481 ps | 16.11 uA, 10.84 ns, 464 ps | 19.03 uA, 8.46 ns, 458 ps | extracted array; clk_out pulse: logic co-simulated in Icarus (ideal output edges), clk_out unloaded |
| The same with ck0 low | the same | 8.93 uA, 8.23 ns, 481 ps | 8.82 uA, 10.34 ns, 461 ps | 16.30 uA, 8.21 ns, 458 ps | the same |
| Driver low level above the common source | project: 400, 465, 310 mV at most | 342.8 mV | 457.3 mV | 233.3 mV | extracted array |
| Driver crossing as a fraction of the swing | project: at least 0.5 | 0.58 | 0.57 | 0.57 | extracted array |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | RTL in Icarus |
| Logic flow: violations, setup and hold slack | 0, at least 0 | 0, +0.061 ns, +0.050 ns | | | routed logic, slow and fast Liberty with 5 % derate |
| Worst difference between two cells' sources in the drawn vss network | project: at most 0.5 mV | 0.083 mV | | | drawn layout as resistors (signoff/cell_array.toml) |
| Places where metal faces a wide line closer than the kit's wide-line space (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) | project: none | 0 | | | drawn layout (signoff/cell_array.toml) |

Every planted fault was caught in the CI run: the cell-sizing slip by the full-scale match (4.0 % at every corner) on transistors and on the model, the clock-buffer slip by the phase spacing (8.4 to 17.8 ps across the corners), and the encoder slip by the logic bench; in the array, the wiring slip by LVS and the TopMetal2 straps 4 um apart by the wide-line spacing row (7 places). The crossed corners, run outside CI, are in doc/design.md ('Crossed corners'); regular phases there start 1.53 ns after release at ss and 85 C and 1.46 ns at ss with the passives at bcs.

The whole CI run took 446 CPU-minutes (user and system time of `.ci/run` under /usr/bin/time) and 64 minutes of wall time on this machine's 8 cores; the runs of commits edd719a and 404e117, with the same simulation benches, took 455 and 527 CPU-minutes and 65 and 77 minutes. The budget is 300 CPU-minutes and the goal 240, so the CI is over both, and a 2-core machine would need about four hours, well past CI's 120 minutes. The budget is open in `signoff/pending`; doc/design.md ('CI time') gives the time of each bench.

## Use

The project needs ngspice 45, xschem, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow in `$FLOW_HOME`, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim BENCH=tone CORNER=tt` | builds the netlists and the logic, runs the whole DAC on the full-scale tone at typical and prints its SNDR (about 20 minutes) |
| `make test` | the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=NAME CORNER=slow` | one bench at one corner: static, driver, phases, tone, model, wake, sleep_wake, stopped_clock_high, stopped_clock_low, pd_delay, power, logic, flow |
| `make mismatch BENCH=static` | the 20-sample mismatch run of one bench |
| `make netlists`, `make logic`, `make layout` | the xschem netlists; the co-simulation, gate netlist and benches of the logic; the drawn cell array (build/layout/cell_array.gds) |
| `make plots` | the layout picture doc/cell_array_layout.png from the drawn array |
| `make model-spectrum PARAMETERS=FILE`, `make model-burst PARAMETERS=FILE` | long spectra (4096 samples, tones across the band) and burst traffic with power-down between bursts on the real-number model, FILE being the model_parameters.json that the tone or model bench leaves in its run folder |
| `make datasheet RUN=FOLDER RUN_NAME=WORDS` | the datasheet's table and curves from a whole signoff run's folder (needs matplotlib) |

CI runs `.ci/run`, which calls `make test` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf blocks: current_cell, cell_array, cell_driver, quadrature_divider, clock_buffer, bias_mirror, termination, pd_delay |
| spice/ | levels above them (subdac_drivers, avelane) and the co-simulation wrappers |
| rtl/ | the conversion control |
| model/ | the real-number SystemVerilog model and its benches |
| layout/ | the Magic Tcl script that draws the cell array, and its plot script |
| benches/ | ngspice decks and the bench pattern source |
| measure/ | measurements that turn a run into figures |
| flow/ | the OpenROAD flow of the conversion control |
| synth/ | the one synthesis of the logic, which the flow routes, and the gate netlist generator for the power and wake benches |
| signoff/ | the configurations (avelane: the whole DAC; cell_array: the drawn array), the locked limits and the pending list |
| tests/ | unit tests, planted faults, and test inputs in tests/cases |
