import numpy as np

from .record import STEP_VOLTS
from .table import MeasurementError

SUBDACS = 4
CODES = np.arange(-8, 8)
STEP_WINDOW = (0.7, 1.3)
# Two sub-DACs of 16 cells overlap in every slot, so the DAC's 400 mV full scale is 32 sample steps.
DAC_STEPS = 32


def transfer_curves(subdac, code, vdiff):
    """One row per sub-DAC of its output at codes -8 to +7, from the bench's (sub-DAC, code, output) rows."""
    subdac, code, vdiff = (np.asarray(column, dtype=float) for column in (subdac, code, vdiff))
    if not subdac.shape == code.shape == vdiff.shape or subdac.ndim != 1:
        raise MeasurementError("the sub-DAC, code and output columns differ in length")
    curves = np.full((SUBDACS, CODES.size), np.nan)
    for which, level, value in zip(subdac, code, vdiff):
        if which not in range(SUBDACS) or level not in CODES:
            raise MeasurementError(f"no sub-DAC {which:g} or code {level:g}")
        row, column = int(which), int(level) - CODES[0]
        if not np.isnan(curves[row, column]):
            raise MeasurementError(f"sub-DAC {row} code {int(level)} appears twice")
        curves[row, column] = value
    missing = np.argwhere(np.isnan(curves))
    if missing.size:
        row, column = missing[0]
        raise MeasurementError(f"{len(missing)} points missing, the first sub-DAC {row} code {CODES[column]}")
    return curves


def endpoint_errors(curve, nominal_step=STEP_VOLTS):
    """INL and DNL in LSB of the curve's own endpoint step, and its full scale from code -8 to +7."""
    curve = np.asarray(curve, dtype=float)
    full_scale = curve[-1] - curve[0]
    step = full_scale / (curve.size - 1)
    # A free endpoint fit hides a swapped sign or a lost factor of 2, so the step must be near its nominal value.
    if not STEP_WINDOW[0] * nominal_step <= step <= STEP_WINDOW[1] * nominal_step:
        raise MeasurementError(f"a step of {step * 1e3:.3g} mV is not near {nominal_step * 1e3:g} mV")
    inl = (curve - curve[0]) / step - np.arange(curve.size)
    dnl = np.diff(curve) / step - 1
    return inl, dnl, full_scale


def linearity(curves, nominal_step=STEP_VOLTS):
    """Worst INL and DNL of the sub-DACs, the largest deviation of a full scale from their mean (%), and the full scales."""
    results = [endpoint_errors(curve, nominal_step) for curve in curves]
    inl = max(np.abs(result[0]).max() for result in results)
    dnl = max(np.abs(result[1]).max() for result in results)
    full_scales = np.array([result[2] for result in results])
    mismatch = 100 * np.abs(full_scales / full_scales.mean() - 1).max()
    return inl, dnl, mismatch, full_scales


def dac_full_scale(full_scales):
    """The whole DAC's full scale: the sub-DACs' mean sample step (code -8 to +7 spans 15) times 32."""
    full_scales = np.asarray(full_scales, dtype=float)
    if full_scales.shape != (SUBDACS,) or not np.all(np.isfinite(full_scales)):
        raise MeasurementError(f"need {SUBDACS} finite sub-DAC full scales, got {full_scales}")
    return full_scales.mean() / (CODES.size - 1) * DAC_STEPS
