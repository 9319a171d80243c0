import os

from .table import emit, read_table, run_folder, run_post
from .wake import phase_rising_edges, phase_start, settle_within, wake_after_sleep

VTAIL_TOLERANCE = 5e-3


def main():
    folder = run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    clocks = ["ck0", "ck1", "ck2", "ck3"]
    table = read_table(folder / "sleep_wake.txt", ["time", "vdiff", "pd", "vtail"] + clocks)
    time = table["time"]
    edges = phase_rising_edges(time, [table[name] for name in clocks], vdd)
    wake, settled, release = wake_after_sleep(time, table["vdiff"], table["pd"], edges, vdd)
    emit("wake_ns", wake * 1e9)
    emit("phase_start_ns", phase_start(edges, release, time[-1]) * 1e9)
    emit("settled_mv", settled * 1e3)
    emit("vtail_settle_ns", settle_within(time, table["vtail"], release, VTAIL_TOLERANCE) * 1e9)


if __name__ == "__main__":
    run_post(main, "sleep_wake")
