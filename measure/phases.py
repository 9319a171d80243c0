import numpy as np

from .edges import crossings
from .table import MeasurementError

SPACING = 250e-12

# divider outputs as the phases they time: phase 0 is I, phase 1 is Q, phase 2 the inverse of I, phase 3 of Q
DIVIDER_PHASES = [("i_p", "i_n"), ("q_p", "q_n"), ("i_n", "i_p"), ("q_n", "q_p")]


def rising_edges(time, clocks, vdd):
    """Rising 50% crossings of each phase."""
    return [crossings(time, value, vdd / 2, rising=True) for value in clocks]


def differential_edges(time, pairs):
    """Rising zero crossings of each difference p - n."""
    return [crossings(time, np.asarray(p, dtype=float) - np.asarray(n, dtype=float), 0.0, rising=True) for p, n in pairs]


def settled(edges, settle, cycles):
    if len(edges) != 4:
        raise MeasurementError(f"expected four phases, got {len(edges)}")
    kept = [np.sort(np.asarray(phase, dtype=float)) for phase in edges]
    kept = [phase[phase >= settle] for phase in kept]
    for index, phase in enumerate(kept):
        if phase.size < cycles + 1:
            raise MeasurementError(f"phase {index} has {phase.size} rising edges after {settle * 1e9:g} ns")
    return kept


def spacing_errors(edges, settle, spacing=SPACING, cycles=2):
    """Deviation from the nominal spacing of every edge of phase k to the next edge of phase k+1 (phase 3 to phase 0).

    Each edge is paired with the following edge of the next phase, never with the next edge in time, so a phase
    that rises in the wrong slot shows up as a spacing error instead of being reordered away.
    """
    kept = settled(edges, settle, cycles)
    errors = []
    for index, phase in enumerate(kept):
        following = kept[(index + 1) % 4]
        for edge in phase:
            later = following[following > edge]
            if later.size:
                errors.append(later[0] - edge - spacing)
    if len(errors) < 4 * cycles:
        raise MeasurementError(f"only {len(errors)} spacings after {settle * 1e9:g} ns")
    return np.array(errors)


def mean_spacing_errors(edges, settle, spacing=SPACING, cycles=2):
    """Mean signed deviation from the nominal spacing of each phase k to phase k+1 (phase 3 to phase 0)."""
    kept = settled(edges, settle, cycles)
    means = []
    for index, phase in enumerate(kept):
        following = kept[(index + 1) % 4]
        errors = [following[following > edge][0] - edge - spacing for edge in phase if np.any(following > edge)]
        if len(errors) < cycles:
            raise MeasurementError(f"only {len(errors)} spacings from phase {index} after {settle * 1e9:g} ns")
        means.append(float(np.mean(errors)))
    return np.array(means)


def worst_spacing_error(edges, settle, spacing=SPACING):
    errors = spacing_errors(edges, settle, spacing)
    return float(np.max(np.abs(errors)))


def buffer_delays(inputs, outputs, settle, spacing=SPACING, cycles=2):
    """Mean delay of each phase's output edges after the latest input edge of that phase.

    Every input edge between two output edges must give one output edge, and a delay of a period or more fails,
    so a buffer that drops or adds an edge fails instead of giving a delay.
    """
    if len(inputs) != 4:
        raise MeasurementError(f"expected four input phases, got {len(inputs)}")
    kept = settled(outputs, settle, cycles)
    delays = []
    for index, (rises, edges) in enumerate(zip(inputs, kept)):
        rises = np.sort(np.asarray(rises, dtype=float))
        latest = np.searchsorted(rises, edges) - 1
        if latest[0] < 0 or np.any(np.diff(latest) != 1):
            raise MeasurementError(f"phase {index}: output edges do not follow the input edges one to one")
        found = edges - rises[latest]
        if np.any(found >= 4 * spacing):
            raise MeasurementError(f"phase {index}: an output edge comes a period or more after its input edge")
        delays.append(float(np.mean(found)))
    return np.array(delays)


def worst_delay_step(delays):
    """Largest difference of the delays of adjacent phases (phase 3 to phase 0 included)."""
    delays = np.asarray(delays, dtype=float)
    return float(np.max(np.abs(np.roll(delays, -1) - delays)))


def high_times(time, clocks, vdd, settle, cycles=2):
    """Mean high time of each phase: from each rising crossing of vdd/2 after settle to the next falling one.

    A phase whose rising and falling edges do not alternate, or whose high time is a period or more, fails.
    """
    if len(clocks) != 4:
        raise MeasurementError(f"expected four phases, got {len(clocks)}")
    times = []
    for index, clock in enumerate(clocks):
        rises = crossings(time, clock, vdd / 2, rising=True)
        falls = crossings(time, clock, vdd / 2, rising=False)
        rises = rises[rises >= settle]
        widths = []
        for rise in rises:
            later = falls[falls > rise]
            if later.size:
                widths.append(later[0] - rise)
        if len(widths) < cycles:
            raise MeasurementError(f"phase {index} has {len(widths)} whole high pulses after {settle * 1e9:g} ns")
        widths = np.array(widths)
        if np.any(widths >= 4 * SPACING):
            raise MeasurementError(f"phase {index} stays high for a period or more")
        times.append(float(widths.mean()))
    return np.array(times)


def spread(values):
    values = np.asarray(values, dtype=float)
    return float(values.max() - values.min())
