import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import large_signal  # noqa: E402
from reading import MeasureError  # noqa: E402
from tables import write_table  # noqa: E402

ZT = 100e3
STEP = 0.02e-6
SPAN = 12e-6


def knee(linear, start, bend):
    """The linear output, bent by bend (1/V) times its square beyond start and flat past the peak."""
    excess = np.clip(np.abs(linear) - start, 0, 1 / (2 * bend))
    return linear - np.sign(linear) * bend * excess ** 2


def knee_point(start, bend, share=0.01):
    """Output where knee() falls share short of the linear output: bend (x - start)^2 = share x."""
    b = 2 * start + share / bend
    linear = (b + math.sqrt(b * b - 4 * start * start)) / 2
    return (1 - share) * linear


def write_swing(folder, transfer, zt=ZT, offset=0.0, step=STEP):
    for name, sign in (("positive", 1), ("negative", -1)):
        current = sign * np.arange(0, SPAN + step / 2, step)
        vout = offset + transfer(zt * current)
        write_table(os.path.join(folder, f"swing_{name}.dat"), ["i-sweep", "vout"], np.column_stack([current, vout]))


def two_knees(high, low):
    def transfer(linear):
        return np.where(linear > 0, knee(linear, *high), knee(linear, *low))
    return transfer


# KNOWN TRANSFERS

def test_knee_point_is_where_the_bend_takes_one_percent():
    start, bend = 0.6, 2.0
    point = knee_point(start, bend)
    linear = point / 0.99
    assert knee(np.array([linear]), start, bend)[0] == pytest.approx(point, abs=1e-12)


@pytest.mark.parametrize("high, low", [((0.6, 2.0), (0.75, 5.0)), ((0.75, 5.0), (0.6, 2.0))])
def test_swing_reads_each_side_back(tmp_path, high, low):
    write_swing(str(tmp_path), two_knees(high, low))
    figures = large_signal.bench_swing(str(tmp_path))
    assert figures["zt_dc_kohm"] == pytest.approx(100.0, rel=1e-4)
    assert figures["swing_high_v"] == pytest.approx(knee_point(*high), abs=1e-3)
    assert figures["swing_low_v"] == pytest.approx(knee_point(*low), abs=1e-3)


def test_swing_interpolates_between_coarse_points(tmp_path):
    write_swing(str(tmp_path), two_knees((0.6, 2.0), (0.75, 5.0)), step=0.1e-6)
    figures = large_signal.bench_swing(str(tmp_path))
    assert figures["swing_high_v"] == pytest.approx(knee_point(0.6, 2.0), abs=1e-3)
    assert figures["swing_low_v"] == pytest.approx(knee_point(0.75, 5.0), abs=1e-3)


def test_swing_measures_from_the_offset(tmp_path):
    write_swing(str(tmp_path), two_knees((0.6, 2.0), (0.6, 2.0)), offset=0.02)
    figures = large_signal.bench_swing(str(tmp_path))
    assert figures["swing_high_v"] == pytest.approx(knee_point(0.6, 2.0) + 0.02, abs=1e-3)
    assert figures["swing_low_v"] == pytest.approx(knee_point(0.6, 2.0) - 0.02, abs=1e-3)


def test_swing_of_a_hard_clip(tmp_path):
    write_swing(str(tmp_path), lambda linear: np.clip(linear, -0.7, 0.55))
    figures = large_signal.bench_swing(str(tmp_path))
    assert figures["swing_high_v"] == pytest.approx(0.55, abs=1e-3)
    assert figures["swing_low_v"] == pytest.approx(0.7, abs=1e-3)


def test_inverted_transfer_swaps_the_sides(tmp_path):
    write_swing(str(tmp_path), two_knees((0.6, 2.0), (0.75, 5.0)), zt=-ZT)
    figures = large_signal.bench_swing(str(tmp_path))
    assert figures["zt_dc_kohm"] == pytest.approx(-100.0, rel=1e-4)
    assert figures["swing_high_v"] == pytest.approx(knee_point(0.6, 2.0), abs=1e-3)
    assert figures["swing_low_v"] == pytest.approx(knee_point(0.75, 5.0), abs=1e-3)


# FAILURES

def test_swing_that_never_compresses_fails(tmp_path):
    write_swing(str(tmp_path), lambda linear: linear)
    with pytest.raises(MeasureError, match="does not compress"):
        large_signal.bench_swing(str(tmp_path))


def test_swing_that_compresses_on_one_side_only_fails(tmp_path):
    write_swing(str(tmp_path), lambda linear: np.minimum(linear, 0.6))
    with pytest.raises(MeasureError, match="does not compress"):
        large_signal.bench_swing(str(tmp_path))


def test_swing_compressed_at_the_fit_fails(tmp_path):
    write_swing(str(tmp_path), lambda linear: np.clip(linear, -0.05, 0.05))
    with pytest.raises(MeasureError):
        large_signal.bench_swing(str(tmp_path))


def test_swing_with_a_missing_side_fails(tmp_path):
    write_swing(str(tmp_path), two_knees((0.6, 2.0), (0.6, 2.0)))
    os.remove(os.path.join(str(tmp_path), "swing_negative.dat"))
    with pytest.raises(MeasureError):
        large_signal.bench_swing(str(tmp_path))


def test_swing_with_a_garbled_file_fails(tmp_path):
    write_swing(str(tmp_path), two_knees((0.6, 2.0), (0.6, 2.0)))
    with open(os.path.join(str(tmp_path), "swing_positive.dat"), "a") as handle:
        handle.write("1.2e-05 nan?\n")
    with pytest.raises(MeasureError):
        large_signal.bench_swing(str(tmp_path))


def test_swing_with_the_sides_swapped_fails(tmp_path):
    write_swing(str(tmp_path), two_knees((0.6, 2.0), (0.6, 2.0)))
    positive = os.path.join(str(tmp_path), "swing_positive.dat")
    negative = os.path.join(str(tmp_path), "swing_negative.dat")
    os.rename(positive, positive + ".old")
    os.rename(negative, positive)
    os.rename(positive + ".old", negative)
    with pytest.raises(MeasureError, match="does not sweep"):
        large_signal.bench_swing(str(tmp_path))


# WHOLE POST STEP

def run_swing_post(folder, iref):
    write_table(os.path.join(folder, "guards.dat"), ["out", "guard_iref", "guard_vdd", "guard_vmid", "guard_tia"],
                [[0.9, iref, 1.8, 0.9, 0.9]])
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "swing"],
                          env={**os.environ, "SIGNOFF_DIR": folder}, capture_output=True, text=True)


def test_swing_post_prints_guards_and_figures(tmp_path):
    write_swing(str(tmp_path), two_knees((0.6, 2.0), (0.75, 5.0)))
    result = run_swing_post(str(tmp_path), 10e-6)
    assert result.returncode == 0
    for name in ("iref_ua", "vmid_err_mv", "tia_err_mv", "zt_dc_kohm", "swing_high_v", "swing_low_v"):
        assert f"{name} = " in result.stdout


def test_swing_post_voided_by_a_dead_reference(tmp_path):
    write_swing(str(tmp_path), two_knees((0.6, 2.0), (0.75, 5.0)))
    result = run_swing_post(str(tmp_path), 1e-9)
    assert result.returncode != 0
    assert "swing_high_v" not in result.stdout


def test_swing_post_without_compression_fails(tmp_path):
    write_swing(str(tmp_path), lambda linear: linear)
    result = run_swing_post(str(tmp_path), 10e-6)
    assert result.returncode != 0
    assert "swing_high_v" not in result.stdout
