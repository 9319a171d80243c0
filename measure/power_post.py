import os

from .power import power_figures
from .table import MeasurementError, emit, read_table, run_folder, run_post
from .tone import LATENCY_CYCLES

# Release from power-down at 0.3 ns, the divider's start, the clock gate's two synchroniser cycles and
# the pipeline put the slot after sample 0 near 9.65 ns at typical.
SETTLE = 9.75e-9


def main():
    folder = run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(folder / "power.txt", ["time", "vdiff", "clk_out", "isupply"])
    errors, power = power_figures(table["time"], table["vdiff"], table["clk_out"], vdd * table["isupply"],
                                  vdd, LATENCY_CYCLES, SETTLE)
    emit("code_errors", errors)
    if errors:
        raise MeasurementError(f"{errors} code errors, so no power is printed")
    emit("active_power_mw", power * 1e3)


if __name__ == "__main__":
    run_post(main, "power")
