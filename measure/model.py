"""Runs the real-number model (model/*.sv around rtl/conversion_control.sv) in Icarus and measures it."""

import argparse
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from numbers import Real
from pathlib import Path

import numpy as np

from .edges import crossings
from .linearity import CODES, dac_full_scale, linearity
from .record import LSB_VOLTS, SAMPLE_PERIOD, overlapped
from .slots import best_delay, code_errors, fit, mid_slot_levels
from .spectrum import resample, sndr_db
from .table import MeasurementError, read_table
from .tone import DELAYS, LATENCY_CYCLES, tone_figures

ROOT = Path(__file__).resolve().parents[1]
RUN_FOLDER = ROOT / "build" / "model_work"
# The model's files come first, so that their timescale carries over to the RTL and the tone source.
SOURCES = sorted((ROOT / "model").glob("*.sv")) + [ROOT / "rtl" / "conversion_control.sv",
                                                    ROOT / "benches" / "tone_source.sv"]

# Each run writes the corner's parameters as NAME.parameters, a line "name value" per number and lists
# as name[index], in this order, which model/model_parameters.sv reads back.
PARAMETER_ORDER = [
    ("vdd", None), ("cell_current_ua", 64), ("termination_ohm", None), ("output_capacitance_ff", None),
    ("phase_rise_ps", 4), ("phase_fall_ps", 4), ("on_delay_ps", None), ("off_delay_ps", None),
    ("edge_ps", None), ("glitch_fc", None), ("feedthrough_rise_fc", None), ("feedthrough_fall_fc", None),
    ("clock_start_ns", None), ("bias_start_fraction", None), ("bias_tau_ns", None),
]

# The benches release pd and rst_n at their 50 % crossing, 0.315 ns.
RELEASE = 0.315e-9
CYCLE = 4 * SAMPLE_PERIOD
# The first clk_out edge is the third ck0 rise after the clocks start.
GATE_CYCLES = 2
TONE_STOP = 53e-9
WORKERS = 2
# Each step carries the average current over it, so every charge reaches the pole whole and the
# figures hardly depend on the step: 4 ps moves the tone's and a long record's SNDR by under 0.001 dB
# from 1 ps. The tone, compared with the transistors, keeps 1 ps; the long runs take 4 ps.
TONE_STEP_PS = 1.0
LONG_STEP_PS = 4.0

# Sub-DAC steps: each code held for two cycles, read in the second
HOLD_CYCLES = 2

# Long spectra: odd bins, so that every tone takes every phase of the record, 125 MHz apart
SPECTRUM_SAMPLES = 4096
SPECTRUM_BINS = (61, 189, 317, 445, 573, 701, 829, 957)
SPECTRUM_BAND_BINS = 1024
POINTS_PER_SAMPLE = 32

# Bursts
BURST_SAMPLES = 256
BURST_SLEEP_NS = 50.0
BURSTS = 4
BURST_SEED = 1
WAKE_TOLERANCE_LSB = 0.5

# Records start once the cells are within 1e-4 of their current, at least 8 slots after sample 0.
BIAS_SETTLE_TAUS = 9.2
LEAST_SKIP_SLOTS = 8


def model_folder(folder):
    """The given folder, else the sign-off run's folder, else build/model_work."""
    folder = folder or os.environ.get("SIGNOFF_DIR") or RUN_FOLDER
    return Path(folder).resolve()


def load_parameters(source):
    """A checked parameter set from a mapping or a JSON file; any missing key or garbled value fails."""
    if isinstance(source, (str, Path)):
        path = Path(source)
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        try:
            source = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise MeasurementError(f"{path}: {error}") from None
    if not isinstance(source, dict):
        raise MeasurementError("the model parameters are not one JSON object")
    if not isinstance(source.get("corner"), str):
        raise MeasurementError("the model parameters name no corner")
    parameters = {"corner": source["corner"]}
    for key, length in PARAMETER_ORDER:
        if key not in source:
            raise MeasurementError(f"the model parameters have no {key}")
        value = source[key]
        if length is None:
            parameters[key] = number(key, value)
        else:
            if not isinstance(value, (list, tuple)) or len(value) != length:
                raise MeasurementError(f"{key} must be a list of {length} numbers")
            parameters[key] = [number(f"{key}[{index}]", item) for index, item in enumerate(value)]
    check_ranges(parameters)
    return parameters


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number: {value!r}")
    return float(value)


