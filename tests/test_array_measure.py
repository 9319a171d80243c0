import subprocess
import sys

import numpy as np
import pytest

from measure.array import FULL_SCALE, full_scales, mismatch_pct
from measure.table import MeasurementError

BALANCED = 6e-3


def rows(scales):
    """Bench rows for sub-DACs with these full scales, the others resting at the balanced zero."""
    step = np.arange(8.0)
    current_p = np.empty(8)
    current_n = np.empty(8)
    for k, scale in enumerate(scales):
        current_n[2 * k], current_p[2 * k] = BALANCED + scale / 4, BALANCED - scale / 4
        current_n[2 * k + 1], current_p[2 * k + 1] = BALANCED - scale / 4, BALANCED + scale / 4
    return step, current_p, current_n


def write_table(path, step, current_p, current_n):
    lines = [" v-sweep step current_p current_n"]
    lines += [f" {s:.8e} {s:.8e} {p:.8e} {n:.8e}" for s, p, n in zip(step, current_p, current_n)]
    path.write_text("\n".join(lines) + "\n")


def test_equal_sub_dacs_give_the_full_scale():
    scales = full_scales(*rows([FULL_SCALE] * 4))
    assert scales == pytest.approx([8e-3] * 4)
    assert mismatch_pct(scales) == pytest.approx(0, abs=1e-12)


def test_one_sub_dac_one_percent_high():
    scales = [FULL_SCALE, FULL_SCALE, 1.01 * FULL_SCALE, FULL_SCALE]
    assert mismatch_pct(full_scales(*rows(scales))) == pytest.approx(100 * 0.0075 / 1.0025)


@pytest.mark.parametrize("order", [1, -1])
def test_the_larger_deviation_wins_on_either_side_of_the_mean(order):
    scales = np.array([0.98, 1.0, 1.0, 1.01])[::order] * FULL_SCALE
    # mean 0.9975: the low one lies 0.0175 below, the high one 0.0125 above
    assert mismatch_pct(full_scales(*rows(scales))) == pytest.approx(100 * 0.0175 / 0.9975)
    scales = np.array([0.99, 1.0, 1.0, 1.02])[::order] * FULL_SCALE
    assert mismatch_pct(full_scales(*rows(scales))) == pytest.approx(100 * 0.0175 / 1.0025)


@pytest.mark.parametrize("factor", [-1, 0.5, 2])
def test_swapped_outputs_or_wrong_scale_fail(factor):
    with pytest.raises(MeasurementError, match="full scale"):
        full_scales(*rows([factor * FULL_SCALE] * 4))


def test_rows_in_any_order_give_the_same_scales():
    scales = FULL_SCALE * np.array([1.0, 1.01, 0.99, 1.002])
    step, current_p, current_n = rows(scales)
    order = np.random.default_rng(3).permutation(8)
    assert full_scales(step[order], current_p[order], current_n[order]) == pytest.approx(scales)


def test_missing_or_repeated_step_fails():
    step, current_p, current_n = rows([FULL_SCALE] * 4)
    with pytest.raises(MeasurementError, match="missing"):
        full_scales(step[:-1], current_p[:-1], current_n[:-1])
    step[3] = 2
    with pytest.raises(MeasurementError, match="twice"):
        full_scales(step, current_p, current_n)


def run_post(folder):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "measure.array_post"], capture_output=True, text=True, env=environment)


def test_post_prints_the_figures(tmp_path):
    write_table(tmp_path / "array.txt", *rows(FULL_SCALE * np.array([1.0, 1.0, 1.0, 0.996])))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["fs_mismatch_pct"]) == pytest.approx(100 * 0.003 / 0.999, rel=1e-4)
    assert float(figures["full_scale_ma"]) == pytest.approx(7.992, rel=1e-4)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "no column"])
def test_post_fails_on_bad_input(tmp_path, damage):
    table = tmp_path / "array.txt"
    if damage != "missing":
        write_table(table, *rows([FULL_SCALE] * 4))
    if damage == "garbled":
        table.write_text(table.read_text().replace("e-03", "e-0x", 2))
    elif damage == "short":
        table.write_text("\n".join(table.read_text().splitlines()[:-2]) + "\n")
    elif damage == "no column":
        table.write_text(table.read_text().replace("current_n", "current_x"))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "array measurement failed" in done.stderr
