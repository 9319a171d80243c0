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

The figures below come from the whole `.ci/run` of commit d7480a1 on a clean clone (the "CI run"), which ended SIGNOFF OPEN for signoff/avelane.toml (every failure on the pending list; the four planted faults caught) and SIGNOFF PASS for signoff/cell_array.toml. Every figure is from transistor-level simulation through `signoff`, with the cell array as its drawn layout's capacitance extraction (the "extracted array") and every other block as its schematic, except where the source says model, RTL or routed logic. The datasheet (doc/datasheet.md) holds the whole table of electrical characteristics from the same run, written by doc/datasheet_table.py, with its curves. Limits are the specification's, or the project's own where marked.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| SNDR, 0 to 1 GHz, bin 29 of 128 | at least 22 dB (stretch 24 at tt) | 27.03 dB | 26.53 dB | 27.20 dB | extracted array |
| Code errors in the tone record | 0 | 0 | 0 (0 at 85 C too) | 0 | extracted array |
| Model SNDR minus transistor SNDR | within 1.5 dB | -0.05 dB | +0.18 dB | -0.10 dB | model against the extracted array |
| Full scale found by the tone | (400 mV nominal) | 391 mV | 365 mV | 384 mV | extracted array |
| DAC full scale from the static steps | project: 360 to 440 mV | 416.7 mV | 429.1 mV | 397.4 mV | extracted array |
| The model's DAC full scale, its sub-DAC mismatch | project: 360 to 440 mV, at most 1 % | 412.2 mV, 0.005 % | 422.2 mV, 0.044 % | 393.0 mV, 0.008 % | model |
| INL, DNL, worst sub-DAC, 20 mismatch samples | at most 0.25 LSB | 0.044, 0.023 LSB | | | extracted array |
| Full-scale mismatch of the sub-DACs, 20 samples | at most 1 % | worst 0.44 % | | | extracted array |
| Phase spacing error | at most 5 ps | 0.09 ps | 0.28 ps | 0.21 ps | schematic |
| Phase spacing error, 20 samples | at most 5 ps | **5.003 ps, unmet** | | | schematic |
| Wake after 200 ns of power-down | at most 30 ns (stretch 10 ns) | 9.7 ns | 15.8 ns (stretch missed) | 9.1 ns | extracted array |
| Wake after an unlimited sleep | project: at most 30 ns | 7.7 ns | 11.8 ns | 7.4 ns | extracted array |
| First regular phase edge after that release | project: at most 1 ns | **1.80 ns** | **4.16 ns** | **1.50 ns** | extracted array; unmet, in signoff/pending |
| Power-down current, logic leakage included | at most 20 uA at fast | | | 14.3 uA | extracted array, logic as kit cells |
| Shortest clk_out pulse across power-down entry and release | project: at least 400 ps | 472 ps | 424 ps | 472 ps | extracted array |
| Active power | at most 70 mW | 40.1 mW | | | extracted array, logic as kit cells |
| Driver low level above the common source | project: 400, 465, 310 mV at most | 354.9 mV | 464.9 mV | 246.4 mV | extracted array |
| Driver crossing as a fraction of the swing | project: at least 0.5 | 0.58 | 0.57 | 0.57 | extracted array |
| Array alone: DRC, LVS, full-scale mismatch of 20 samples | 0, match, at most 1 % | 0, match, worst 0.26 % | | | drawn array |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | RTL in Icarus |
| Logic flow: violations, setup and hold slack | 0, at least 0 | 0, +0.061 ns, +0.050 ns | | | routed logic, slow and fast Liberty with 5 % derate |

The crossed corners of the specification's ranges (ss at 85 C, ff at 1.08 V and 85 C, ff at 1.32 V and 0 C, and the passives against the transistors) were run once outside CI; doc/design.md gives their figures. Unmet rows and open items are listed in `signoff/pending`, each with its reason.

The CI run took 81 minutes of wall time and 509 CPU-minutes on this 8-core machine (`time bash .ci/run`); the spec checks of signoff/avelane.toml took 74 minutes of that, led by the three wake runs (about 36 CPU-minutes each) and the four tone runs (about 28 to 31 each). That is over the 60 minutes aimed at; the windows to trim next are the wake bench's 252 ns and the tone's 53 ns, never a limit.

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
