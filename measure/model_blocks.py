import json
import os
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

from .edges import crossings, one_crossing
from .table import MeasurementError, read_table, run_command
from .wake import phase_start
from .wake_bench import compose_deck, kit_file, run_ngspice, spice_options

ARRAY_DECK = "benches/model_array.sp"
PULSE_DECK = "benches/model_pulse.sp"
CLOCK_DECK = "benches/model_clock.sp"
BIAS_DECK = "benches/model_bias.sp"
CONFIG = "signoff/avelane.toml"

CELLS = 64
CELLS_PER_SUBDAC = 16
PHASES = 4
PERIOD = 1e-9
SLOT = PERIOD / PHASES
LOAD_OHM = 50.0
LOAD_FARAD = 0.3e-12

# The sum of the 64 cell steps must match the array's whole current this closely.
CELL_SUM_TOLERANCE = 0.05
CAPACITANCE_HERTZ = 1e9
# Admittances that change more than this across 0.5 to 1.5 GHz are not a capacitance.
CAPACITANCE_SPREAD = 0.25

# The cell move of each cycle of benches/model_pulse.sp, counted from the first rise of ck0: +1 moves
# cell 8 to outn (vdiff up), -1 moves cell 7 to outp, 0 holds the balanced zero.
PULSE_PATTERN = (0, 0, +1, +1, -1)
PULSE_CELL = 8
GRID = 1e-12
# A clock edge's feedthrough starts after this lead before the edge, so each cycle's own runs from
# its rise less the lead to the next rise less the lead.
LEAD = 20e-12
PLATEAU = 50e-12
CYCLE_TOLERANCE = 5e-12
# The step that the pulse bench sees must agree with the DC cell current within this fraction.
STEP_TOLERANCE = 0.15

SETTLED_EDGE = 5e-12

FINAL_WINDOW = 1.5e-9
FINAL_DRIFT = 2e-3
# The cells' own turn-on edge after release is this long; the fit starts after it.
TURN_ON = 100e-12
PEAK_SEARCH = 1e-9
TAU_RANGE = (10e-12, 20e-9)


def rest_on_outn(cell):
    return cell % CELLS_PER_SUBDAC < CELLS_PER_SUBDAC // 2


# running decks

def run_deck(body_path, folder, tables, config=CONFIG):
    """Runs one deck and reads its tables."""
    deck = compose_deck(body_path, folder, spice_options(config))
    for name in tables:
        (folder / name).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{deck.name}: {seconds:.1f} s of CPU", file=sys.stderr)
    return {name: read_table(folder / name, names) for name, names in tables.items()}


# cell currents, termination and capacitance

def cell_currents(position, array_p, array_n):
    """Current of each cell from the operating points that move it alone off the balanced zero.

    Position 0 is the balanced zero and position k + 1 moves cell k to its other side, which changes the
    array's outp - outn current by twice the cell's current.
    """
    position = np.asarray(position, dtype=float)
    if position.size != CELLS + 1 or np.any(np.abs(position - np.arange(CELLS + 1)) > 1e-6):
        raise MeasurementError(f"expected positions 0 to {CELLS}, got {position.size} points")
    difference = np.asarray(array_p, dtype=float) - np.asarray(array_n, dtype=float)
    direction = np.array([1.0 if rest_on_outn(cell) else -1.0 for cell in range(CELLS)])
    currents = direction * (difference[1:] - difference[0]) / 2
    bad = np.nonzero(currents <= 0)[0]
    if bad.size:
        raise MeasurementError(f"cell {bad[0]} moves the output the wrong way")
    total = array_p[0] + array_n[0]
    if abs(currents.sum() / total - 1) > CELL_SUM_TOLERANCE:
        raise MeasurementError(f"the cells sum to {currents.sum() * 1e3:.3f} mA of the array's {total * 1e3:.3f} mA")
    return currents


def termination_ohm(drop_p, drop_n, current_p, current_n):
    """Mean resistance of the two sides; the ammeters count current out of the termination's pins as negative."""
    sides = []
    for drop, current in ((drop_p, current_p), (drop_n, current_n)):
        if current >= 0 or drop <= 0:
            raise MeasurementError("the termination carries no current from vdda")
        sides.append(drop / -current)
    return float(np.mean(sides))


