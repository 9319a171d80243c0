import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.driver import driver_figures
from measure.table import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
VLOW = 0.86
SOURCE = 0.51
STEP = 1e-12
STOP = 12e-9
DELAY = 200e-12
EDGE = 20e-12


def square(time, changes, start):
    """A logic wave with EDGE ramps: start level, then toggled at each change time."""
    levels = [float(start)]
    points = [0.0]
    for when in changes:
        points += [when - EDGE / 2, when + EDGE / 2]
        levels += [levels[-1], 1.0 - levels[-1]]
    return VDD * np.interp(time, points, levels)


def bench_inputs(time, d_changes=(3.2e-9, 7e-9, 9e-9, 11e-9), z_changes=(3.2e-9, 8e-9), pd_changes=(10e-9,),
                 stop_clock=6e-9):
    """Stimulus as benches/driver.sp applies it: clocked from 1 ns, transparent from stop_clock."""
    ticks = list(np.arange(1e-9, stop_clock, 0.5e-9))
    ck = square(time, ticks + [stop_clock], 0)
    cl = square(time, ticks, 1)
    return {"ck": ck, "cl": cl, "d": square(time, d_changes, 1), "z": square(time, z_changes, 0),
            "pd_n": square(time, pd_changes, 1)}


def model_states(time, inputs):
    """Logical output of an ideal driver after every input edge: 1 steers to outn, None is powered down."""
    names = ["ck", "cl", "d", "z", "pd_n"]
    logic = {name: inputs[name] > VDD / 2 for name in names}
    changes = np.unique(np.concatenate([np.nonzero(np.diff(logic[name]))[0] + 1 for name in names]))
    latch = bool(logic["d"][0])
    states = []
    previous = object()
    for index in np.concatenate([[0], changes]):
        if logic["cl"][index]:
            latch = bool(logic["d"][index])
        if not logic["pd_n"][index]:
            state = None
        elif logic["ck"][index]:
            state = latch
        else:
            state = bool(logic["z"][index])
        if state != previous:
            states.append((time[index], state))
            previous = state
    return states


def gate_waves(time, states, rise=40e-12, fall=120e-12, low=None, high=None, clamp=300e-12):
    """gp and gn of an ideal driver: a linear rise and fall DELAY after each change of state.

    low and high map a change index to that hold's low or high level, so a worst can be planted."""
    low = low or {}
    high = high or {}
    waves = {}
    for name, steer in (("gp", False), ("gn", True)):
        points, levels = [], []
        for index, (when, state) in enumerate(states):
            target = 0.0 if state is None else (high.get(index, VDD) if state == steer else low.get(index, VLOW))
            if not points:
                points, levels = [0.0], [target]
                continue
            rising = target > levels[-1]
            duration = clamp if state is None else (rise if rising else fall)
            points += [when + DELAY, when + DELAY + duration]
            levels += [levels[-1], target]
        waves[name] = np.interp(time, points, levels)
    return waves


def run(inputs=None, states=None, time=None, **gates):
    time = np.arange(0, STOP, STEP) if time is None else time
    inputs = inputs or bench_inputs(time)
    states = model_states(time, inputs) if states is None else states
    waves = gate_waves(time, states, **gates)
    common = np.where(inputs["pd_n"] > VDD / 2, SOURCE, 0.0)
    return driver_figures(time, waves["gp"], waves["gn"], common, np.full_like(time, VLOW), **inputs, vdd=VDD)


def test_ideal_driver_gives_its_levels_and_crossing():
    figures = run()
    assert figures["high_level_v"] == pytest.approx(VDD, abs=1e-6)
    assert figures["low_level_v"] == pytest.approx(VLOW, abs=1e-6)
    assert figures["low_above_source_mv"] == pytest.approx(350, abs=0.1)
    assert figures["hold_low_above_vlow_mv"] == pytest.approx(0, abs=0.1)
    # a 40 ps rise against a 120 ps fall crosses three quarters up the swing
    assert figures["crossing_fraction"] == pytest.approx(0.75, abs=0.01)
    assert figures["crossing_v"] == pytest.approx(VLOW + 0.75 * (VDD - VLOW), abs=0.003)
    assert figures["truth_errors"] == 0


