import os

from .driver import driver_figures
from .table import emit, read_table, run_folder, run_post

COLUMNS = ["time", "gp", "gn", "common", "ck", "cl", "d", "z", "pd_n", "vlow"]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(run_folder() / "driver.txt", COLUMNS)
    waves = {name: table[name] for name in COLUMNS}
    for name, value in driver_figures(**waves, vdd=vdd).items():
        emit(name, value)


if __name__ == "__main__":
    run_post(main, "driver")
