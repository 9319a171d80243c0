Design review
=============

The plan was reviewed before circuit work by readers who had only the specification and the plan, and
the plan was then fixed. A second review of the plan added four cases on power-down and on the
interfaces of the logic. Each row gives the failing case, its severity, the fix that the design carries
(or the reason there is none yet), and the run that covers it with that run's result. Results come from a
whole ``signoff run signoff/avelane.toml`` in a clean clone, named in the README, unless the row says
otherwise. Rows 17 to 24 come from the review of the first landing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result now
   * - 1
     - The driver's NMOS pull-down to vlow cannot turn on: at slow vlow is about 0.9 V and the gate reaches 1.08 V, so gates never fall and the output collapses.
     - serious
     - The pull-down to vlow is a PMOS driven from a full-swing pre-driver, and vlow is a low-impedance rail from a PMOS follower on a cell replica, decoupled with cap_cmim.
     - tone (function_typical, function); benches/driver.sp shows the gp and gn levels and crossing. Met at typical and fast: no code error in the tone record.
   * - 2
     - Power-down shorts or drains: clamping gp and gn to vss draws crowbar current through an on pull-up, or ties vlow to vss through an on pull-down.
     - serious
     - Series devices cut each output stage from vddd and vlow in power-down, and separate NMOS clamp the gates.
     - wake (pd_current at fast, wake at every corner); see the README for the figures of the run named there.
   * - 3
     - Release kicks vbias by about 50 mV with a 19 ns time constant, so code -8 settles after about 32 ns.
     - serious
     - An iref-referenced diode branch of 900 uA beside the 100 uA reference diode, off in power-down, gives vbias about 103 ohm and 1.5 ns with 2.4 pF.
     - wake at every corner. The bias branch is now cascoded (doc/design.md); see the README for the wake figures.
   * - 4
     - The divider's forced power-down state costs static current through its loads, and a symmetric divider can sit at its balanced point in a noiseless run.
     - serious
     - PMOS headers above the loads open in power-down and one output of each latch is pulled low. Every whole-DAC bench gives the latches a defined start, and the wake bench starts from the forced state.
     - sleep_wake and wake (phase_start_ns) at every corner; phases, tone and power start from power-down. See row 17 for the start that failed and its fix.
   * - 5
     - A final level taken as the mean of the last 10 ns after release hides a slow tail.
     - serious
     - The final level is the settled level over the last 4 ns before power-down. The measurement refuses a level that moves more than half an LSB there.
     - wake and sleep_wake; tests/test_wake_measure.py with known exponential tails and a drifting final level. The measurement also refuses a final level that drifts more than 0.2 LSB across its window.
   * - 6
     - The logic ran on the wrong phase (an inverting clock tap) and nothing checked the logic-to-driver path.
     - serious
     - Taps keep the polarity of ck and pass a non-inverting kit buffer. The flow constrains every sw output, max and min, against the driver latch's closing edge. The power bench runs the logic's gate netlist on transistors and prints power only when its record has no code error.
     - flow (setup and hold slack); power. Flow: setup slack +0.063 ns, hold slack +0.098 ns, no violation. Power: no code error, 37.1 mW at typical.
   * - 7
     - A static bench with ck = cl = high can make a latch with complementary clocks fight its zero state.
     - serious
     - The driver makes its clock complements locally, so ck = cl = high is a legal transparent state.
     - static. Met: worst of 20 mismatch samples INL 0.043 LSB, DNL 0.027 LSB, full-scale mismatch 0.65 %.
   * - 8
     - Output polarity was inverted and a free least-squares gain hid a swapped sign or a lost factor of 2.
     - serious
     - A thermometer one steers to outn. The fitted gain must be positive and within 20 % of 12.5 mV per sample step, or every slot counts as an error, and the bench prints the full scale.
     - tone; tests/test_tone_measure.py with a swapped sign and a halved and doubled gain. Met: the tone prints 394 mV full scale at typical with a positive gain; the tests pass.
   * - 9
     - The phase budget passed only half the time, and minimum-length clock devices keep about 1.5 % drive mismatch whatever their width.
     - serious
     - Total sigma under 1.2 ps, split between divider and buffers; clock devices longer than minimum or split into separate instances.
     - phases (phase_mismatch, 20 samples). Missed: the worst of 20 samples is 9.2 ps, six samples exceed 5 ps. Listed in signoff/pending.
   * - 10
     - Glitches, settling and feedthrough may take 2.5 dB that a model built on static currents does not see.
     - serious
     - The model's block runs must take the switched cell's output pulse at each corner. The model is not built yet and stands in signoff/pending.
     - model_agreement. Open: no model yet.
   * - 11
     - CPU time was undercounted: the whole DAC is about 1,700 devices and a whole run near 200 CPU-minutes.
     - serious
     - Windows are trimmed and each bench sets its minutes. The built DAC has about 2,900 devices and costs about 30 ms of CPU per Newton iteration; the tone run takes about 20 minutes at typical.
     - CI time of every landing. The tone run takes about 20 minutes of CPU at typical; the wake run took over 30 and is out of the configuration.
   * - 12
     - The power table summed above the 40 mW goal.
     - minor
     - The 70 mW row holds and 40 mW stays a goal.
     - power (active_power). Met: 37.1 mW at typical.
   * - 13
     - The power-down current leaves out the conversion logic's leakage, because the wake bench co-simulates the logic.
     - serious
     - The wake bench adds the logic's supply current at the same corner, from its transistor-level gate netlist with pd high and its clocks stopped low (benches/logic_leakage.sp), to the wake run's supply current.
     - wake (pd_current, logic_leakage_ua); see the README.
   * - 14
     - vlow floats in power-down, so a wake after a long sleep was neither designed nor tested.
     - serious
     - A keeper of about 1.7 uA holds vlow in power-down. The wake bench starts from the operating point in power-down, which stands for an unlimited sleep, and prints cold_wake_ns against the project's own row wake_after_sleep.
     - sleep_wake (wake_after_sleep) at every corner, landing run: 7.7, 11.8 and 7.4 ns at typical, slow and fast.
   * - 15
     - Asynchronous pd cuts clk_out into a runt pulse that clocks the user's logic.
     - serious
     - A latch-based gate on clk_out, transparent while ck0 is low, closes before the analog stops and reopens after the retimed reset release. The analog power-down comes from the logic's clock_run output, which falls only once the gate has closed.
     - logic bench (433 clk_out pulses checked across power-down entry and release, no runt) and wake (clock_out_pulse_ps against the project's row of at least 400 ps).
   * - 16
     - The code input had no setup or hold contract against clk_out.
     - serious
     - The flow constrains code at the pins against clk_out at its pin: valid from 0.35 ns after a clk_out rising edge until 0.05 ns after the next, with clk_out joined to the ck0 tree.
     - flow (setup and hold slack). Met: the code pins have +0.10 ns of setup slack at slow, and their hold is inside the flow's +0.098 ns worst hold slack.
   * - 17
     - The divider did not start after power-down: both outputs of each latch sat at 0 V, so the release started it from its balanced point, and the output still held the balanced zero 24 ns after the second release. The tone and phases benches had hidden it with ``.ic``.
     - serious
     - Each latch load has its own header, one opening in power-down above the forced output and one always on, so each latch rests with one output low and one high and no static path. The latch clock devices take vtail directly (a switch from vtail floated at slow), and vtail holds 0.15 pF instead of 0.94 pF. No bench starts the divider with ``.ic``: tone, power, phases, wake and sleep_wake all start from power-down.
     - sleep_wake and wake at every corner, printing phase_start_ns (see the README for the figures). The divider starts within about 1 ns at typical and fast but needs about 4 ns at slow, recorded in doc/failures.md.
   * - 18
     - The wake bench was out of CI for its run time.
     - serious
     - Two benches, ``wake`` and ``sleep_wake``, run side by side, each with its ``minutes`` from its run time at slow, and each runs 32 ns past its release.
     - CI.
   * - 19
     - Full scale moved -15 % at slow and +14 % at fast against 400 mV.
     - serious
     - See the bias mirror notes in doc/design.md; the static bench prints the DAC's full scale at every corner against the project's row of 400 mV within 10 %.
     - static (dac_full_scale_mv) and tone (full_scale_mv) at every corner.
   * - 20
     - Phase mismatch was 9.2 ps worst of 20 samples, with no split between divider and buffers.
     - serious
     - The phases bench prints the spacing error at the divider outputs and the buffers' delay step beside the error at the sub-DAC clock inputs. Two sizing attempts followed (doc/failures.md).
     - phases, 20 samples: worst 5.003 ps, still over 5 ps by 0.003 ps; listed in signoff/pending with its best figure.
   * - 21
     - The planted clock-buffer fault crashed the phases run at slow.
     - minor
     - The fault is now a phase-1 buffer copy whose final PMOS has 8 fingers instead of 16.
     - the fault: 12.6, 18.7 and 9.2 ps at typical, slow and fast, all over the 5 ps of the phase row.
   * - 22
     - The termination's rsil bodies were tied to vdda.
     - minor
     - The termination has a vss port and its bodies are on it.
     - tone; the static bench gives the same full scale with the new port.
   * - 23
     - The driver bench named the kit by an absolute path and ran outside the configuration.
     - minor
     - The ``driver`` bench is in the configuration and prints the gate levels, the low level above the cells' common source and the gate crossing at every corner, with project rows for the off switch (1 % of the cell current) and for a crossing in the upper half of the swing.
     - driver at every corner.
   * - 24
     - The tone bench searched the output delay only to 495 ps, against 440 ps found at slow.
     - minor
     - The search reaches 745 ps, a whole slot past the slowest case; a shift of one slot leaves 98 % of the tone's variance in the fit and two slots reverse its sign, so a misaligned record fails rather than passes.
     - tone at every corner; tests/test_tone_measure.py with delays of 600 to 745 ps.
   * - 25
     - At the crossed corners the static full scale reached 345 mV (ss, 0 C, passives bcs) and 484 mV (ff, 85 C, passives wcs), because the cell current followed the bench reference while the load follows rsil.
     - serious
     - The bias mirror's scale pair is degenerated with rsil against rppd, so the cell current falls as rsil rises (doc/design.md, 'Bias and power-down').
     - static at the three locked and five crossed corners, outside CI: 366 to 429 mV (doc/failures.md).
   * - 26
     - At ss and 85 C the tone record began inside the wake (one code error), and at ss with bcs passives the run could not hold the record.
     - serious
     - The record starts at 18 ns in a 53 ns run; the project row function_hot runs the tone at the slow corner at 85 C.
     - tone, function_hot in CI.
   * - 27
     - The gate netlist that the power and wake benches simulate and the netlist that the flow routed came from two syntheses.
     - minor
     - The flow routes the project's one synthesis, and the flow bench fails when the routed cells differ from the benches' netlist.
     - flow: 306 cells, no violation, +0.061 ns setup and +0.050 ns hold at the slow and fast corners.
   * - 28
     - The model must see what the transistors lose in switching (plan review row 10).
     - serious
     - The model's block runs take the switched cell's delays, edge, glitch charge and clock feedthrough from one sub-DAC's drivers at each corner, and the model runs the conversion RTL itself.
     - tone: model_error_db at every corner (README).

Findings on the first build and the second design
-------------------------------------------------

The design review's findings 21 to 34 came from a reading of the first build and of the plan's second
design. They keep the review's own numbers, which overlap the project's rows above. Results name their
run; "the CI run" is the whole run named in the README (commit c1c1a8e).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result now
   * - 21
     - Only rising edges were timed, although in return-to-zero each slot boundary is a rising edge in one buffer and a falling edge in another.
     - serious
     - The phases bench prints each lane's high time and the spread of the four; project rows pulse_spread (every corner) and pulse_spread_mismatch (20 samples), both at most 5 ps.
     - phases: spread 0.43, 0.23 and 0.21 ps at tt, slow and fast (the CI run); 20 samples: mean 5.68 ps, worst 14.54 ps, open in ``signoff/pending`` with its attempts.
   * - 22
     - The latch current came from clock devices near threshold, AC-coupled from the input buffer; the buffers' tails were switches at vddd.
     - serious
     - A DC-coupled divider with three-level latches on mirrored tails (doc/design.md, 'Latch choice'). The buffers keep a switched tail, now gated by the power-down net; the two mirrored tails tried are in doc/failures.md and the mirrored tail is open in ``signoff/pending``.
     - phases, 20 samples: worst 4.78 ps of 20 samples (aim 3.5 ps missed), sigma 1.79 ps over the 80 spacings (the CI run). sleep_wake: first regular phase edge 1.11, 1.49 and 0.81 ns after release at tt, slow and fast (the CI run); open in ``signoff/pending`` at tt and slow, with the cause in doc/failures.md.
   * - 23
     - With the input clock stopped and ck0 high, pd left the analog at full power.
     - serious
     - analog_run = not pd, or clock_run and not the delayed pd; the delay (xschem/pd_delay.sch) acts on assertion only.
     - stopped_clock_high and stopped_clock_low at every corner (the CI run): ck0 high 12.10, 16.11 and 19.03 uA at tt, slow and fast from 5 to 15 ns after pd, wakes of 8.23, 10.84 and 8.46 ns, shortest clk_out pulses of 481, 464 and 458 ps; ck0 low 8.93, 8.82 and 16.30 uA, wakes of 8.23, 10.34 and 8.21 ns, pulses of 481, 461 and 458 ps. All met.
   * - 24
     - The pending row of phase_mismatch claimed a limit out of reach without the named cure tried.
     - serious
     - The second clock path was built; the phases bench prints each spacing and the divider's and buffers' shares.
     - phases, 20 samples: worst 4.78 ps of 20 samples (aim 3.5 ps missed), sigma 1.79 ps over the 80 spacings; at most 2.40 ps at the divider outputs and 3.87 ps of buffer delay step (the CI run).
   * - 25
     - The array's 64 sources returned through 0.6 um Metal1 rails to one pin, 24 to 74 mV above it by the plan's resistor model.
     - serious
     - TopMetal1 and TopMetal2 straps with via stacks between the Metal4 buses, pins along both edges.
     - source_network in ``signoff/cell_array.toml``: 0.083 mV worst difference between two sources (project row at most 0.5 mV); the array stays DRC-clean and LVS-matched.
   * - 26
     - The tone finds less full scale at slow than the static bench, and at ss with bcs passives every slot falls outside the gain window.
     - serious
     - Not yet mended. A tone run at ss, 1.08 V and 85 C with lane 0's switch gates saved shows gates swinging 270 mV and taking about 300 ps to move 200 mV apart, so the output settles through the whole slot (doc/failures.md).
     - tone at slow: 371.8 mV against the static 430.1 mV (the CI run); at ss, 1.08 V and 85 C 352.9 mV and 3 code errors (function_hot, the CI run); both open in ``signoff/pending`` with the crossed case.
   * - 27
     - The phases bench biased the divider from its own ideal sources.
     - serious
     - The phases bench takes vtail and vlow from the bias_mirror block, with the cells' reference diode and gate capacitance on vbias, and starts from the power-down operating point.
     - phases at every corner (the CI run): spacing errors 0.19, 0.32 and 0.40 ps.
   * - 28
     - The whole CI took 509 CPU-minutes.
     - serious
     - Budget 300 CPU-minutes, goal 240; cuts in doc/design.md, 'CI time'.
     - not met: the CI run took 446 CPU-minutes (user and system time of the whole ``.ci/run``) and 64 minutes on 8 cores (the runs of commits edd719a and 404e117: 455 and 527, 65 and 77); ``signoff/pending`` lists the budget as open.
   * - 29
     - vtail, grounded in power-down and recharged by 100 uA, could not feed seven tails within the start budget.
     - serious
     - vtail is vbias through about 250 ohm of rppd, and every tail is a cell-source finger, so vtail needs no current and holds through any sleep; the tails are cut by their headers, not by vtail.
     - sleep_wake (the CI run): vtail within 5 mV of its final value 9.24, 4.74 and 11.99 ns after release at tt, slow and fast; the wake after an unlimited sleep 8.73, 9.34 and 9.20 ns.
   * - 30
     - A three-level latch stack has no room at 1.08 V at the first densities, and clock gates at vddd in power-down leak through a held-high output.
     - serious
     - The latch was chosen from a DC operating point at ss and ff with every gate at or below vddd (doc/design.md); the clock pairs' gates are pulled low in power-down.
     - the operating points in doc/design.md; pd_current at fast in the wake bench 16.2 uA, the DAC's 10.7 uA and the logic's leakage 5.5 uA (the CI run).
   * - 31
     - A symmetric delay on pd would delay every release; a transport delay passes short pulses late.
     - serious
     - The delay recharges its ramp as soon as pd falls, so it acts on assertion only; the release passes pd itself through one NAND.
     - pd_delay at every corner: D 1.68, 2.19 and 1.42 ns at tt, slow and fast, pulses up to 1.55, 2.00 and 1.35 ns ignored; stopped_clock_low's 1 ns pd pulse cuts no clk_out pulse (the CI run).
   * - 32
     - 200 CPU-minutes was out of reach with the cuts listed.
     - serious
     - Budget 300 CPU-minutes, goal 240, and the 2-core consequence stated in the README.
     - not met: the CI run took 446 CPU-minutes (user and system time of the whole ``.ci/run``) and 64 minutes on 8 cores (the runs of commits edd719a and 404e117: 455 and 527, 65 and 77); ``signoff/pending`` lists the budget as open.
   * - 33
     - A Metal2 rail would short the gate lines, and one pin drains each rail one way.
     - serious
     - Straps on the thick top metals, via stacks between the buses, pins along both edges.
     - source_network: 0.083 mV (the CI run).
   * - 34
     - At release the four clock outputs rose together and the output swung to -110 mV before any data.
     - serious
     - In power-down the clock buffers hold every ck high, so every driver latch is transparent and shows the logic's balanced zero; the divider starts from its forced state in phase order.
     - wake at every corner (the CI run): wake_glitch 4.74, 4.43 and 4.54 mV at tt, slow and fast, against 12.5 mV.
   * - 35
     - The datasheet left the input clock's swing, edges and duty cycle open and gave co-simulated clk_out pulses as transistor figures.
     - minor
     - The pin table names the benches' clock; the pulse rows name their source.
     - tests/test_datasheet_table.py; no bench run.
   * - 36
     - The TopMetal2 rail straps, 9 um wide, ran 4 um apart for 189 um, under TM2.bR's 5 um; sign-off's DRC, on the kit's deck, passed two wide lines facing each other.
     - minor
     - Straps 8 um wide and 5 um apart; the project's wide_spacing bench checks the wide-line spacing rules that the deck passes.
     - wide_line_spacing in ``signoff/cell_array.toml``: no violation; the planted fault strap_spacing (the old straps) gives 7 and is caught (the CI run).
