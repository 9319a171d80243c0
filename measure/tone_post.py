import os

from .table import emit, read_table, run_folder, run_post
from .tone import tone_figures

# Cycles from the first rising edge of clk_out, on which the bench source launches samples 0 to 3, to
# the slot that holds sample 0. The run starts in power-down with clk_out low.
LATENCY_CYCLES = 6


def main():
    folder = run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(folder / "tone.txt", ["time", "vdiff", "clk_out"])
    sndr, errors, full_scale, delay = tone_figures(
        table["time"], table["vdiff"], table["clk_out"], vdd, LATENCY_CYCLES)
    emit("sndr_db", sndr)
    emit("code_errors", errors)
    emit("full_scale_mv", full_scale * 1e3)
    emit("output_delay_ps", delay * 1e12)


if __name__ == "__main__":
    run_post(main, "tone")