def side_capacitance(hertz, farad, at=CAPACITANCE_HERTZ):
    hertz = np.asarray(hertz, dtype=float)
    farad = np.asarray(farad, dtype=float)
    if hertz.size < 2 or not hertz[0] <= at <= hertz[-1]:
        raise MeasurementError(f"the AC run does not span {at / 1e9:g} GHz")
    if np.any(farad <= 0):
        raise MeasurementError("the output side is not capacitive")
    if farad.max() / farad.min() - 1 > CAPACITANCE_SPREAD:
        raise MeasurementError("the output side's capacitance changes too much with frequency")
    return float(np.interp(at, hertz, farad))


# pulse

def deconvolved_current(time, vdiff, ohm, farad, step=GRID):
    """Differential current that gives vdiff through each side's ohm and farad, on a uniform grid.

    Positive current makes vdiff positive: it is the outn side's sink current less the outp side's.
    """
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if time.size < 3 or time.size != vdiff.size or np.any(np.diff(time) <= 0):
        raise MeasurementError("the pulse waveform is missing or its time does not run forward")
    if ohm <= 0 or farad <= 0:
        raise MeasurementError("the output side needs a positive resistance and capacitance")
    grid = np.arange(time[0], time[-1], step)
    value = np.interp(grid, time, vdiff)
    return grid, value / ohm + farad * np.gradient(value, step)


def first_crossing(time, value, level, start, rising):
    found = crossings(time, value, level, rising)
    found = found[found > start]
    if found.size == 0:
        raise MeasurementError(f"no crossing of {level:g} after {start * 1e9:.3f} ns")
    return found[0]


