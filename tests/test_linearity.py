import subprocess
import sys

import numpy as np
import pytest

from measure.linearity import CODES, dac_full_scale, endpoint_errors, linearity, transfer_curves
from measure.record import STEP_VOLTS
from measure.table import MeasurementError, read_table

OFFSET = -0.1


def ramp(step=STEP_VOLTS):
    return OFFSET + step * np.arange(CODES.size)


def rows(curves):
    subdac = np.repeat(np.arange(len(curves)), CODES.size)
    code = np.tile(CODES, len(curves))
    return subdac, code, np.concatenate(curves)


def write_table(path, subdac, code, vdiff):
    lines = [" v-sweep subdac code vdiff"]
    lines += [f" {c:.8e} {s:.8e} {c:.8e} {v:.8e}" for s, c, v in zip(subdac, code, vdiff)]
    path.write_text("\n".join(lines) + "\n")


def test_ideal_ramp_is_linear():
    inl, dnl, full_scale = endpoint_errors(ramp())
    assert np.abs(inl).max() < 1e-12 and np.abs(dnl).max() < 1e-12
    assert full_scale == pytest.approx(15 * STEP_VOLTS)


def test_one_wide_step_gives_its_dnl_and_inl():
    curve = ramp()
    curve[8:] += 0.25 * STEP_VOLTS
    inl, dnl, _ = endpoint_errors(curve)
    # The endpoint step grows to 61/60 of nominal, so the wide step reads 75/61 - 1 and the bow 7/61.
    assert dnl[7] == pytest.approx(14 / 61)
    assert np.delete(dnl, 7) == pytest.approx(np.full(14, -1 / 61))
    assert np.abs(inl).max() == pytest.approx(7 / 61)
    assert inl[7] == pytest.approx(-7 / 61) and inl[8] == pytest.approx(7 / 61)


@pytest.mark.parametrize("high", [0, 3])
def test_one_sub_dac_two_percent_high(high):
    curves = [ramp() for _ in range(4)]
    curves[high] = OFFSET + 1.02 * (curves[high] - OFFSET)
    inl, dnl, mismatch, full_scales = linearity(curves)
    assert mismatch == pytest.approx(100 * 0.015 / 1.005)
    assert np.argmax(full_scales) == high
    assert inl < 1e-9 and dnl < 1e-9


def test_the_larger_deviation_wins_below_the_mean_too():
    curves = [ramp(), OFFSET + 0.97 * (ramp() - OFFSET), ramp(), OFFSET + 1.02 * (ramp() - OFFSET)]
    assert linearity(curves)[2] == pytest.approx(100 * 0.0275 / 0.9975)
    assert linearity(curves[::-1])[2] == pytest.approx(100 * 0.0275 / 0.9975)


@pytest.mark.parametrize("factor", [-1, 0.5, 2])
def test_swapped_sign_or_wrong_scale_fails(factor):
    with pytest.raises(MeasurementError):
        endpoint_errors(ramp(factor * STEP_VOLTS))


def test_one_sub_dac_with_swapped_sign_fails():
    curves = [ramp(), ramp(), ramp()[::-1], ramp()]
    with pytest.raises(MeasurementError):
        linearity(curves)


def test_dac_full_scale_is_32_steps():
    # 12.5 mV steps give the specified 400 mV; sub-DAC steps of 13 mV on average give 416 mV.
    full_scales = linearity([ramp() for _ in range(4)])[3]
    assert dac_full_scale(full_scales) == pytest.approx(0.400, rel=1e-9)
    steps = np.array([13.26, 13.0, 12.74, 13.0]) * 1e-3
    assert dac_full_scale(15 * steps) == pytest.approx(0.416, rel=1e-9)


@pytest.mark.parametrize("full_scales", [[0.1875] * 3, [0.1875, 0.1875, np.nan, 0.1875], []])
def test_dac_full_scale_needs_four_finite_sub_dacs(full_scales):
    with pytest.raises(MeasurementError):
        dac_full_scale(full_scales)


def test_rows_in_any_order_give_the_same_curves():
    curves = np.array([ramp() + 0.001 * index for index in range(4)])
    subdac, code, vdiff = rows(curves)
    order = np.random.default_rng(5).permutation(subdac.size)
    assert transfer_curves(subdac[order], code[order], vdiff[order]) == pytest.approx(curves)


def test_missing_point_fails():
    subdac, code, vdiff = rows([ramp() for _ in range(4)])
    with pytest.raises(MeasurementError, match="missing"):
        transfer_curves(subdac[:-1], code[:-1], vdiff[:-1])


def test_repeated_point_fails():
    subdac, code, vdiff = rows([ramp() for _ in range(4)])
    code[5] = code[4]
    with pytest.raises(MeasurementError):
        transfer_curves(subdac, code, vdiff)


def test_unknown_code_or_sub_dac_fails():
    subdac, code, vdiff = rows([ramp() for _ in range(4)])
    with pytest.raises(MeasurementError):
        transfer_curves(subdac, code + 0.5, vdiff)
    subdac[0] = 4
    with pytest.raises(MeasurementError):
        transfer_curves(subdac, code, vdiff)


def test_table_round_trip(tmp_path):
    curves = [ramp() for _ in range(4)]
    write_table(tmp_path / "static.txt", *rows(curves))
    table = read_table(tmp_path / "static.txt", ["subdac", "code", "vdiff"])
    found = transfer_curves(table["subdac"], table["code"], table["vdiff"])
    assert found == pytest.approx(np.array(curves))


def run_post(folder):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "measure.static_post"], capture_output=True, text=True, env=environment)


def test_post_prints_the_figures(tmp_path):
    curves = [ramp() for _ in range(4)]
    curves[2] = OFFSET + 1.02 * (curves[2] - OFFSET)
    write_table(tmp_path / "static.txt", *rows(curves))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["fs_mismatch_pct"]) == pytest.approx(100 * 0.015 / 1.005, rel=1e-4)
    assert float(figures["inl_lsb"]) < 1e-6
    # the mean sub-DAC is 0.5 % high, so the whole DAC's 400 mV reads 402 mV
    assert float(figures["dac_full_scale_mv"]) == pytest.approx(402, rel=1e-4)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_post_fails_on_bad_input(tmp_path, damage):
    subdac, code, vdiff = rows([ramp() for _ in range(4)])
    if damage == "short":
        write_table(tmp_path / "static.txt", subdac[:20], code[:20], vdiff[:20])
    elif damage == "garbled":
        write_table(tmp_path / "static.txt", subdac, code, vdiff)
        text = (tmp_path / "static.txt").read_text().replace("e-02", "e-0x", 3)
        (tmp_path / "static.txt").write_text(text)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "static measurement failed" in done.stderr
    assert "dac_full_scale_mv" not in done.stdout
