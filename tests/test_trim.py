import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import trim  # noqa: E402
from reading import MeasureError  # noqa: E402
from tables import write_table  # noqa: E402

STEP = 0.1e-3     # V at OUT for each code, 0.01 mV at the INA input
NAMES = ["point", "kind", "code", "supply", "out", "guard_iref", "guard_vdd", "guard_vmid", "guard_tia"]


def linear_output(offset, step=STEP):
    """V(OUT) - V(VMID) at each code, rising with the code and zero at 1000000 without offset."""
    return lambda code: offset + step * (code - trim.MIDDLE)


def search_on(output):
    return trim.successive_approximation(lambda code: output(code) < 0)


# SEARCH

def test_search_of_a_positive_offset_keeps_the_largest_negative_code():
    # 3.35 mV at OUT crosses zero between codes 30 and 31
    code, trials = search_on(linear_output(3.35e-3))
    assert code == 30
    assert trials[0] == 0b1000000
    assert len(trials) == 7


def test_search_of_a_negative_offset_keeps_the_largest_negative_code():
    code, _ = search_on(linear_output(-2.05e-3))
    assert code == 84


def test_search_at_the_ends():
    assert search_on(linear_output(1.0))[0] == 0
    assert search_on(linear_output(-1.0))[0] == 127


def test_search_replays_its_own_record():
    output = linear_output(-2.05e-3)
    code, trials = search_on(output)
    assert trim.replay_search(trials, [output(trial) for trial in trials]) == code


def test_search_record_with_a_wrong_decision_fails():
    output = linear_output(-2.05e-3)
    _, trials = search_on(output)
    outputs = [output(trial) for trial in trials]
    outputs[2] = -outputs[2]
    with pytest.raises(MeasureError):
        trim.replay_search(trials, outputs)


def test_short_search_record_fails():
    output = linear_output(3.35e-3)
    _, trials = search_on(output)
    with pytest.raises(MeasureError):
        trim.replay_search(trials[:6], [output(trial) for trial in trials[:6]])


# TRANSFER

def test_transfer_of_a_known_line_at_the_ina_input():
    codes = np.arange(128)
    output = linear_output(5e-3)
    correction = trim.transfer(codes, output(codes))
    assert correction[64] == 0
    assert correction[0] == pytest.approx(-0.64)
    assert correction[127] == pytest.approx(0.63)
    values = trim.transfer_figures(correction)
    assert values["corr_low_mv"] == pytest.approx(-0.64)
    assert values["corr_high_mv"] == pytest.approx(0.63)
    assert values["step_max_mv"] == pytest.approx(0.01)
    assert values["step_min_mv"] == pytest.approx(0.01)


def test_transfer_of_the_wrong_sign_reads_negative_steps():
    codes = np.arange(128)
    values = trim.transfer_figures(trim.transfer(codes, -linear_output(0.0)(codes)))
    assert values["corr_low_mv"] == pytest.approx(0.64)
    assert values["step_max_mv"] == pytest.approx(-0.01)


def test_non_monotonic_transfer_in_both_orders():
    line = np.arange(128) * 0.1
    early = line.copy()
    early[10] -= 0.3        # one step of -0.2 mV into code 10, and +0.4 mV out of it
    late = line.copy()
    late[100] -= 0.15       # -0.05 mV into code 100, +0.25 mV out of it
    both = line.copy()
    both[10] -= 0.3
    both[100] -= 0.15
    assert trim.transfer_figures(early)["step_min_mv"] == pytest.approx(-0.2)
    assert trim.transfer_figures(late)["step_min_mv"] == pytest.approx(-0.05)
    assert trim.transfer_figures(both)["step_min_mv"] == pytest.approx(-0.2)
    assert trim.transfer_figures(both[::-1] * -1)["step_min_mv"] == pytest.approx(-0.2)
    assert trim.transfer_figures(both)["step_max_mv"] == pytest.approx(0.4)
    assert trim.transfer_figures(both[::-1] * -1)["step_max_mv"] == pytest.approx(0.4)


def test_transfer_needs_every_code_in_order():
    codes = np.arange(128)
    with pytest.raises(MeasureError):
        trim.transfer(codes[:-1], codes[:-1] * STEP)
    with pytest.raises(MeasureError):
        trim.transfer(codes[::-1], codes * STEP)


# POINT TABLE

