"""The full-scale tone on the whole DAC, and on the real-number model with its parameters from block runs
at the same corner."""

import os
import shutil
import sys

from measure.model import run_tone
from measure.model_blocks import block_parameters
from measure.table import run_command
from measure.tone import tone_figures
from measure.wake_bench import compose, kit_file, simulate, spice_options

TONE_DECK = "benches/tone.sp"


def measure(folder, config="signoff/avelane.toml"):
    options = spice_options(config)
    shutil.copy(kit_file("libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    vdd = float(os.environ["SIGNOFF_VDD"])

    deck, stop = compose(TONE_DECK, folder, options)
    tone = simulate(deck, stop, "tone.txt", ["time", "vdiff", "clk_out"])
    sndr, errors, full_scale, delay = tone_figures(tone["time"], tone["vdiff"], tone["clk_out"], vdd)

    model = run_tone(block_parameters(folder), folder)

    return {
        "sndr_db": sndr,
        "code_errors": errors,
        "full_scale_mv": full_scale * 1e3,
        "output_delay_ps": delay * 1e12,
        "model_sndr_db": model["model_sndr_db"],
        "model_code_errors": model["model_code_errors"],
        "model_full_scale_mv": model["model_full_scale_mv"],
        "model_error_db": model["model_sndr_db"] - sndr,
    }


def main():
    config = sys.argv[1] if len(sys.argv) > 1 else "signoff/avelane.toml"
    return run_command(lambda folder: measure(folder, config), "tone")


if __name__ == "__main__":
    sys.exit(main())
