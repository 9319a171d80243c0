import numpy as np

from .table import MeasurementError

SUBDACS = 4
CELLS = 16
CELL_CURRENT = 0.25e-3
# all cells to outn less all to outp, in outn's current less outp's
FULL_SCALE = 2 * CELLS * CELL_CURRENT
FULL_SCALE_WINDOW = (0.7, 1.3)


def full_scales(step, current_p, current_n, nominal=FULL_SCALE):
    """Each sub-DAC's full-scale current from the bench's rows: step 2k has sub-DAC k all to outn, 2k + 1 all to outp."""
    step, current_p, current_n = (np.asarray(column, dtype=float) for column in (step, current_p, current_n))
    if not step.shape == current_p.shape == current_n.shape or step.ndim != 1:
        raise MeasurementError("the step and current columns differ in length")
    difference = {}
    for which, into_p, into_n in zip(step, current_p, current_n):
        if which != round(which) or not 0 <= which < 2 * SUBDACS:
            raise MeasurementError(f"no step {which:g}")
        if int(which) in difference:
            raise MeasurementError(f"step {int(which)} appears twice")
        difference[int(which)] = into_n - into_p
    if missing := sorted(set(range(2 * SUBDACS)) - set(difference)):
        raise MeasurementError(f"steps {missing} are missing")
    scales = np.array([difference[2 * k] - difference[2 * k + 1] for k in range(SUBDACS)])
    # A swapped output pair or a lost factor of 2 would still give a small mismatch.
    for k, scale in enumerate(scales):
        if not FULL_SCALE_WINDOW[0] * nominal <= scale <= FULL_SCALE_WINDOW[1] * nominal:
            raise MeasurementError(f"sub-DAC {k} has a full scale of {scale * 1e3:.4g} mA, not near {nominal * 1e3:g} mA")
    return scales


def mismatch_pct(scales):
    """The largest deviation of a sub-DAC's full scale from the mean of the four, in percent."""
    scales = np.asarray(scales, dtype=float)
    return 100 * np.abs(scales / scales.mean() - 1).max()
