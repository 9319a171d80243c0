"""Draws the datasheet's curves from a whole signoff run's own output:
python3 doc/plots.py RUN_FOLDER [OUTPUT_FOLDER] (default doc/). Needs matplotlib."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.linearity import CODES, endpoint_errors, transfer_curves  # noqa: E402
from measure.phases import rising_edges, spacing_errors  # noqa: E402
from measure.phases_post import CLOCKS, SETTLE as PHASE_SETTLE  # noqa: E402
from measure.record import RECORD, SAMPLES, TONE_BIN  # noqa: E402
from measure.spectrum import resample  # noqa: E402
from measure.table import read_table  # noqa: E402
from measure.tone import LATENCY_CYCLES, SETTLE, START_SLOTS, record_slots  # noqa: E402

SIZE = (6.4, 3.6)
VDD = {"tt": 1.2, "slow": 1.08, "fast": 1.32}


def run(folder, bench, where):
    path = Path(folder) / "spec" / bench / where
    if not path.is_dir():
        raise SystemExit(f"{path} is missing")
    return path


def samples(folder, bench):
    found = sorted((Path(folder) / "spec" / bench).glob("tt_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if not found:
        raise SystemExit(f"no mismatch samples of {bench} in {folder}")
    return found


def spectrum_db(table, vdd):
    _, _, start, _ = record_slots(table["time"], table["vdiff"], table["clk_out"], vdd, LATENCY_CYCLES, SETTLE,
                                  SAMPLES, least_skip=START_SLOTS)
    record = resample(table["time"], table["vdiff"], start)
    power = np.abs(np.fft.rfft(record)) ** 2
    return 10 * np.log10(power / power[TONE_BIN] + 1e-30)


def plot_spectrum(folder, output):
    tone = run(folder, "tone", "tt")
    figure, axes = plt.subplots(figsize=SIZE)
    bins = np.arange(1, 129)
    for name, label, style in (("tone.txt", "transistors", "o-"), ("model_tone.txt", "model", "x--")):
        level = spectrum_db(read_table(tone / name, ["time", "vdiff", "clk_out"]), VDD["tt"])
        axes.plot(bins / RECORD / 1e9, level[bins], style, markersize=3, linewidth=0.8, label=label)
    axes.axvspan(0, 1, color="0.92", label="band, 0 to 1 GHz")
    axes.set(xlabel="frequency (GHz)", ylabel="power relative to the tone (dB)", ylim=(-80, 5),
             title="Output spectrum, full-scale tone at 0.906 GHz, typical")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "datasheet_spectrum.png", dpi=100)


def plot_linearity(folder, output):
    worst = None
    for path in samples(folder, "static"):
        table = read_table(path / "static.txt", ["subdac", "code", "vdiff"])
        results = [endpoint_errors(curve) for curve in transfer_curves(table["subdac"], table["code"], table["vdiff"])]
        inl = max(np.abs(result[0]).max() for result in results)
        if worst is None or inl > worst[0]:
            worst = (inl, path.name, results)
    inl, name, results = worst
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for subdac, (errors, steps, _) in enumerate(results):
        top.plot(CODES, errors, "o-", markersize=3, label=f"sub-DAC {subdac}")
        bottom.plot(CODES[1:] - 0.5, steps, "o-", markersize=3)
    top.set(ylabel="INL (LSB)", title=f"INL and DNL, worst mismatch sample ({name.replace('_', ' ')}), typical")
    bottom.set(xlabel="code", ylabel="DNL (LSB)")
    top.legend(fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(output / "datasheet_linearity.png", dpi=100)


def plot_wake(folder, output):
    table = read_table(run(folder, "wake", "tt") / "wake.txt", ["time", "vdiff", "pd", "clock_out"])
    time = table["time"] * 1e9
    window = (time > 214) & (time < 252)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time[window], table["vdiff"][window] * 1e3, linewidth=0.8, label="outp - outn (mV)")
    axes.plot(time[window], table["pd"][window] * 100, linewidth=0.8, label="pd (x 100 mV/V)")
    axes.set(xlabel="time (ns)", ylabel="mV", title="Wake after 200 ns of power-down, code -8, typical")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "datasheet_wake.png", dpi=100)


def plot_phases(folder, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, path in enumerate(samples(folder, "phases")):
        table = read_table(path / "phases.txt", ["time"] + CLOCKS)
        edges = rising_edges(table["time"], [table[name] for name in CLOCKS], VDD["tt"])
        errors = np.asarray(spacing_errors(edges, PHASE_SETTLE)) * 1e12
        axes.plot(np.full(errors.size, index + 1), errors.ravel(), "o", markersize=2, color="C0")
    axes.axhline(5, color="C3", linewidth=0.8)
    axes.axhline(-5, color="C3", linewidth=0.8, label="limit, 5 ps")
    axes.set(xlabel="mismatch sample", ylabel="spacing error (ps)",
             title="Adjacent phase spacing minus 250 ps at the sub-DAC clocks, typical")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "datasheet_phases.png", dpi=100)


def main(arguments):
    if len(arguments) not in (1, 2):
        raise SystemExit(__doc__)
    output = Path(arguments[1]) if len(arguments) == 2 else ROOT / "doc"
    for plot in (plot_spectrum, plot_linearity, plot_wake, plot_phases):
        plot(arguments[0], output)


if __name__ == "__main__":
    main(sys.argv[1:])