def points_rows(offset, kind, iref=10e-6, supply=1.8):
    output = linear_output(offset)
    rows = []

    def add(mark, level, volts, out):
        rows.append([len(rows), mark, level, volts, out, iref, volts, volts / 2, volts / 2])

    if kind == "search":
        code, trials = search_on(output)
        for trial in trials:
            add(trim.SEARCH, trial, supply, output(trial))
        add(trim.TRIMMED, code, supply, output(code))
        add(trim.VDD_LOW, code, trim.SUPPLY_LOW, output(code) - 1e-4)
        add(trim.VDD_HIGH, code, trim.SUPPLY_HIGH, output(code) + 1e-4)
        add(trim.COLD, code, supply, output(code) - 0.5e-3)
        add(trim.HOT, code, supply, output(code) + 1.15e-3)
    elif kind == "ends":
        for level in trim.END_CODES:
            add(trim.END, level, supply, output(level))
    else:
        for level in trim.CHECK_CODES:
            add(trim.CHECK, level, supply, output(level))
    return rows


def test_figures_of_a_sample_run(tmp_path):
    path = tmp_path / "trim_points.dat"
    write_table(path, NAMES, points_rows(-2.05e-3, "search"))
    points = trim.read_points(path, "search")
    trim.check_supplies(points, 1.8)
    assert trim.all_guard_faults(points) == []
    values, correction = trim.figures(points, "search")
    assert values["code"] == 84
    assert values["residual_mv"] == pytest.approx((-2.05e-3 + 20 * STEP) / 10 * 1e3)
    assert values["residual_vdd_low_mv"] == pytest.approx(values["residual_mv"] - 0.01)
    assert values["drift_uv_per_c"] == pytest.approx(0.165e3 / 165)
    assert correction is None
    assert "step_min_mv" not in values
    with pytest.raises(MeasureError):
        trim.read_points(path, "all")


@pytest.mark.parametrize("offset", [-2.05e-3, 3.35e-3])
def test_an_ends_run_takes_the_range_from_the_end_codes(tmp_path, offset):
    path = tmp_path / "trim_points.dat"
    write_table(path, NAMES, points_rows(offset, "ends"))
    values, correction = trim.figures(trim.read_points(path, "ends"), "ends")
    assert correction is None
    assert values["corr_low_mv"] == pytest.approx(-64 * STEP / 10 * 1e3)
    assert values["corr_high_mv"] == pytest.approx(63 * STEP / 10 * 1e3)
    assert "step_max_mv" not in values and "code" not in values


def test_run_kind_follows_the_seed_and_the_codes_parameter():
    assert trim.run_kind("", "128.0") == "all"
    assert trim.run_kind(None, "128") == "all"
    assert trim.run_kind("", None) == "ends"
    assert trim.run_kind("7", "128") == "search"
    for wrong in ("64", "all", "1280"):
        with pytest.raises(MeasureError):
            trim.run_kind("", wrong)


def test_range_from_the_wrong_codes_fails():
    with pytest.raises(MeasureError):
        trim.range_figures([0, 64, 126], [-1e-3, 0.0, 1e-3])
    with pytest.raises(MeasureError):
        trim.range_figures([0, 63, 127], [-1e-3, 0.0, 1e-3])
    assert trim.range_figures([0, 64, 127], [-2e-3, -0.5e-3, 1e-3]) == pytest.approx(
        {"corr_low_mv": -0.15, "corr_high_mv": 0.15})


# SWEEP

def sweep_wave(output, hold=trim.HOLD, settle=0.2e-6):
    """A transient that steps through every code, each step settling exponentially from the last."""
    time = np.linspace(0.0, trim.CODES * hold, 40 * trim.CODES + 1)
    code = np.minimum(np.floor(time / hold + 1e-9).astype(int), trim.CODES - 1)
    start = code * hold
    previous = output(np.maximum(code - 1, 0))
    final = output(code)
    return time, final + (previous - final) * np.exp(-(time - start) / settle)


def test_the_sweep_reads_each_code_at_the_end_of_its_step():
    output = linear_output(0.4e-3)
    time, vout = sweep_wave(output)
    swept = trim.sample_sweep(time, vout)
    assert swept == pytest.approx(output(np.arange(trim.CODES)), abs=1e-3 * STEP)
    correction = trim.transfer(np.arange(trim.CODES), swept)
    assert correction[0] == pytest.approx(-64 * STEP / 10 * 1e3, rel=1e-5)
    assert trim.transfer_figures(correction)["step_min_mv"] == pytest.approx(0.01, rel=1e-3)