def check_ranges(parameters):
    positive = ["vdd", "termination_ohm", "edge_ps"]
    not_negative = ["output_capacitance_ff", "on_delay_ps", "off_delay_ps", "clock_start_ns", "bias_tau_ns"]
    for key in positive:
        if parameters[key] <= 0:
            raise MeasurementError(f"{key} must be positive, not {parameters[key]}")
    for key in not_negative:
        if parameters[key] < 0:
            raise MeasurementError(f"{key} must not be negative, not {parameters[key]}")
    if min(parameters["cell_current_ua"]) <= 0:
        raise MeasurementError("every cell current must be positive")
    # The release kick overshoots: about 2.1 times the final current at fast.
    if not 0 < parameters["bias_start_fraction"] <= 4:
        raise MeasurementError(f"bias_start_fraction {parameters['bias_start_fraction']} is out of range")
    if abs(parameters["phase_rise_ps"][0]) > 1e-3:
        raise MeasurementError("phase_rise_ps[0] must be 0")
    for rise, fall in zip(parameters["phase_rise_ps"], parameters["phase_fall_ps"]):
        if (fall - rise) % 1000 == 0:
            raise MeasurementError(f"a phase rising at {rise} ps and falling at {fall} ps has no high time")


def write_parameters(parameters, path):
    lines = []
    for key, length in PARAMETER_ORDER:
        if length is None:
            lines.append(f"{key} {parameters[key]!r}")
        else:
            lines += [f"{key}[{index}] {value!r}" for index, value in enumerate(parameters[key])]
    path.write_text("\n".join(lines) + "\n")


