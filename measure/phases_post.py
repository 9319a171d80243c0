import os

from .phases import DIVIDER_PHASES, buffer_delays, differential_edges, rising_edges, worst_delay_step, worst_spacing_error
from .table import emit, read_table, run_folder, run_post

# Power-down is released at 0.5 ns. The divider divides within about a nanosecond, and the duty cycle its
# coupling passes on settles to about 0.3 ps of spacing by 6 ns at slow.
SETTLE = 6e-9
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
    emit("divider_spacing_error_ps", worst_spacing_error(divider, SETTLE) * 1e12)
    emit("buffer_spacing_error_ps", worst_delay_step(buffer_delays(divider, clocks, SETTLE)) * 1e12)


if __name__ == "__main__":
    run_post(main, "phases")
