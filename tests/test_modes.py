import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import modes  # noqa: E402
from reading import MeasureError  # noqa: E402
from tables import write_table  # noqa: E402

VDD = 1.8
FALL = 10e-6
RISE = 210e-6
EDGE = 10e-9
STOP = 370e-6
AMPLITUDE = 0.4


# SYNTHETIC POWER-DOWN RUN

def en_wave(time, fall=FALL, rise=RISE):
    return np.interp(time, [0, fall, fall + EDGE, rise, rise + EDGE, STOP], [VDD, VDD, 0, 0, VDD, VDD])


def run_table(idle=-2e-6, wake=12e-6, error=0.05, stop=STOP, fall=FALL, rise=RISE, late=False):
    """Columns of a power-down run: OUT is off by error times its amplitude until wake after EN rises,
    and in the last 5 us as well when late."""
    rng = np.random.default_rng(3)
    time = np.unique(np.concatenate([np.linspace(0, stop, 37001), rng.uniform(0, stop, 5000),
                                     [fall, fall + EDGE, rise, rise + EDGE]]))
    en = en_wave(time, fall, rise)
    on = (time < fall) | (time > rise)
    sine = np.sin(2 * math.pi * 1e5 * time)
    isup = np.where(on, -1e-3, idle + 5e-6 * np.exp(-(time - fall) / 20e-6))
    vmid = np.where(on, 0.9, 0.004)
    vout = AMPLITUDE * sine + np.where((time > rise) & (time < rise + EDGE / 2 + wake), error * AMPLITUDE, 0)
    if late:
        vout += np.where(time > stop - 5e-6, error * AMPLITUDE, 0)
    out = np.where(on, vmid + vout, 0.002 + 0.001 * sine)
    tia = np.where(on, vmid, -0.01 * sine)
    return ["time", "isup", "out", "vmid", "tia", "en", "supply"], \
        np.column_stack([time, isup, out, vmid, tia, en, np.full_like(time, VDD)])


def write_run(folder, **options):
    names, rows = run_table(**options)
    write_table(folder / "powerdown.dat", names, rows)


# EDGES AND WINDOWS

def test_crossing_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([1.0, -1.0, -1.0, 3.0])
    assert modes.crossing(time, signal, 0.0, 0.0, rising=False) == pytest.approx(0.5)
    assert modes.crossing(time, signal, 0.0, 0.0, rising=True) == pytest.approx(2.25)
    assert modes.crossing(time, signal, 0.0, 2.5, rising=True) is None


def test_en_edges_known():
    time = np.linspace(0, STOP, 37001)
    time = np.unique(np.concatenate([time, [FALL, FALL + EDGE, RISE, RISE + EDGE]]))
    fall, rise, low_end = modes.en_edges(time, en_wave(time), np.full_like(time, VDD))
    assert fall == pytest.approx(FALL + EDGE / 2, abs=1e-12)
    assert rise == pytest.approx(RISE + EDGE / 2, abs=1e-12)
    assert RISE - 0.02e-6 <= low_end <= RISE + EDGE / 2


@pytest.mark.parametrize("levels, message", [
    ([0, 0, 0, 0, VDD, VDD], "start high"),
    ([VDD, VDD, VDD, VDD, VDD, VDD], "never falls"),
    ([VDD, VDD, 0, 0, 0, 0], "never rises"),
    ([VDD, VDD, 0.6, 0.6, VDD, VDD], "settles low"),
])
def test_en_without_a_clean_low_part_fails(levels, message):
    time = np.linspace(0, STOP, 3701)
    en = np.interp(time, [0, FALL, FALL + EDGE, RISE, RISE + EDGE, STOP], levels)
    with pytest.raises(MeasureError, match=message):
        modes.en_edges(time, en, np.full_like(time, VDD))


def test_window_mean_is_time_weighted():
    # dense samples on the low half must not pull the mean down
    time = np.concatenate([np.linspace(0, 1, 1001), np.linspace(1.5, 2, 2)])
    signal = np.where(time < 1, 1.0, 3.0)
    assert modes.window_mean(time, signal, 0, 2) == pytest.approx(2.0, rel=0.01)
    assert modes.window_mean(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5, rel=1e-6)


