
from .linearity import dac_full_scale, linearity, transfer_curves
from .table import emit, read_table, run_folder, run_post


def main():
    table = read_table(run_folder() / "static.txt", ["subdac", "code", "vdiff"])
    curves = transfer_curves(table["subdac"], table["code"], table["vdiff"])
    inl, dnl, mismatch, full_scales = linearity(curves)
    emit("inl_lsb", inl)
    emit("dnl_lsb", dnl)
    emit("fs_mismatch_pct", mismatch)
    emit("full_scale_mv", full_scales.mean() * 1e3)
    emit("dac_full_scale_mv", dac_full_scale(full_scales) * 1e3)


if __name__ == "__main__":
    run_post(main, "static")
