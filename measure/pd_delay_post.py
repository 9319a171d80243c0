import os

from .pd_delay import assert_delay, longest_ignored
from .table import emit, read_table, run_folder, run_post


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(run_folder() / "pd_delay.txt", ["time", "v(pd)", "v(delayed)"])
    time, pd, delayed = table["time"], table["v(pd)"], table["v(delayed)"]
    delay, release = assert_delay(time, pd, delayed, vdd)
    emit("delay_ns", delay * 1e9)
    emit("release_ps", release * 1e12)
    emit("ignored_pulse_ns", longest_ignored(time, pd, delayed, vdd) * 1e9)


if __name__ == "__main__":
    run_post(main, "pd_delay")
