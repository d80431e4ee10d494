import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import calibration  # noqa: E402
from reading import MeasureError  # noqa: E402
from tables import write_table  # noqa: E402

SUPPLY = 1.8


def step(time, at, high=SUPPLY):
    return np.where(time >= at, high, 0.0)


def run(code=0b1010011, cal_at=70e-6, done_at=940e-6, residual=1.5e-3, busy=True):
    """Waveforms of one run: busy from cal to done, the code on the pins after done, and
    V(OUT) - V(VMID) settling to the residual at OUT."""
    time = np.linspace(0.0, 1e-3, 10001)
    cal = step(time, cal_at)
    busy_pin = step(time, cal_at + 3e-6) - step(time, done_at) if busy else np.zeros_like(time)
    done = step(time, done_at)
    bits = [np.full_like(time, SUPPLY * ((code >> bit) & 1)) for bit in range(6, -1, -1)]
    vout = np.where(time > done_at, residual, 8e-3)
    return time, np.full_like(time, SUPPLY), cal, busy_pin, done, bits, vout


def test_a_known_run():
    figures = calibration.run_figures(*run())
    assert figures["code"] == 0b1010011
    assert figures["time_us"] == pytest.approx(870, abs=0.2)
    assert figures["residual_mv"] == pytest.approx(0.15, rel=1e-3)


def test_sign_of_the_residual_and_the_bit_order():
    figures = calibration.run_figures(*run(code=0b0000001, residual=-0.4e-3))
    assert figures["code"] == 1
    assert figures["residual_mv"] == pytest.approx(-0.04, rel=1e-3)
    assert calibration.run_figures(*run(code=0b1000000))["code"] == 64


def test_a_controller_that_never_runs_fails():
    with pytest.raises(MeasureError, match="busy"):
        calibration.run_figures(*run(busy=False))


def test_a_run_that_never_ends_fails():
    with pytest.raises(MeasureError, match="done"):
        calibration.run_figures(*run(done_at=2e-3))


def test_a_residual_window_past_the_end_fails():
    with pytest.raises(MeasureError):
        calibration.run_figures(*run(done_at=0.98e-3))


def test_a_trim_pin_between_levels_fails():
    time, supply, cal, busy, done, bits, vout = run()
    bits[3] = np.full_like(time, SUPPLY / 2)
    with pytest.raises(MeasureError):
        calibration.run_figures(time, supply, cal, busy, done, bits, vout)


def test_the_bench_reads_its_table_and_fails_without_it(tmp_path):
    time, supply, cal, busy, done, bits, vout = run()
    names = ["time", "vout", "v(cal)", "v(cal_en)", "v(done)", "v(vdd)"] + [f"v(trim{bit})" for bit in range(6, -1, -1)]
    rows = np.column_stack([time, vout, cal, busy, done, supply] + bits)
    write_table(tmp_path / "cal.dat", names, rows.tolist())
    assert calibration.bench_cal(str(tmp_path))["code"] == 0b1010011
    (tmp_path / "cal.dat").unlink()
    with pytest.raises(MeasureError):
        calibration.bench_cal(str(tmp_path))
