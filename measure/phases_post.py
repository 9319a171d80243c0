import os

from .phases import (DIVIDER_PHASES, buffer_delays, differential_edges, high_times, mean_spacing_errors,
                     rising_edges, spread, worst_delay_step, worst_spacing_error)
from .table import emit, read_table, run_folder, run_post

# Power-down is released at 0.5 ns. The divider divides from its first input edge, and what is left of the
# tails' release kick on vtail moves the edges by well under a picosecond per slot after 4 ns.
SETTLE = 4e-9
CLOCKS = ["ck0", "ck1", "ck2", "ck3"]
DIVIDER = ["i_p", "i_n", "q_p", "q_n"]


def main():
    folder = run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(folder / "phases.txt", ["time"] + DIVIDER + CLOCKS)
    time = table["time"]
    divider = differential_edges(time, [(table[p], table[n]) for p, n in DIVIDER_PHASES])
    clocks = rising_edges(time, [table[name] for name in CLOCKS], vdd)
    emit("spacing_error_ps", worst_spacing_error(clocks, SETTLE) * 1e12)
    for index, value in enumerate(mean_spacing_errors(clocks, SETTLE)):
        emit(f"spacing{index}_error_ps", value * 1e12)
    emit("divider_spacing_error_ps", worst_spacing_error(divider, SETTLE) * 1e12)
    emit("buffer_spacing_error_ps", worst_delay_step(buffer_delays(divider, clocks, SETTLE)) * 1e12)
    highs = high_times(time, [table[name] for name in CLOCKS], vdd, SETTLE)
    for index, value in enumerate(highs):
        emit(f"high_time{index}_ps", value * 1e12)
    emit("pulse_spread_ps", spread(highs) * 1e12)


if __name__ == "__main__":
    run_post(main, "phases")
