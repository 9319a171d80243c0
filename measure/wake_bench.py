"""Wake after 200 ns of power-down, with the power-down current of the DAC and of the conversion logic."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from measure.table import MeasurementError, read_table, run_command
from measure.wake import (mean_current, phase_rising_edges, phase_start, release_excursion, shortest_pulse,
                          wake_after_power_down)

ROOT = Path(__file__).resolve().parents[1]
WAKE_DECK = "benches/wake.sp"
LEAKAGE_DECK = "benches/logic_leakage.sp"
CLOCKS = ["ck0", "ck1", "ck2", "ck3"]

# The supply transient of the release itself stays out of the power-down window.
RELEASE_GUARD = 1e-9
LEAKAGE_WINDOW = (7e-9, 9e-9)


def kit_file(*parts):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    path = kit.joinpath(*parts)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    return path


def spice_options(config):
    with open(ROOT / config, "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options")
    if not options:
        raise MeasurementError(f"{config} sets no [spice] options")
    return options


def inline_includes(text):
    """The deck with $ROOT set and the project's own includes copied in, since the co-simulation
    wrappers name their binaries by $ROOT, which only signoff's plain decks have set."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT) + "/"):
            path = Path(words[1])
            if not path.is_file():
                raise MeasurementError(f"{path} is missing")
            lines += [f"* {line}", path.read_text().replace("$ROOT", str(ROOT))]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def compose_deck(body_path, folder, options):
    """The deck with the corner's header, the configuration's cells, the kit's standard cells and options."""
    body = inline_includes((ROOT / body_path).read_text())
    title, rest = body.split("\n", 1)
    lines = [title]
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not Path(path).is_file():
            raise MeasurementError(f"{variable} names no file")
        lines.append(f".include {path}")
    lines += [f".include {kit_file('libs.ref', 'sg13g2_stdcell', 'spice', 'sg13g2_stdcell.spice')}",
              f".options {options}", rest]
    deck = folder / Path(body_path).name
    deck.write_text("\n".join(lines))
    return deck


def compose(body_path, folder, options):
    """The transient deck and its stop time."""
    deck = compose_deck(body_path, folder, options)
    stop = re.search(r"^tran\s+\S+\s+(\S+)", deck.read_text(), re.MULTILINE)
    if not stop:
        raise MeasurementError(f"{body_path} has no tran line")
    return deck, float(stop[1].replace("n", "e-9").replace("p", "e-12"))


def run_ngspice(deck):
    """Runs one deck in batch; a crash or an error line fails the bench."""
    log = deck.with_suffix(".log")
    # the kit's .spiceinit finds its device libraries through PDK_ROOT and PDK
    environment = dict(os.environ, PDK_ROOT=str(kit_file().parent), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=deck.parent,
                            env=environment, capture_output=True, text=True)
    text = log.read_text() if log.is_file() else ""
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {deck.name}")
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|aborted|timestep too small|unable to open|failed to load|mismatched",
                             line, re.IGNORECASE)]
    if problems:
        raise MeasurementError(f"{deck.name}: {problems[0].strip()}")


def simulate(deck, stop, table_name, names):
    """Runs one transient deck; a run cut short fails the bench too."""
    run_ngspice(deck)
    table = read_table(deck.parent / table_name, names)
    if table["time"][-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{deck.name} stopped at {table['time'][-1]:.4g} s of {stop:.4g} s")
    return table


def measure(folder, config="signoff/avelane.toml"):
    options = spice_options(config)
    shutil.copy(kit_file("libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    vdd = float(os.environ["SIGNOFF_VDD"])

    deck, stop = compose(WAKE_DECK, folder, options)
    wake = simulate(deck, stop, "wake.txt", ["time", "vdiff", "pd", "clock_out", "isupply"] + CLOCKS)
    time = wake["time"]
    edges = phase_rising_edges(time, [wake[name] for name in CLOCKS], vdd)
    wake_time, settled, release = wake_after_power_down(time, wake["vdiff"], wake["pd"], edges, vdd)
    dac_current = mean_current(time, wake["isupply"], release - RELEASE_GUARD)

    deck, stop = compose(LEAKAGE_DECK, folder, options)
    leakage = simulate(deck, stop, "logic_leakage.txt", ["time", "ilogic"])
    start, end = LEAKAGE_WINDOW
    logic_current = mean_current(leakage["time"], leakage["ilogic"], end, window=end - start)

    return {
        "wake_ns": wake_time * 1e9,
        "phase_start_ns": phase_start(edges, release, time[-1]) * 1e9,
        "settled_mv": settled * 1e3,
        "wake_glitch_mv": release_excursion(time, wake["vdiff"], release) * 1e3,
        "clock_out_pulse_ps": shortest_pulse(time, wake["clock_out"], vdd) * 1e12,
        "dac_pd_current_ua": dac_current * 1e6,
        "logic_leakage_ua": logic_current * 1e6,
        "pd_current_ua": (dac_current + logic_current) * 1e6,
    }


def main():
    config = sys.argv[1] if len(sys.argv) > 1 else "signoff/avelane.toml"
    return run_command(lambda folder: measure(folder, config), "wake")


if __name__ == "__main__":
    sys.exit(main())