def mean_between(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError(f"no samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float(np.mean(value[inside]))


def transfer(time, current, start, before, after):
    """10 %, 50 % and 90 % points of the move from before to after: its first 50 % crossing after start,
    the last 10 % crossing before that and the first 90 % crossing after it."""
    rising = after > before
    middle = first_crossing(time, current, (before + after) / 2, start, rising)
    early = crossings(time, current, before + 0.1 * (after - before), rising)
    early = early[(early > start) & (early <= middle)]
    if early.size == 0:
        raise MeasurementError(f"the transfer at {middle * 1e9:.3f} ns has no 10 % point")
    return early[-1], middle, first_crossing(time, current, before + 0.9 * (after - before), middle, rising)


def ramp_charge(time, current, start, stop, before, after, middle, edge):
    """Charge from start to stop beyond an ideal ramp from before to after, of 10-90 time edge, centred on middle."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"no samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    share = np.clip((time[inside] - middle) / (edge / 0.8) + 0.5, 0, 1)
    return float(np.trapezoid(current[inside] - before - (after - before) * share, time[inside]))


def pulse_figures(time, vdiff, clock, vdd, ohm, farad, pattern=PULSE_PATTERN):
    """Delays, edge, glitch and feedthrough of the cell moves in pattern, from the pulse bench's vdiff.

    Cycle n runs from the n-th rising edge of clock, and a moved cycle gives one transfer at the rise and
    one back at the fall. A held cycle after a held cycle (or after the start) gives the feedthrough of
    one whole cycle, which is taken out of every cycle before the transfers are read, because at slow a
    transfer ends after the next clock edge's feedthrough has begun. Each transfer's glitch is its charge
    beyond the ideal ramp up to the midpoints between its 50 % point and its neighbours'.
    """
    time = np.asarray(time, dtype=float)
    grid, current = deconvolved_current(time, vdiff, ohm, farad)
    rises = crossings(time, clock, vdd / 2, rising=True)
    if rises.size < len(pattern):
        raise MeasurementError(f"ck0 rises {rises.size} times for {len(pattern)} cycles")
    rises = rises[:len(pattern)]
    if np.any(np.abs(np.diff(rises) - PERIOD) > CYCLE_TOLERANCE):
        raise MeasurementError("ck0 does not rise once a period")
    if rises[-1] + PERIOD - LEAD > time[-1]:
        raise MeasurementError("the run ends within the last cycle")
    falls = np.array([first_crossing(time, clock, vdd / 2, rise, rising=False) for rise in rises])
    high = float(np.mean(falls - rises))
    if not 0.2 * PERIOD < high < 0.8 * PERIOD:
        raise MeasurementError(f"ck0 is high for {high * 1e12:.0f} ps of its period")
    held = [n for n, move in enumerate(pattern) if not move and (n == 0 or not pattern[n - 1])]
    moved = [n for n, move in enumerate(pattern) if move]
    if not held or not moved:
        raise MeasurementError("the pattern needs two held cycles in turn and moved cycles")
    rest = float(np.median(current[grid < rises[0] - LEAD]))

    # feedthrough of one cycle, taken out of every cycle
    offsets = np.arange(-LEAD, PERIOD - LEAD, GRID)
    feedthrough = np.mean([np.interp(rises[n] + offsets, grid, current) - rest for n in held], axis=0)
    clean = current - rest
    for rise in rises:
        inside = (grid >= rise - LEAD) & (grid < rise + PERIOD - LEAD)
        clean[inside] -= np.interp(grid[inside] - rise, offsets, feedthrough)
    split = offsets < high - LEAD
    rise_feedthrough = float(np.trapezoid(feedthrough[split], offsets[split]))
    fall_feedthrough = float(np.trapezoid(feedthrough[~split], offsets[~split]))

    # transfers
    transfers = []
    for n in moved:
        sign = pattern[n]
        inside = (grid > rises[n]) & (grid < rises[n] + PERIOD + 100e-12)
        rough = sign * np.percentile(sign * clean[inside], 75)
        middle_on = transfer(grid, clean, rises[n], 0.0, rough)[1]
        middle_off = transfer(grid, clean, middle_on, rough, 0.0)[1]
        plateau = (middle_on + middle_off) / 2
        level = mean_between(grid, clean, plateau - PLATEAU, plateau + PLATEAU)
        if sign * level <= 0:
            raise MeasurementError(f"cycle {n} moves the output against its data")
        transfers.append(("on", rises[n], 0.0, level, transfer(grid, clean, rises[n], 0.0, level)))
        transfers.append(("off", falls[n], level, 0.0, transfer(grid, clean, plateau, level, 0.0)))
    middles = np.array([points[1] for *_, points in transfers])
    if np.any(np.diff(middles) <= 0):
        raise MeasurementError("the transfers do not follow each other in time")
    on_delay = np.mean([points[1] - edge for kind, edge, _, _, points in transfers if kind == "on"])
    off_delay = np.mean([points[1] - edge for kind, edge, _, _, points in transfers if kind == "off"])
    edge = np.mean([points[2] - points[0] for *_, points in transfers])

    # glitch
    bounds = np.concatenate([[middles[0] - PERIOD / 4], (middles[1:] + middles[:-1]) / 2, [middles[-1] + PERIOD / 4]])
    if bounds[-1] > grid[-1]:
        raise MeasurementError("the run ends before the last transfer has settled")
    glitches = [np.sign(after - before) * ramp_charge(grid, clean, bounds[index], bounds[index + 1], before, after,
                                                      points[1], points[2] - points[0])
                for index, (_, _, before, after, points) in enumerate(transfers)]
    return {
        "on_delay": on_delay,
        "off_delay": off_delay,
        "edge": edge,
        "glitch": float(np.mean(glitches)),
        "feedthrough_rise": rise_feedthrough,
        "feedthrough_fall": fall_feedthrough,
        "step": float(np.mean([abs(after - before) for *_, before, after, _ in transfers])),
    }


# clock

def settled_phases(time, clocks, vdd, period=PERIOD, tolerance=SETTLED_EDGE):
    """Rising and falling crossings of each phase in the last whole cycle, relative to ck0's rise.

    Phase k's rise is the one nearest k slots after ck0's, and its fall the first after that rise. The
    cycle before must give the same edges within tolerance.
    """
    if len(clocks) != PHASES:
        raise MeasurementError(f"expected {PHASES} phases, got {len(clocks)}")
    time = np.asarray(time, dtype=float)
    rises = [crossings(time, clock, vdd / 2, rising=True) for clock in clocks]
    falls = [crossings(time, clock, vdd / 2, rising=False) for clock in clocks]
    # the last ck0 rise after which every phase has risen and fallen
    references = rises[0][rises[0] + (PHASES - 1) * SLOT + period / 2 + SLOT / 2 < time[-1]]
    if references.size < 2:
        raise MeasurementError("fewer than two whole cycles of the four phases")
    cycles = []
    for reference in references[-2:]:
        rise, fall = [], []
        for phase in range(PHASES):
            target = reference + phase * SLOT
            if rises[phase].size == 0:
                raise MeasurementError(f"ck{phase} never rises")
            nearest = rises[phase][np.argmin(np.abs(rises[phase] - target))]
            if abs(nearest - target) > SLOT / 2:
                raise MeasurementError(f"ck{phase} rises {(nearest - reference) * 1e12:.0f} ps after ck0, "
                                       f"not in slot {phase}")
            later = falls[phase][falls[phase] > nearest]
            if later.size == 0 or later[0] > nearest + period:
                raise MeasurementError(f"ck{phase} does not fall within the period after its rise")
            rise.append(nearest - reference)
            fall.append(later[0] - reference)
        cycles.append((np.array(rise), np.array(fall)))
    (rise_before, fall_before), (rise, fall) = cycles
    moved = max(np.abs(rise - rise_before).max(), np.abs(fall - fall_before).max())
    if moved > tolerance:
        raise MeasurementError(f"the phase edges still move {moved * 1e12:.1f} ps a cycle")
    return rise, fall


def clock_start(time, clocks, pd, vdd):
    time = np.asarray(time, dtype=float)
    if pd[0] < vdd / 2:
        raise MeasurementError("the clock run does not start in power-down")
    release = one_crossing(time, pd, vdd / 2, rising=False)
    edges = [crossings(time, clock, vdd / 2, rising=True) for clock in clocks]
    return phase_start(edges, release, time[-1])


# bias

def exponential_fit(time, deviation):
    """Amplitude at time[0] and time constant of the single exponential nearest deviation in least squares."""
    span = time - time[0]

    def residual(tau):
        shape = np.exp(-np.minimum(span / tau, 60))
        # sums rather than np.dot, whose threads crawl on a busy machine
        amplitude = np.sum(deviation * shape) / np.sum(shape * shape)
        return np.sum((deviation - amplitude * shape) ** 2), amplitude

    taus = np.geomspace(*TAU_RANGE, 400)
    errors = [residual(tau)[0] for tau in taus]
    best = int(np.argmin(errors))
    if best in (0, taus.size - 1):
        raise MeasurementError("the recovery's time constant lies outside the fit's range")
    low, high = np.log(taus[best - 1]), np.log(taus[best + 1])
    for _ in range(60):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if residual(np.exp(first))[0] < residual(np.exp(second))[0]:
            high = second
        else:
            low = first
    tau = float(np.exp((low + high) / 2))
    return residual(tau)[1], tau


def bias_recovery(time, current, pd, vdd, step=GRID):
    """The cell current's fraction of its final value at its kick's peak after release, and its time constant.

    The fit starts at the largest deviation found after the cells conduct, and runs to the end of the run.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    pd = np.asarray(pd, dtype=float)
    if pd[0] < vdd / 2:
        raise MeasurementError("the bias run does not start in power-down")
    release = one_crossing(time, pd, vdd / 2, rising=False)
    stop = time[-1]
    if stop - FINAL_WINDOW < release:
        raise MeasurementError("the run ends before the final window")
    final = mean_between(time, current, stop - FINAL_WINDOW, stop)
    if final <= 0:
        raise MeasurementError("the cells carry no current at the end of the run")
    early = mean_between(time, current, stop - FINAL_WINDOW, stop - FINAL_WINDOW / 2)
    late = mean_between(time, current, stop - FINAL_WINDOW / 2, stop)
    if abs(late - early) > FINAL_DRIFT * final:
        raise MeasurementError("the cell current still drifts at the end of the run")
    grid = np.arange(release, stop, step)
    deviation = np.interp(grid, time, current) / final - 1
    conducting = np.nonzero(deviation > -0.5)[0]
    if conducting.size == 0:
        raise MeasurementError("the cells never conduct after release")
    start = grid[conducting[0]] + TURN_ON
    search = np.nonzero((grid >= start) & (grid <= start + PEAK_SEARCH))[0]
    if search.size == 0:
        raise MeasurementError("the cells conduct only at the end of the run")
    peak = search[np.argmax(np.abs(deviation[search]))]
    amplitude, tau = exponential_fit(grid[peak:], deviation[peak:])
    return 1 + amplitude, tau


# all blocks

def block_parameters(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasurementError("SIGNOFF_CORNER is not set")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", ""))
    except ValueError:
        raise MeasurementError("SIGNOFF_VDD is not a number") from None
    shutil.copy(kit_file("libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")

    tables = run_deck(ARRAY_DECK, folder, {
        "model_array.txt": ["position", "array_p", "array_n", "termination_p", "termination_n", "drop_p", "drop_n"],
        "model_capacitance.txt": ["hertz", "capacitance_side"],
    })
    array, capacitance = tables["model_array.txt"], tables["model_capacitance.txt"]
    currents = cell_currents(array["position"], array["array_p"], array["array_n"])
    termination = termination_ohm(array["drop_p"][0], array["drop_n"][0],
                                  array["termination_p"][0], array["termination_n"][0])
    output_farad = side_capacitance(capacitance["hertz"], capacitance["capacitance_side"])

    pulse = run_deck(PULSE_DECK, folder, {"model_pulse.txt": ["time", "vdiff", "ck0"]})["model_pulse.txt"]
    # The cell's current is deconvolved from vdiff with the model's own side resistance and capacitance,
    # rather than read at the array's pins, so that the model's output pole gives back this vdiff.
    side_ohm = 1 / (1 / termination + 1 / LOAD_OHM)
    figures = pulse_figures(pulse["time"], pulse["vdiff"], pulse["ck0"], vdd, side_ohm, output_farad + LOAD_FARAD)
    expected = 2 * currents[PULSE_CELL]
    if abs(figures["step"] / expected - 1) > STEP_TOLERANCE:
        raise MeasurementError(f"the pulse bench's step of {figures['step'] * 1e6:.1f} uA is not twice "
                               f"cell {PULSE_CELL}'s {currents[PULSE_CELL] * 1e6:.1f} uA")

    names = [f"ck{phase}" for phase in range(PHASES)]
    clock = run_deck(CLOCK_DECK, folder, {"model_clock.txt": ["time", "pd"] + names})["model_clock.txt"]
    clocks = [clock[name] for name in names]
    rise, fall = settled_phases(clock["time"], clocks, vdd)
    start = clock_start(clock["time"], clocks, clock["pd"], vdd)

    bias = run_deck(BIAS_DECK, folder, {"model_bias.txt": ["time", "pd", "cell"]})["model_bias.txt"]
    fraction, tau = bias_recovery(bias["time"], bias["cell"], bias["pd"], vdd)

    parameters = {
        "corner": corner,
        "vdd": vdd,
        "cell_current_ua": [float(value * 1e6) for value in currents],
        "termination_ohm": termination,
        "output_capacitance_ff": output_farad * 1e15,
        "phase_rise_ps": [float(value * 1e12) for value in rise],
        "phase_fall_ps": [float(value * 1e12) for value in fall],
        "on_delay_ps": figures["on_delay"] * 1e12,
        "off_delay_ps": figures["off_delay"] * 1e12,
        "edge_ps": figures["edge"] * 1e12,
        "glitch_fc": figures["glitch"] * 1e15,
        "feedthrough_rise_fc": figures["feedthrough_rise"] * 1e15,
        "feedthrough_fall_fc": figures["feedthrough_fall"] * 1e15,
        "clock_start_ns": start * 1e9,
        "bias_start_fraction": fraction,
        "bias_tau_ns": tau * 1e9,
    }
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters


def printed_figures(parameters):
    """The scalars as printed: lists by index, and the cell currents as the four sub-DACs' sums."""
    figures = {}
    for name, value in parameters.items():
        if name == "corner":
            continue
        if name == "cell_current_ua":
            for subdac in range(CELLS // CELLS_PER_SUBDAC):
                cells = value[subdac * CELLS_PER_SUBDAC:(subdac + 1) * CELLS_PER_SUBDAC]
                figures[f"subdac_current_ua_{subdac}"] = float(np.sum(cells))
        elif isinstance(value, list):
            figures.update({f"{name}_{index}": item for index, item in enumerate(value)})
        else:
            figures[name] = value
    return figures


def main():
    return run_command(lambda folder: printed_figures(block_parameters(folder)), "model_blocks")


if __name__ == "__main__":
    sys.exit(main())
