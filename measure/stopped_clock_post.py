import os
import sys

from .edges import crossings
from .table import MeasurementError, emit, read_table, run_folder, run_post
from .wake import phase_rising_edges, shortest_pulse
from .stopped_clock import input_stopped, level_at, power_down_entry, stopped_clock_current, wake_after_last_release

CLOCKS = ["ck0", "ck1", "ck2", "ck3"]


def main(ck0_high):
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(run_folder() / "stopped_clock.txt",
                       ["time", "vdiff", "pd", "clock_out", "clock_in", "analog_pd", "isupply"] + CLOCKS)
    time = table["time"]
    enter, release = power_down_entry(time, table["pd"], vdd)
    if not input_stopped(time, table["clock_in"], enter):
        raise MeasurementError("the input clock runs during the power-down window")
    if level_at(time, table["ck0"], enter, vdd) != ck0_high:
        raise MeasurementError(f"ck0 is not {'high' if ck0_high else 'low'} when pd rises")
    emit("supply_current_ua", stopped_clock_current(time, table["isupply"], enter) * 1e6)
    stops = crossings(time, table["analog_pd"], vdd / 2, rising=True)
    stops = stops[(stops > enter) & (stops < release)]
    if stops.size == 0:
        raise MeasurementError("the analog stays on through the power-down")
    emit("analog_stop_ns", (stops[0] - enter) * 1e9)
    edges = phase_rising_edges(time, [table[name] for name in CLOCKS], vdd)
    wake, settled = wake_after_last_release(time, table["vdiff"], release, edges)
    emit("wake_ns", wake * 1e9)
    emit("settled_mv", settled * 1e3)
    emit("clock_out_pulse_ps", shortest_pulse(time, table["clock_out"], vdd) * 1e12)


if __name__ == "__main__":
    case = sys.argv[1] if len(sys.argv) > 1 else ""
    if case not in ("high", "low"):
        print("stopped_clock post: give high or low", file=sys.stderr)
        sys.exit(1)
    run_post(lambda: main(case == "high"), f"stopped_clock_{case}")