def test_truth_table_is_printed_for_every_state():
    figures = run()
    assert figures["truth_d1_z0_gn_v"] == pytest.approx(VDD, abs=1e-6)
    assert figures["truth_d1_z0_gp_v"] == pytest.approx(VLOW, abs=1e-6)
    assert figures["truth_d0_z1_gn_v"] == pytest.approx(VLOW, abs=1e-6)
    assert figures["truth_pd_d1_z0_gn_v"] == pytest.approx(0, abs=1e-6)
    names = {name for name in figures if name.startswith("truth_") and name.endswith("_v")}
    assert len(names) == 12


def test_swapped_edges_put_the_crossing_low():
    figures = run(rise=120e-12, fall=40e-12)
    assert figures["crossing_fraction"] == pytest.approx(0.25, abs=0.01)


def test_the_model_switches_on_every_data_and_zero_edge():
    time = np.arange(0, STOP, STEP)
    states = model_states(time, bench_inputs(time))
    assert [state for _, state in states] == [False, True, False, True, False, True, False, True, False, True,
                                              False, True, False, None]


@pytest.mark.parametrize("index", [2, 8])
def test_lowest_crossing_is_found_wherever_it_is(index):
    time = np.arange(0, STOP, STEP)
    inputs = bench_inputs(time)
    states = model_states(time, inputs)
    even = gate_waves(time, states, rise=40e-12, fall=40e-12)
    steep = gate_waves(time, states)
    window = np.abs(time - states[index][0] - 250e-12) < 250e-12
    gp = np.where(window, even["gp"], steep["gp"])
    gn = np.where(window, even["gn"], steep["gn"])
    common = np.where(inputs["pd_n"] > VDD / 2, SOURCE, 0.0)
    figures = driver_figures(time, gp, gn, common, np.full_like(time, VLOW), **inputs, vdd=VDD)
    assert figures["crossing_fraction"] == pytest.approx(0.5, abs=0.01)
    assert figures["crossing_v"] == pytest.approx((VLOW + VDD) / 2, abs=0.003)


@pytest.mark.parametrize("index", [11, 12])
def test_highest_static_low_is_the_worst_wherever_it_is(index):
    # change 11 holds the transparent states (d, z) = (1, 1) and (1, 0), change 12 holds (0, 0)
    figures = run(low={index: VLOW + 0.04})
    assert figures["low_above_source_mv"] == pytest.approx(390, abs=0.1)
    assert figures["low_level_v"] == pytest.approx(VLOW + 0.04, abs=1e-6)


@pytest.mark.parametrize("index", [10, 12])
def test_lowest_static_high_is_the_worst_wherever_it_is(index):
    figures = run(high={index: VDD - 0.05})
    assert figures["high_level_v"] == pytest.approx(VDD - 0.05, abs=1e-6)


@pytest.mark.parametrize("index", [1, 8])
def test_least_settled_hold_is_the_worst_wherever_it_is(index):
    figures = run(low={index: VLOW + 0.02, 4: VLOW + 0.01})
    assert figures["hold_low_above_vlow_mv"] == pytest.approx(20, abs=0.1)


def test_a_driver_that_passes_z_while_transparent_fails_the_truth_table():
    time = np.arange(0, STOP, STEP)
    inputs = bench_inputs(time)
    states = model_states(time, inputs)
    # from 6 ns on, steer by z: (d, z) = (0, 1) and (1, 0) come out wrong
    wrong = [(when, state) for when, state in states if when < 6e-9]
    wrong += [(6e-9, True), (8e-9, False), (10e-9, None)]
    assert run(inputs=inputs, states=wrong, time=time)["truth_errors"] == 2


def test_swapped_outputs_fail_every_active_state():
    time = np.arange(0, STOP, STEP)
    inputs = bench_inputs(time)
    swapped = [(when, None if state is None else not state) for when, state in model_states(time, inputs)]
    assert run(inputs=inputs, states=swapped, time=time)["truth_errors"] == 4


