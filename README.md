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

Every figure below comes from transistor-level simulation through `signoff`, with the cell array as its drawn layout's capacitance extraction (the "extracted array") and every other block as its schematic. "Landing run" is the whole `.ci/run` of commit 2886c2c on a clean clone, which ended SIGNOFF FAIL for reasons that the later commits address (doc/failures.md): the tone record started inside the wake transient, the power bench's delay search missed the gate netlist's clk_out delay, the wake bench ran with its logic unloaded, and the cell-sizing fault no longer reached the drawn array. Tone and power figures marked "remeasured" are the corrected measurement of commit c31fb2d applied to that run's own waveforms; the wake rows come from `signoff sim signoff/avelane.toml wake` at each corner on commit c31fb2d, as marked. The whole CI was not rerun on the final commit. Limits are the specification's, or the project's own where marked.

| Row | Limit | tt | slow | fast | Source and run |
|---|---|---|---|---|---|
| SNDR, 0 to 1 GHz, bin 29 of 128 | at least 22 dB (stretch 24 at tt) | 27.1 dB | 26.5 dB | 27.2 dB | extracted array; landing run, remeasured |
| Code errors in the tone record | 0 | 0 | 0 | 0 | extracted array; landing run, remeasured |
| Full scale found by the tone bench | (400 mV nominal) | 379 mV | 340 mV | 412 mV | extracted array; landing run, remeasured; the slow figure is 15 % below the static one (doc/failures.md) |
| DAC full scale from the static steps | project: 360 to 440 mV | 404.9 mV | 398.0 mV | 427.2 mV | extracted array; landing run |
| INL, worst sub-DAC, 20 mismatch samples | at most 0.25 LSB | 0.045 LSB | | | extracted array; landing run |
| DNL, worst sub-DAC, 20 mismatch samples | at most 0.25 LSB | 0.022 LSB | | | extracted array; landing run |
| Full-scale mismatch of the sub-DACs | at most 1 % | under 0.001 % | under 0.001 % | under 0.001 % | extracted array; landing run |
| Full-scale mismatch, 20 samples | at most 1 % | worst 0.44 % | | | extracted array; landing run |
| Full-scale mismatch of the array alone, 20 samples | at most 1 % | worst 0.26 % | | | extracted array; a whole `signoff run signoff/cell_array.toml` (SIGNOFF PASS) before the landing run, which stopped before that configuration |
| Phase spacing error | at most 5 ps | 0.09 ps | 0.28 ps | 0.21 ps | schematic; landing run |
| Phase spacing error, 20 samples | at most 5 ps | **5.003 ps, unmet** | | | schematic; landing run |
| Wake after 200 ns of power-down | at most 30 ns (stretch 10 ns) | 9.7 ns | 15.5 ns (stretch missed) | 8.6 ns | extracted array; wake bench reruns, tt and fast on commit c31fb2d (power-down at 15 ns), slow on commit 500d363 (power-down at 20 ns, because at 15 ns the slow corner's level was still settling from its first wake) |
| Wake after an unlimited sleep | project: at most 30 ns | 7.7 ns | 11.8 ns | 7.4 ns | extracted array; landing run |
| First regular phase edge after that release | project: at most 1 ns | **1.80 ns** | **3.90 ns** | **1.50 ns** | extracted array; landing run; unmet, in signoff/pending |
| Power-down current, logic leakage included | at most 20 uA at fast | 2.0 uA (0.4 of it logic) | 1.2 uA (0.1 of it logic) | 14.4 uA (5.5 of it logic) | extracted array, logic as kit cells at the same corner; the same wake reruns |
| Shortest clk_out pulse across power-down entry and release | project: at least 400 ps | 474 ps | 412 ps | 477 ps | extracted array; the same wake reruns |
| Active power | at most 70 mW | 39.5 mW | | | extracted array with the logic as kit cells, no code error in its record; landing run, remeasured |
| Driver low level above the common source | project: 400, 465, 310 mV at most | 357 mV | 464 mV | 246 mV | extracted array; landing run |
| Driver crossing as a fraction of the swing | project: at least 0.5 | 0.58 | 0.57 | 0.57 | extracted array; landing run |
| Array DRC errors, LVS | 0, match | 0, match | | | drawn array; the same cell_array run |
| Model against transistors | within 1.5 dB | **no model yet** | | | |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | Icarus on the RTL; landing run |
| Logic flow: violations, setup and hold slack | 0, at least 0 | 0, +0.061 ns, +0.050 ns | | | OpenROAD, slow and fast Liberty with 5 % derate, routing the project's own synthesis; `signoff sim signoff/avelane.toml logic flow` on commit ecda92e |

Unmet rows and unbuilt parts are listed in `signoff/pending`, each with its reason.

## Use

The project needs ngspice 45, xschem, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow in `$FLOW_HOME`, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim BENCH=tone CORNER=tt` | builds the netlists and the logic, runs the whole DAC on the full-scale tone at typical and prints its SNDR (about 20 minutes) |
| `make test` | the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=NAME CORNER=slow` | one bench at one corner: static, driver, phases, tone, model, wake, sleep_wake, power, logic, flow |
| `make mismatch BENCH=static` | the 20-sample mismatch run of one bench |
| `make netlists`, `make logic`, `make layout` | the xschem netlists; the co-simulation, gate netlist and benches of the logic; the drawn cell array (build/layout/cell_array.gds) |
| `make plots` | the layout picture doc/cell_array_layout.png from the drawn array |
| `make model-spectrum PARAMETERS=FILE`, `make model-burst PARAMETERS=FILE` | long spectra (4096 samples, tones across the band) and burst traffic with power-down between bursts on the real-number model, FILE being the model_parameters.json that the tone or model bench leaves in its run folder |
| `make datasheet RUN=FOLDER RUN_NAME=WORDS` | the datasheet's table and curves from a whole signoff run's folder (needs matplotlib) |

CI runs `.ci/run`, which calls `make test` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf blocks: current_cell, cell_array, cell_driver, quadrature_divider, clock_buffer, bias_mirror, termination |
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
