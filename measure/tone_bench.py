"""The full-scale tone on the whole DAC, and on the real-number model with its parameters from block runs
at the same corner where a row reads the model's figures."""

import math
import os
import shutil
import sys
import tomllib

from measure.model import run_tone
from measure.model_blocks import block_parameters
from measure.table import MeasurementError, run_command
from measure.tone import tone_figures
from measure.wake_bench import ROOT, compose, kit_file, simulate, spice_options

TONE_DECK = "benches/tone.sp"
MODEL_FIGURES = "tone.model_"


def corners_and_rows(config):
    """The corners and rows of a configuration with those of the files it includes."""
    path = ROOT / config
    if not path.is_file():
        raise MeasurementError(f"{config} is missing")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    corners, rows = [], []
    for name in [includes] if isinstance(includes, str) else includes:
        inner_corners, inner_rows = corners_and_rows(name)
        corners += inner_corners
        rows += inner_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


def matches(value, wanted):
    return any(math.isclose(value, float(one), rel_tol=1e-6) for one in (wanted if isinstance(wanted, list) else [wanted]))


def model_read(config, corner, temp, vdd):
    """Whether a row reads the model's figures from the tone run at this corner, temperature and supply.

    A row without `at` reads the run at its corner's own temperature and supply, and a crossed row the run
    at its own, so the crossed function row at ss and 85 C, which reads code errors alone, needs no model.
    """
    corners, rows = corners_and_rows(config)
    named = {one["name"]: one for one in corners}
    if corner not in named:
        raise MeasurementError(f"{config} has no corner {corner}")
    for row in rows:
        if not row.get("figure", "").startswith(MODEL_FIGURES) or corner not in row.get("corners", named):
            continue
        at = row.get("at", {})
        if matches(temp, at.get("temp", named[corner]["temp"])) and matches(vdd, at.get("vdd", named[corner]["vdd"])):
            return True
    return False


def run_conditions():
    try:
        return os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise MeasurementError(f"a corner setting is not a number ({error})") from None


def measure(folder, config="signoff/avelane.toml"):
    options = spice_options(config)
    shutil.copy(kit_file("libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    corner, temp, vdd = run_conditions()
    with_model = model_read(config, corner, temp, vdd)

    deck, stop = compose(TONE_DECK, folder, options)
    tone = simulate(deck, stop, "tone.txt", ["time", "vdiff", "clk_out"])
    sndr, errors, full_scale, delay = tone_figures(tone["time"], tone["vdiff"], tone["clk_out"], vdd)
    figures = {
        "sndr_db": sndr,
        "code_errors": errors,
        "full_scale_mv": full_scale * 1e3,
        "output_delay_ps": delay * 1e12,
    }
    if not with_model:
        return figures

    model = run_tone(block_parameters(folder), folder)
    figures.update({
        "model_sndr_db": model["model_sndr_db"],
        "model_code_errors": model["model_code_errors"],
        "model_full_scale_mv": model["model_full_scale_mv"],
        "model_error_db": model["model_sndr_db"] - sndr,
    })
    return figures


def main():
    config = sys.argv[1] if len(sys.argv) > 1 else "signoff/avelane.toml"
    return run_command(lambda folder: measure(folder, config), "tone")


if __name__ == "__main__":
    sys.exit(main())
