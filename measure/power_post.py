import os

from .power import power_figures
from .table import MeasurementError, emit, read_table, run_folder, run_post
from .tone import LATENCY_CYCLES

# Release from power-down at 0.3 ns, the divider's start, the clock gate's two synchroniser cycles and
# the pipeline put the slot after sample 0 near 10.45 ns at typical on the second clock path (clk_out
# first rises at 4.20 ns), 0.8 ns later than on the first, so the run ends at 14 ns to hold 11 slots.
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