def test_window_mean_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        modes.window_mean(time, time, 0.5, 1.5)
    with pytest.raises(MeasureError):
        modes.window_mean(time, time, 0.5, 0.5)


@pytest.mark.parametrize("high, low", [(0.003, -0.001), (0.001, -0.003)])
def test_window_peak_takes_the_larger_side(high, low):
    time = np.linspace(0, 1, 5)
    signal = np.array([0.0, high, 0.0, low, 0.0])
    assert modes.window_peak(time, signal, 0, 1) == pytest.approx(0.003)


# BENCH

def test_powerdown_figures_known(tmp_path):
    write_run(tmp_path)
    figures = modes.bench_powerdown(str(tmp_path))
    assert figures["idd_off_ua"] == pytest.approx(2.0, rel=0.01)
    assert figures["wake_us"] == pytest.approx(12.0, abs=0.05)
    assert figures["out_amp_v"] == pytest.approx(AMPLITUDE, rel=0.005)
    assert figures["out_off_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["vmid_off_mv"] == pytest.approx(4.0, rel=0.01)
    assert figures["tia_off_mv"] == pytest.approx(10.0, rel=0.01)


@pytest.mark.parametrize("wake", [5e-6, 30e-6])
def test_wake_up_follows_the_error(tmp_path, wake):
    write_run(tmp_path, wake=wake)
    assert modes.bench_powerdown(str(tmp_path))["wake_us"] == pytest.approx(wake * 1e6, abs=0.05)


def test_small_error_counts_as_awake(tmp_path):
    write_run(tmp_path, error=0.005)
    assert modes.bench_powerdown(str(tmp_path))["wake_us"] == pytest.approx(0.0, abs=0.01)


def test_output_that_never_settles_fails(tmp_path):
    write_run(tmp_path, late=True)
    with pytest.raises(MeasureError):
        modes.bench_powerdown(str(tmp_path))


def test_supply_current_sign(tmp_path):
    write_run(tmp_path, idle=2e-6)
    assert modes.bench_powerdown(str(tmp_path))["idd_off_ua"] < 0


def test_short_en_low_part_fails(tmp_path):
    write_run(tmp_path, rise=FALL + 30e-6)
    with pytest.raises(MeasureError, match="shorter"):
        modes.bench_powerdown(str(tmp_path))


def test_run_that_ends_too_soon_after_the_edge_fails(tmp_path):
    write_run(tmp_path, stop=RISE + 60e-6)
    with pytest.raises(MeasureError, match="too soon"):
        modes.bench_powerdown(str(tmp_path))


def test_missing_data_fails(tmp_path):
    with pytest.raises(MeasureError):
        modes.bench_powerdown(str(tmp_path))


def test_missing_vector_fails(tmp_path):
    names, rows = run_table()
    keep = [index for index, name in enumerate(names) if name != "tia"]
    write_table(tmp_path / "powerdown.dat", [names[index] for index in keep], rows[:, keep])
    with pytest.raises(MeasureError, match="tia"):
        modes.bench_powerdown(str(tmp_path))


def test_garbled_data_fails(tmp_path):
    (tmp_path / "powerdown.dat").write_text("time isup out vmid tia en supply\n0 1 2 3 4 5 six\n1 1 2 3 4 5 6\n")
    with pytest.raises(MeasureError):
        modes.bench_powerdown(str(tmp_path))


# POST COMMAND

def run_post(folder, iref):
    names, rows = run_table()
    write_table(folder / "powerdown.dat", names, rows)
    time = rows[:, 0]
    write_table(folder / "guards.dat", ["time", "guard_iref", "guard_vdd", "guard_vmid", "guard_tia"],
                np.column_stack([time, np.full_like(time, iref), np.full_like(time, VDD),
                                 np.full_like(time, 0.9), np.full_like(time, 0.9)]))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "powerdown"],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_post_prints_the_figures(tmp_path):
    result = run_post(tmp_path, 10e-6)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["wake_us"]) == pytest.approx(12.0, abs=0.05)
    assert float(printed["idd_off_ua"]) == pytest.approx(2.0, rel=0.01)


def test_post_voided_by_its_guards(tmp_path):
    result = run_post(tmp_path, 1e-9)
    assert result.returncode != 0
    assert "wake_us" not in result.stdout