def test_a_sweep_cut_short_or_out_of_order_fails():
    output = linear_output(0.0)
    time, vout = sweep_wave(output)
    with pytest.raises(MeasureError):
        trim.sample_sweep(time[: len(time) // 2], vout[: len(time) // 2])
    with pytest.raises(MeasureError):
        trim.sample_sweep(time[::-1], vout)


def test_an_unsettled_sweep_shows_in_its_check(tmp_path):
    path = tmp_path / "trim_points.dat"
    write_table(path, NAMES, points_rows(0.0, "all"))
    slow = trim.sample_sweep(*sweep_wave(linear_output(0.0), settle=2e-6))
    values, _ = trim.figures(trim.read_points(path, "all"), "all", slow)
    assert values["sweep_check_steps"] == pytest.approx(np.exp(-0.95 * trim.HOLD / 2e-6), rel=0.02)


def test_check_of_the_sweep_against_operating_points(tmp_path):
    output = linear_output(0.0)
    path = tmp_path / "trim_points.dat"
    write_table(path, NAMES, points_rows(0.0, "all"))
    points = trim.read_points(path, "all")
    swept = output(np.arange(trim.CODES))
    values, correction = trim.figures(points, "all", swept)
    assert values["sweep_check_mv"] == pytest.approx(0.0, abs=1e-12)
    assert correction.size == trim.CODES

    off = swept.copy()
    off[96] += 0.5 * STEP
    values, _ = trim.figures(points, "all", off)
    assert values["sweep_check_mv"] == pytest.approx(0.5 * STEP / 10 * 1e3)
    assert values["sweep_check_steps"] == pytest.approx(0.5, rel=0.01)
    low = swept.copy()
    low[0] -= 0.3 * STEP
    values, _ = trim.figures(points, "all", low)
    assert values["sweep_check_steps"] == pytest.approx(0.3, rel=0.02)
    with pytest.raises(MeasureError):
        trim.figures(points, "all")
    with pytest.raises(MeasureError):
        trim.figures(points, "all", -swept)


def test_sweep_sources_count_the_code_up():
    lines = trim.sweep_sources(1.8, hold=1e-6).splitlines()
    assert len(lines) == trim.BITS
    fields = lines[3].rsplit("[", 1)[1].split("]")[0].split()
    assert lines[3].strip().startswith("alter @vtrim3[pulse]")
    assert [float(field) for field in fields] == pytest.approx([0, 1.8, 8e-6, trim.EDGE, trim.EDGE, 8e-6 - trim.EDGE,
                                                               16e-6])


def test_a_point_in_the_zero_state_voids_the_run(tmp_path):
    rows = points_rows(3.35e-3, "search")
    rows[9][5] = 1e-9
    path = tmp_path / "trim_points.dat"
    write_table(path, NAMES, rows)
    faults = trim.all_guard_faults(trim.read_points(path, "search"))
    assert len(faults) == 1 and "point 9" in faults[0]


def test_a_supply_move_that_did_not_happen_fails(tmp_path):
    rows = points_rows(3.35e-3, "search")
    rows[8][3] = 1.8
    path = tmp_path / "trim_points.dat"
    write_table(path, NAMES, rows)
    with pytest.raises(MeasureError):
        trim.check_supplies(trim.read_points(path, "search"), 1.8)


def test_missing_short_or_garbled_points_fail(tmp_path):
    path = tmp_path / "trim_points.dat"
    with pytest.raises(MeasureError):
        trim.read_points(path, "search")
    write_table(path, NAMES, points_rows(3.35e-3, "search")[:-1])
    with pytest.raises(MeasureError):
        trim.read_points(path, "search")
    write_table(path, NAMES, points_rows(3.35e-3, "search"))
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e-", "x-", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        trim.read_points(path, "search")


# DECK AND COMMAND

def test_deck_fills_every_token(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = trim.deck("all", 1.98)
    assert not re.search(r"\$[A-Z]", text)
    assert "let run_sweep = 1" in text and "let run_search = 0" in text
    assert "alter @vtrim6[pulse] = [ 0 1.98 0.000128" in text
    assert "tran 1e-07 0.000256 0 5e-07" in text
    assert "let run_search = 1" in trim.deck("search", 1.8)
    assert "foreach level 0 64 127" in trim.deck("ends", 1.62)


def command(folder, log_text):
    """The bench with an ngspice that writes log_text as its log and nothing else."""
    fake = folder / "bin"
    fake.mkdir()
    script = fake / "ngspice"
    script.write_text("#!/bin/sh\ncat " + str(folder / "fake.log") + "\n")
    script.chmod(0o755)
    (folder / "fake.log").write_text(log_text)
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    run = folder / "run"
    run.mkdir()
    env = {**os.environ, "PATH": f"{fake}:{os.environ['PATH']}", "SIGNOFF_DIR": str(run),
           "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
           "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": ""}
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "trim.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True)


def test_a_simulation_that_writes_nothing_fails(tmp_path):
    result = command(tmp_path, "No. of Data Rows : 1\n")
    assert result.returncode != 0
    assert "code =" not in result.stdout


def test_a_failed_operating_point_fails(tmp_path):
    result = command(tmp_path, "Error: The operating point could not be simulated successfully.\n")
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


def test_without_signoff_environment_fails():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "trim.py")], env=env, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