def test_a_gate_left_at_vlow_in_power_down_fails():
    time = np.arange(0, STOP, STEP)
    inputs = bench_inputs(time)
    states = model_states(time, inputs)
    waves = gate_waves(time, states)
    powered_down = time > 10.2e-9
    gn = np.where(powered_down, VLOW, waves["gn"])
    common = np.where(inputs["pd_n"] > VDD / 2, SOURCE, 0.0)
    figures = driver_figures(time, waves["gp"], gn, common, np.full_like(time, VLOW), **inputs, vdd=VDD)
    assert figures["truth_errors"] == 2


@pytest.mark.parametrize("changes, message", [
    ({"z_changes": (3.2e-9,)}, "with z = 0"),
    ({"pd_changes": ()}, "powered down"),
    ({"stop_clock": 12.5e-9}, "never high together"),
])
def test_a_bench_that_misses_a_state_fails(changes, message):
    time = np.arange(0, STOP, STEP)
    inputs = bench_inputs(time, **changes)
    with pytest.raises(MeasurementError, match=message):
        run(inputs=inputs, time=time)


def test_a_glitch_in_a_still_hold_fails():
    time = np.arange(0, STOP, STEP)
    inputs = bench_inputs(time)
    states = model_states(time, inputs)
    waves = gate_waves(time, states)
    # the edge at 3.5 ns leaves the state alone (z has turned 1 while d was 1); a swap and back is a glitch
    glitch = (time > 3.7e-9) & (time < 3.8e-9)
    gp = np.where(glitch, waves["gn"], waves["gp"])
    gn = np.where(glitch, waves["gp"], waves["gn"])
    common = np.where(inputs["pd_n"] > VDD / 2, SOURCE, 0.0)
    with pytest.raises(MeasurementError, match="3.500 ns"):
        driver_figures(time, gp, gn, common, np.full_like(time, VLOW), **inputs, vdd=VDD)


def test_a_driver_that_ignores_the_clock_fails():
    time = np.arange(0, STOP, STEP)
    inputs = bench_inputs(time)
    states = [(0.0, False), (7e-9, True), (9e-9, False), (10e-9, None)]
    with pytest.raises(MeasurementError, match="no clock edge"):
        run(inputs=inputs, states=states, time=time)


COLUMNS = ["time", "gp", "gn", "common", "ck", "cl", "d", "z", "pd_n", "vlow"]


def written_table(step=2e-12):
    time = np.arange(0, STOP, step)
    inputs = bench_inputs(time)
    waves = gate_waves(time, model_states(time, inputs))
    columns = {"time": time, **waves, "common": np.where(inputs["pd_n"] > VDD / 2, SOURCE, 0.0),
               "vlow": np.full_like(time, VLOW), **inputs}
    rows = "\n".join(" ".join(f"{columns[name][index]:.9e}" for name in COLUMNS) for index in range(time.size))
    return " ".join(COLUMNS) + "\n" + rows + "\n"


def run_post(folder, text):
    if text is not None:
        (folder / "driver.txt").write_text(text)
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "measure.driver_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_reads_a_written_table(tmp_path):
    done = run_post(tmp_path, written_table())
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    assert float(figures["low_above_source_mv"]) == pytest.approx(350, abs=0.1)
    assert float(figures["crossing_fraction"]) == pytest.approx(0.75, abs=0.01)
    assert float(figures["truth_errors"]) == 0


@pytest.mark.parametrize("text", [None, "", "time gp gn common ck cl d z pd_n\n0 1 1 1 1 1 1 1 1\n1e-9 1 1 1 1 1 1 1 1\n",
                                  "time gp gn common ck cl d z pd_n vlow\n0 1 1 1 1 1 1 1 1 x\n"])
def test_post_fails_on_a_missing_or_garbled_table(tmp_path, text):
    done = run_post(tmp_path, text)
    assert done.returncode != 0
    assert "low_above_source_mv" not in done.stdout
