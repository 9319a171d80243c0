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

The figures below come from the whole `.ci/run` of commit 8eeea77 on a clean clone (the "CI run"), except where the source names a `signoff sim` run. That CI run did not end green: its tone rows failed, because the model's clock block bench (benches/model_clock.sp) lacked the array's reference diode on vbias, which the new tail bias follows, so its clock never started; a later commit adds the diode. With it the block's deck, run alone at typical with ngspice in the folder of a `signoff sim` tone run, gives the four phases in turn, 250 ps apart; that `signoff sim` run itself reached the tone's 45-minute time-out on the loaded machine before its model blocks finished, so no tone figure of the second clock path is given. A whole CI run of the last commit was not made. A later commit also takes the wake bench's power-down current as a time-weighted mean with a breakpoint-free clock in power-down (doc/design.md, 'CI time'), so the wake figures of a new run will differ slightly from those of commit 8eeea77. The row driver_off_slow missed by 0.57 mV and is listed in `signoff/pending`. Every figure is from transistor-level simulation, with the cell array as its drawn layout's capacitance extraction (the "extracted array") and every other block as its schematic, except where the source says model, RTL or routed logic. Limits are the specification's, or the project's own where marked.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| DAC full scale from the static steps | project: 360 to 440 mV | 416.7 mV | 429.1 mV | 397.4 mV | extracted array |
| INL, DNL, worst sub-DAC, 20 mismatch samples | at most 0.25 LSB | 0.055, 0.028 LSB | | | extracted array |
| Full-scale mismatch of the sub-DACs, 20 samples | at most 1 % | worst 0.46 % | | | extracted array |
| Phase spacing error | at most 5 ps | 0.19 ps | 0.32 ps | 0.40 ps | schematic |
| Phase spacing error, 20 samples | at most 5 ps (aim 3.5) | worst 4.78 ps; sigma of the 80 spacings 1.78 ps | | | schematic |
| Spread of the four lanes' high times | project: at most 5 ps | 0.43 ps | 0.23 ps | 0.21 ps | schematic |
| The same, 20 samples | project: at most 5 ps | **worst 14.5 ps, unmet** | | | schematic; in signoff/pending |
| Divider and one clock buffer current, 3.5 to 7.5 ns after release | plan: at most 6 and 2.5 mA at fast | 5.73, 1.41 mA | 4.86, 1.02 mA | 5.82, 1.88 mA | schematic |
| Power-down delay D, longest pd pulse ignored | project: 1 to 3 ns, at least 1 ns | 1.68, 1.55 ns | 2.19, 2.00 ns | 1.42, 1.35 ns | schematic |
| Wake after an unlimited sleep | project: at most 30 ns | 9.23 ns | 9.84 ns | 9.20 ns | extracted array |
| First regular phase edge after that release | project: at most 1 ns | **1.11 ns** | **1.49 ns** | 0.81 ns | extracted array; unmet at tt and slow, in signoff/pending |
| vtail within 5 mV of its final value after that release | (printed) | 9.2 ns | 4.7 ns | 12.0 ns | extracted array |
| Input clock stopped with ck0 high: supply current 5 to 15 ns after pd, wake after the restart, shortest clk_out pulse | project: at most 20 uA at fast, 30 ns, at least 400 ps | 12.06 uA, 8.23 ns, 481 ps | 16.09 uA, 10.84 ns, 463 ps | 18.99 uA, 8.71 ns, 458 ps | extracted array |
| Driver low level above the common source | project: 400, 465, 310 mV at most | 355.1 mV | **465.6 mV, unmet** | 246.4 mV | extracted array; in signoff/pending |
| Driver crossing as a fraction of the swing | project: at least 0.5 | 0.58 | 0.57 | 0.57 | extracted array |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | RTL in Icarus |
| Logic flow: violations, setup and hold slack | 0, at least 0 | 0, +0.061 ns, +0.050 ns | | | routed logic, slow and fast Liberty with 5 % derate |

The array's own configuration (signoff/cell_array.toml) gives a worst difference of 0.079 mV between two cells' sources in the drawn vss network (project row: at most 0.5 mV; `signoff sim signoff/cell_array.toml source_network`, commit 833b699). Unmet rows and open items are listed in `signoff/pending`, each with its reason.

The CI run's tone, wake and power benches, the stopped-clock benches with ck0 low (16.27 uA at fast, the others unfinished), and the planted faults had not finished when these notes were written; their figures are not given here. The tone, wake and power figures of the first build, in the README of commit 650440d, are not figures of this design.

The whole CI is over its budget of 300 CPU-minutes: doc/design.md ('CI time') gives the CPU of each bench from single runs, about 405 CPU-minutes for the benches, over 50 minutes of wall time on 8 cores, so a 2-core machine would exceed CI's 120 minutes. The budget is listed as open in `signoff/pending`.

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