def compile_bench(bench, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-s", bench, "-o", str(program)] + [str(path) for path in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not program.is_file():
        raise MeasurementError(f"iverilog failed on {bench}: {(result.stderr or result.stdout).strip()[:2000]}")
    return program


def simulate(program, parameters, folder, name, arguments, stop, names):
    """Runs one model bench; a failed run or a table that stops short of stop fails."""
    folder = Path(folder).resolve()
    parameter_path = folder / f"{name}.parameters"
    table_path = folder / f"{name}.txt"
    write_parameters(parameters, parameter_path)
    table_path.unlink(missing_ok=True)
    plusargs = [f"+parameters={parameter_path}", f"+table={table_path}"]
    plusargs += [f"+{key}={value}" for key, value in arguments.items()]
    result = subprocess.run(["vvp", "-n", str(program)] + plusargs, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise MeasurementError(f"the model run {name} failed: {(result.stdout + result.stderr).strip()[-2000:]}")
    table = read_table(table_path, names)
    if table["time"][-1] < stop - 2e-12 * arguments["step_ps"] * arguments.get("stride", 1):
        raise MeasurementError(f"the model run {name} stopped at {table['time'][-1]:.4g} s of {stop:.4g} s")
    return table


def run_bench(bench, parameters, folder, name, arguments, stop, names):
    program = compile_bench(bench, folder)
    return simulate(program, parameters, folder, name, arguments, stop, names)


def write_codes(codes, path):
    codes = np.asarray(codes)
    if codes.size % 4 or codes.min() < -8 or codes.max() > 7:
        raise MeasurementError("codes must be whole groups of four within -8 to 7")
    path.write_text("".join(f"{code & 15:x}\n" for code in codes.tolist()))


def first_edge(time, clock, vdd, after=0.0):
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasurementError("the launch clock never rises")
    return edges[0]


def settle_slots(parameters):
    """Slots from sample 0's slot to the start of a record, in whole cycles."""
    bias = BIAS_SETTLE_TAUS * parameters["bias_tau_ns"] * 1e-9 - (GATE_CYCLES + LATENCY_CYCLES) * CYCLE
    return 4 * math.ceil(max(LEAST_SKIP_SLOTS * SAMPLE_PERIOD, bias) / CYCLE)


def first_clock_estimate(parameters):
    return RELEASE + parameters["clock_start_ns"] * 1e-9 + GATE_CYCLES * CYCLE


def run_tone(parameters, folder=None):
    """The model on the transistor tone bench's stimulus, measured as the transistor tone.

    Returns model_sndr_db, model_code_errors, model_full_scale_mv and model_output_delay_ps.
    """
    parameters = load_parameters(parameters)
    table = run_bench("tone_model_bench", parameters, model_folder(folder), "model_tone",
                      {"step_ps": TONE_STEP_PS}, TONE_STOP, ["time", "vdiff", "clk_out", "reset"])
    sndr, errors, full_scale, delay = tone_figures(table["time"], table["vdiff"], table["clk_out"],
                                                   parameters["vdd"], LATENCY_CYCLES)
    return {
        "model_sndr_db": float(sndr),
        "model_code_errors": int(errors),
        "model_full_scale_mv": float(full_scale * 1e3),
        "model_output_delay_ps": float(delay * 1e12),
    }


def run_record(parameters, folder, name, codes, stop, cyclic=False, program=None):
    """The model on a record of codes from release on (record_model_bench), as a table to stop (s)."""
    folder = Path(folder).resolve()
    program = program or compile_bench("record_model_bench", folder)
    write_codes(codes, folder / f"{name}.codes")
    arguments = {"step_ps": LONG_STEP_PS, "stop_ns": stop * 1e9, "codes": folder / f"{name}.codes",
                 "samples": len(codes), "cyclic": int(cyclic)}
    return simulate(program, parameters, folder, name, arguments, stop, ["time", "vdiff", "clk_out"])


def step_codes(subdac, idle_cycles):
    """Codes -8 to +7 on one sub-DAC's lane, each for HOLD_CYCLES, the other lanes at 0."""
    groups = np.zeros((idle_cycles + CODES.size * HOLD_CYCLES, 4), dtype=int)
    groups[idle_cycles:, subdac] = np.repeat(CODES, HOLD_CYCLES)
    return groups.reshape(-1)


def subdac_levels(parameters, table, subdac, idle_cycles):
    """The sub-DAC's output at each code: the mean of its two mid-slot levels in the code's last cycle."""
    time, vdiff = table["time"], table["vdiff"]
    launch = first_edge(time, table["clk_out"], parameters["vdd"])
    rise = parameters["phase_rise_ps"][subdac] % 1000 * 1e-12
    high = (parameters["phase_fall_ps"][subdac] - parameters["phase_rise_ps"][subdac]) % 1000 * 1e-12
    middle = (parameters["on_delay_ps"] + parameters["off_delay_ps"]) / 2 * 1e-12 + high / 2
    cycles = idle_cycles + np.arange(CODES.size) * HOLD_CYCLES + HOLD_CYCLES - 1 + LATENCY_CYCLES
    centres = launch + cycles * CYCLE + rise + middle
    points = np.concatenate([centres - SAMPLE_PERIOD / 2, centres + SAMPLE_PERIOD / 2])
    if points.max() > time[-1]:
        raise MeasurementError("the sub-DAC steps reach past the end of the run")
    return np.interp(points, time, vdiff).reshape(2, -1).mean(axis=0)


def subdac_full_scale(parameters, folder=None):
    """Each sub-DAC's full scale (code -8 to +7) from a model run per sub-DAC, others at code 0.

    Returns model_subdac_full_scale_mv (four values), model_fs_mismatch_pct (largest deviation of a
    full scale from the mean of the four), model_dac_full_scale_mv, model_inl_lsb and model_dnl_lsb.
    """
    parameters = load_parameters(parameters)
    folder = model_folder(folder)
    program = compile_bench("record_model_bench", folder)
    idle_cycles = math.ceil(BIAS_SETTLE_TAUS * parameters["bias_tau_ns"]) + 2
    cycles = idle_cycles + CODES.size * HOLD_CYCLES + LATENCY_CYCLES + 2
    stop = first_clock_estimate(parameters) + cycles * CYCLE

    def one(subdac):
        table = run_record(parameters, folder, f"model_subdac{subdac}", step_codes(subdac, idle_cycles), stop,
                           program=program)
        return subdac_levels(parameters, table, subdac, idle_cycles)

    with ThreadPoolExecutor(WORKERS) as pool:
        curves = np.array(list(pool.map(one, range(4))))
    inl, dnl, mismatch, full_scales = linearity(curves)
    return {
        "model_subdac_full_scale_mv": (full_scales * 1e3).tolist(),
        "model_fs_mismatch_pct": float(mismatch),
        "model_dac_full_scale_mv": float(dac_full_scale(full_scales) * 1e3),
        "model_inl_lsb": float(inl),
        "model_dnl_lsb": float(dnl),
    }


def tone_record(bin_number, samples=SPECTRUM_SAMPLES):
    phase = 2 * np.pi * bin_number * np.arange(samples) / samples
    return np.clip(np.round(7.5 * np.sin(phase) - 0.5), -8, 7).astype(int)


def spectrum_figures(record, signal_bin, band_bins):
    """SNDR and SFDR (dB) of one coherent record in bins 1 to band_bins."""
    power = np.abs(np.fft.rfft(record)) ** 2
    band = power[1:band_bins + 1].copy()
    band[signal_bin - 1] = 0.0
    if power[signal_bin] <= 0 or band.max() <= 0:
        raise MeasurementError("no signal or no noise in the band")
    return sndr_db(record, band_bins, signal_bin), 10 * np.log10(power[signal_bin] / band.max())


def held_record(codes, points=POINTS_PER_SAMPLE):
    """The ideal overlapped output of a repeating record, points per sample."""
    return np.repeat(overlapped(codes).astype(float), points)


def long_tone(parameters, folder, program, bin_number):
    codes = tone_record(bin_number)
    skip = settle_slots(parameters)
    length = SPECTRUM_SAMPLES * SAMPLE_PERIOD
    stop = first_clock_estimate(parameters) + LATENCY_CYCLES * CYCLE + skip * SAMPLE_PERIOD + length + 2 * CYCLE
    table = run_record(parameters, folder, f"model_spectrum_bin{bin_number}", codes, stop, cyclic=True,
                       program=program)
    time, vdiff = table["time"], table["vdiff"]
    start = first_edge(time, table["clk_out"], parameters["vdd"]) + LATENCY_CYCLES * CYCLE + skip * SAMPLE_PERIOD
    steps = np.roll(overlapped(codes), -skip)
    delay = best_delay(time, vdiff, start, steps, DELAYS)
    errors, _ = code_errors(mid_slot_levels(time, vdiff, start, SPECTRUM_SAMPLES, delay), steps)
    record = resample(time, vdiff, start, length, SPECTRUM_SAMPLES * POINTS_PER_SAMPLE)
    sndr, sfdr = spectrum_figures(record, bin_number, SPECTRUM_BAND_BINS)
    ideal, _ = spectrum_figures(held_record(codes), bin_number, SPECTRUM_BAND_BINS)
    return {"bin": bin_number, "frequency_mhz": bin_number / length * 1e-6, "sndr_db": float(sndr),
            "sfdr_db": float(sfdr), "ideal_sndr_db": float(ideal), "code_errors": int(errors)}


def run_long_spectrum(parameters, folder=None, bins=SPECTRUM_BINS):
    """SNDR and SFDR in 0 to 1 GHz of a 4096-sample record per tone, one model run per tone.

    Returns a list of dicts with bin, frequency_mhz, sndr_db, sfdr_db, ideal_sndr_db (the same codes
    through an ideal overlapped hold) and code_errors.
    """
    parameters = load_parameters(parameters)
    folder = model_folder(folder)
    program = compile_bench("record_model_bench", folder)
    for bin_number in bins:
        if not 0 < bin_number < SPECTRUM_BAND_BINS or bin_number % 2 == 0:
            raise MeasurementError(f"bin {bin_number} is not an odd bin within the band")
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda bin_number: long_tone(parameters, folder, program, bin_number), bins))


