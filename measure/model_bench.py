"""The model's own full scale per sub-DAC, with its parameters from block runs at the corner."""

import sys

from measure.model import subdac_full_scale
from measure.model_blocks import block_parameters
from measure.table import MeasurementError, run_command


def measure(folder):
    figures = subdac_full_scale(block_parameters(folder), folder)
    full_scales = figures["model_subdac_full_scale_mv"]
    if len(full_scales) != 4:
        raise MeasurementError(f"{len(full_scales)} sub-DAC full scales instead of 4")
    results = {f"subdac_full_scale_mv_{index}": value for index, value in enumerate(full_scales)}
    results.update({
        "fs_mismatch_pct": figures["model_fs_mismatch_pct"],
        "dac_full_scale_mv": figures["model_dac_full_scale_mv"],
        "inl_lsb": figures["model_inl_lsb"],
        "dnl_lsb": figures["model_dnl_lsb"],
    })
    return results


def main():
    return run_command(measure, "model")


if __name__ == "__main__":
    sys.exit(main())
