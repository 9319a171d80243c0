import numpy as np

from .edges import crossings
from .table import MeasurementError

# Levels are read this long before an input edge, before the driver has responded to it.
AHEAD = 10e-12
# Both clocks high for longer than this is the transparent state rather than the overlap at an edge.
STATIC = 200e-12
# A powered-down gate counts as clamped below this fraction of vdd, where its switch is off.
CLAMPED = 0.25


def both_edges(time, wave, vdd):
    return np.sort(np.concatenate([crossings(time, wave, vdd / 2, True), crossings(time, wave, vdd / 2, False)]))


def transparent_runs(time, ck, cl, vdd):
    """Start and end times of the stretches where ck and cl are both high."""
    high = np.concatenate([[False], (ck > vdd / 2) & (cl > vdd / 2), [False]])
    starts = np.nonzero(high[1:-1] & ~high[:-2])[0]
    ends = np.nonzero(high[1:-1] & ~high[2:])[0]
    return [(time[start], time[end]) for start, end in zip(starts, ends) if time[end] - time[start] > STATIC]


def gate_state(value, vlow, vdd):
    if value < CLAMPED * vdd:
        return "clamped"
    return "high" if value > (vlow + vdd) / 2 else "low"


def expected_states(d, pd_n):
    if not pd_n:
        return "clamped", "clamped"
    return ("low", "high") if d else ("high", "low")


class Waves:
    def __init__(self, time, **waves):
        self.time = np.asarray(time, dtype=float)
        if self.time.size < 2 or np.any(np.diff(self.time) < 0):
            raise MeasurementError("time runs backwards")
        self.waves = {name: np.asarray(wave, dtype=float) for name, wave in waves.items()}

    def at(self, name, when):
        if when < self.time[0] or when > self.time[-1]:
            raise MeasurementError(f"{name} is read at {when * 1e9:g} ns, outside the run")
        return float(np.interp(when, self.time, self.waves[name]))


def truth_table(waves, runs, vdd):
    """Gate levels just before each input change in the transparent state, and the states that disagree."""
    inputs = np.concatenate([both_edges(waves.time, waves.waves[name], vdd) for name in ("d", "z", "pd_n")])
    rows = {}
    errors = 0
    for start, end in runs:
        inside = inputs[(inputs > start) & (inputs < end)]
        for when in np.append(np.sort(inside), end) - AHEAD:
            d = waves.at("d", when) > vdd / 2
            z = waves.at("z", when) > vdd / 2
            pd_n = waves.at("pd_n", when) > vdd / 2
            gp, gn, vlow = waves.at("gp", when), waves.at("gn", when), waves.at("vlow", when)
            found = (gate_state(gp, vlow, vdd), gate_state(gn, vlow, vdd))
            errors += found != expected_states(d, pd_n)
            rows[(pd_n, d, z)] = (gp, gn, waves.at("common", when))
    active = {(True, d, z) for d in (False, True) for z in (False, True)}
    missing = active - set(rows)
    if missing:
        pd_n, d, z = sorted(missing)[0]
        raise MeasurementError(f"the transparent state never holds d = {d:d} with z = {z:d}")
    if not any(not pd_n for pd_n, _, _ in rows):
        raise MeasurementError("the transparent state is never powered down")
    return rows, errors


def clock_events(waves, runs, vdd):
    """For every clock edge: the crossing voltage if gp and gn swap, and the low gate above vlow at the hold's end."""
    clock = both_edges(waves.time, waves.waves["ck"], vdd)
    inputs = np.concatenate([both_edges(waves.time, waves.waves[name], vdd) for name in ("d", "z", "pd_n")])
    inside = [inputs[(inputs > start) & (inputs < end)] for start, end in runs]
    bounds = np.sort(np.concatenate([clock, *inside, [waves.time[-1]]]))
    crossing_volts = []
    low_above_vlow = []
    difference = waves.waves["gp"] - waves.waves["gn"]
    for edge in clock:
        before = edge - AHEAD
        after = bounds[bounds > edge][0] - AHEAD
        if before < waves.time[0] or after <= edge:
            continue
        if waves.at("pd_n", before) < vdd / 2 or waves.at("pd_n", after) < vdd / 2:
            continue
        inside_hold = (waves.time > before) & (waves.time < after)
        segment = np.concatenate([[before], waves.time[inside_hold], [after]])
        values = np.interp(segment, waves.time, difference)
        found = np.sort(np.concatenate([crossings(segment, values, 0.0, True), crossings(segment, values, 0.0, False)]))
        switched = (values[0] > 0) != (values[-1] > 0)
        if found.size != int(switched):
            expected = "once" if switched else "never"
            raise MeasurementError(f"gp and gn cross {found.size} times after the clock edge at "
                                   f"{edge * 1e9:.3f} ns, where they should cross {expected}")
        if switched:
            crossing_volts.append((waves.at("gp", found[0]) + waves.at("gn", found[0])) / 2)
        low = min(waves.at("gp", after), waves.at("gn", after))
        low_above_vlow.append(low - waves.at("vlow", after))
    if not crossing_volts:
        raise MeasurementError("no clock edge switches the gates")
    return np.array(crossing_volts), np.array(low_above_vlow)


def driver_figures(time, gp, gn, common, vlow, ck, cl, d, z, pd_n, vdd):
    """Gate levels and truth table in the transparent state, and gate crossings on clock edges, as printed figures."""
    waves = Waves(time, gp=gp, gn=gn, common=common, vlow=vlow, ck=ck, cl=cl, d=d, z=z, pd_n=pd_n)
    runs = transparent_runs(waves.time, waves.waves["ck"], waves.waves["cl"], vdd)
    if not runs:
        raise MeasurementError("ck and cl are never high together")
    rows, errors = truth_table(waves, runs, vdd)
    active = [levels for (pd_n_high, _, _), levels in rows.items() if pd_n_high]
    high = min(max(gp_level, gn_level) for gp_level, gn_level, _ in active)
    low = max(min(gp_level, gn_level) for gp_level, gn_level, _ in active)
    above_source = max(min(gp_level, gn_level) - source for gp_level, gn_level, source in active)
    if high - low < 0.05 * vdd:
        raise MeasurementError(f"the gates swing only {(high - low) * 1e3:.0f} mV")
    crossing_volts, low_above_vlow = clock_events(waves, runs, vdd)
    figures = {
        "high_level_v": high,
        "low_level_v": low,
        "low_above_source_mv": above_source * 1e3,
        "hold_low_above_vlow_mv": low_above_vlow.max() * 1e3,
        "crossing_v": crossing_volts.min(),
        "crossing_fraction": (crossing_volts.min() - low) / (high - low),
        "truth_errors": errors,
    }
    for (pd_n_high, d_high, z_high), (gp_level, gn_level, _) in sorted(rows.items(), reverse=True):
        state = f"d{d_high:d}_z{z_high:d}" if pd_n_high else f"pd_d{d_high:d}_z{z_high:d}"
        figures[f"truth_{state}_gp_v"] = gp_level
        figures[f"truth_{state}_gn_v"] = gn_level
    return figures