def burst_codes(samples=BURST_SAMPLES, seed=BURST_SEED):
    return np.random.default_rng(seed).integers(-8, 8, samples)


def burst_figures(time, vdiff, clock, ck0, pd, vdd, codes, release):
    """Wake and code errors of the burst released at release.

    The settled line is the gain and offset fitted over the burst's second half. Every slot from the
    first ck0 edge after release counts, the balanced zero before sample 0 included; the wake is the
    time from release to the middle of the last slot more than half an LSB off that line, and never
    earlier than the middle of the first slot that carries sample 0.
    """
    start_clock = first_edge(time, ck0, vdd, release)
    launch = first_edge(time, clock, vdd, release)
    entry = crossings(time, pd, vdd / 2, rising=True)
    entry = entry[entry > release]
    end = entry[0] if entry.size else time[-1]
    data_start = launch + LATENCY_CYCLES * CYCLE
    steps = overlapped(np.concatenate([[0], codes]))[1:]
    delay = best_delay(time, vdiff, data_start, steps, DELAYS)
    if data_start + delay + codes.size * SAMPLE_PERIOD > end:
        raise MeasurementError("the burst ends before its last sample")
    levels = mid_slot_levels(time, vdiff, data_start, codes.size, delay)
    errors, _ = code_errors(levels, steps)
    half = codes.size // 2
    gain, offset, _ = fit(levels[half:], steps[half:])

    before = int(round((data_start - start_clock) / SAMPLE_PERIOD))
    expected = np.concatenate([np.zeros(before), steps])
    all_levels = mid_slot_levels(time, vdiff, data_start - before * SAMPLE_PERIOD, expected.size, delay)
    middles = data_start - before * SAMPLE_PERIOD + delay + (np.arange(expected.size) + 0.5) * SAMPLE_PERIOD
    off = np.abs(all_levels - gain * expected - offset) > WAKE_TOLERANCE_LSB * LSB_VOLTS
    first_sample = middles[before] - release
    last_off = middles[np.nonzero(off)[0][-1]] - release if np.any(off) else 0.0
    return {"release_ns": float(release * 1e9), "first_sample_ns": float(first_sample * 1e9),
            "wake_ns": float(max(first_sample, last_off) * 1e9), "code_errors": int(errors)}


