from .array import full_scales, mismatch_pct
from .table import emit, read_table, run_folder, run_post


def main():
    table = read_table(run_folder() / "array.txt", ["step", "current_p", "current_n"])
    scales = full_scales(table["step"], table["current_p"], table["current_n"])
    emit("fs_mismatch_pct", mismatch_pct(scales))
    emit("full_scale_ma", scales.mean() * 1e3)


if __name__ == "__main__":
    run_post(main, "array")