def run_burst(parameters, folder=None, bursts=BURSTS, samples=BURST_SAMPLES, sleep_ns=BURST_SLEEP_NS):
    """Bursts of samples with sleep_ns of power-down between them, from a start in power-down.

    Returns a list of dicts per burst: release_ns, first_sample_ns (release to the middle of the slot
    of sample 0), wake_ns and code_errors (over the burst's samples).
    """
    parameters = load_parameters(parameters)
    folder = model_folder(folder)
    name = "model_burst"
    codes = burst_codes(samples)
    program = compile_bench("burst_model_bench", folder)
    write_codes(codes, folder / f"{name}.codes")
    active_ns = (parameters["clock_start_ns"] + (GATE_CYCLES + LATENCY_CYCLES) * CYCLE * 1e9
                 + samples * SAMPLE_PERIOD * 1e9 + 3)
    stop = RELEASE + bursts * active_ns * 1e-9 + (bursts - 1) * sleep_ns * 1e-9
    arguments = {"step_ps": LONG_STEP_PS, "bursts": bursts, "active_ns": active_ns, "sleep_ns": sleep_ns,
                 "codes": folder / f"{name}.codes", "samples": codes.size, "cyclic": 0}
    table = simulate(program, parameters, folder, name, arguments, stop,
                     ["time", "vdiff", "clk_out", "reset", "pd", "ck0"])
    vdd = parameters["vdd"]
    held = np.maximum(table["pd"], vdd - table["reset"])
    releases = crossings(table["time"], held, vdd / 2, rising=False)
    if releases.size != bursts:
        raise MeasurementError(f"{releases.size} releases in a run of {bursts} bursts")
    return [burst_figures(table["time"], table["vdiff"], table["clk_out"], table["ck0"], table["pd"], vdd, codes,
                          release) for release in releases]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs the real-number model of Avelane on one parameter set.")
    parser.add_argument("run", choices=["tone", "subdacs", "spectrum", "burst"])
    parser.add_argument("parameters", help="parameter JSON of one corner")
    parser.add_argument("--folder", default=str(RUN_FOLDER), help="run folder")
    options = parser.parse_args(arguments)
    folder = Path(options.folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        if options.run == "tone":
            lines = [f"{key} = {value:.6g}" for key, value in run_tone(options.parameters, folder).items()]
        elif options.run == "subdacs":
            figures = subdac_full_scale(options.parameters, folder)
            lines = [f"subdac {index} full scale = {value:.6g} mV"
                     for index, value in enumerate(figures.pop("model_subdac_full_scale_mv"))]
            lines += [f"{key} = {value:.6g}" for key, value in figures.items()]
        elif options.run == "spectrum":
            lines = ["bin  MHz      SNDR dB  SFDR dB  ideal SNDR dB  code errors"]
            lines += [f"{row['bin']:<4d} {row['frequency_mhz']:<8.2f} {row['sndr_db']:<8.2f} "
                      f"{row['sfdr_db']:<8.2f} {row['ideal_sndr_db']:<14.2f} {row['code_errors']}"
                      for row in run_long_spectrum(options.parameters, folder)]
        else:
            lines = ["burst  release ns  first sample ns  wake ns  code errors"]
            lines += [f"{index:<6d} {row['release_ns']:<11.3f} {row['first_sample_ns']:<16.3f} "
                      f"{row['wake_ns']:<8.3f} {row['code_errors']}"
                      for index, row in enumerate(run_burst(options.parameters, folder))]
    except MeasurementError as error:
        print(f"model {options.run}: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    (folder / f"model_{options.run}_results.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
