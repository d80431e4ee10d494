import os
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

def points_rows(offset, sweep, iref=10e-6, supply=1.8):
    sweep = {True: "all", False: "none"}.get(sweep, sweep)
    output = linear_output(offset)
    code, trials = search_on(output)
    rows = []

    def add(kind, level, volts, out):
        rows.append([len(rows), kind, level, volts, out, iref, volts, volts / 2, volts / 2])

    for trial in trials:
        add(trim.SEARCH, trial, supply, output(trial))
    add(trim.TRIMMED, code, supply, output(code))
    add(trim.VDD_LOW, code, trim.SUPPLY_LOW, output(code) - 1e-4)
    add(trim.VDD_HIGH, code, trim.SUPPLY_HIGH, output(code) + 1e-4)
    for level in trim.swept_codes(sweep):
        add(trim.SWEEP, level, supply, output(level))
    add(trim.COLD, code, supply, output(code) - 0.5e-3)
    add(trim.HOT, code, supply, output(code) + 1.15e-3)
    return rows


def test_figures_of_a_whole_run(tmp_path):
    path = tmp_path / "trim_points.dat"
    write_table(path, NAMES, points_rows(-2.05e-3, sweep="all"))
    points = trim.read_points(path, sweep="all")
    trim.check_supplies(points, 1.8)
    assert trim.all_guard_faults(points) == []
    values, correction = trim.figures(points, sweep="all")
    assert values["code"] == 84
    assert values["residual_mv"] == pytest.approx((-2.05e-3 + 20 * STEP) / 10 * 1e3)
    assert values["residual_vdd_low_mv"] == pytest.approx(values["residual_mv"] - 0.01)
    assert values["drift_uv_per_c"] == pytest.approx(0.165e3 / 165)
    assert values["step_min_mv"] == pytest.approx(0.01)
    assert correction.size == 128


def test_a_sample_run_has_no_sweep(tmp_path):
    path = tmp_path / "trim_points.dat"
    write_table(path, NAMES, points_rows(3.35e-3, sweep="none"))
    values, correction = trim.figures(trim.read_points(path, sweep="none"), sweep="none")
    assert values["code"] == 30
    assert correction is None
    assert "step_min_mv" not in values
    with pytest.raises(MeasureError):
        trim.read_points(path, sweep="all")


@pytest.mark.parametrize("offset", [-2.05e-3, 3.35e-3])
def test_a_run_without_a_sweep_takes_the_range_from_the_end_codes(tmp_path, offset):
    path = tmp_path / "trim_points.dat"
    write_table(path, NAMES, points_rows(offset, sweep="ends"))
    values, correction = trim.figures(trim.read_points(path, sweep="ends"), sweep="ends")
    assert correction is None
    assert values["corr_low_mv"] == pytest.approx(-64 * STEP / 10 * 1e3)
    assert values["corr_high_mv"] == pytest.approx(63 * STEP / 10 * 1e3)
    assert "step_max_mv" not in values


def test_sweep_follows_the_seed_and_the_codes_parameter():
    assert trim.sweep_mode("", "128.0") == "all"
    assert trim.sweep_mode(None, "128") == "all"
    assert trim.sweep_mode("", None) == "ends"
    assert trim.sweep_mode("7", "128") == "none"
    for wrong in ("64", "all", "1280"):
        with pytest.raises(MeasureError):
            trim.sweep_mode("", wrong)


def test_range_from_the_wrong_codes_fails():
    with pytest.raises(MeasureError):
        trim.range_figures([0, 126], [-1e-3, 1e-3], 64, 0.0)
    with pytest.raises(MeasureError):
        trim.range_figures([0, 127], [-1e-3, 1e-3], 63, 0.0)
    assert trim.range_figures([0, 127], [-2e-3, 1e-3], 64, -0.5e-3) == pytest.approx(
        {"corr_low_mv": -0.15, "corr_high_mv": 0.15})


def test_a_point_in_the_zero_state_voids_the_run(tmp_path):
    rows = points_rows(3.35e-3, sweep="all")
    rows[50][5] = 1e-9
    path = tmp_path / "trim_points.dat"
    write_table(path, NAMES, rows)
    faults = trim.all_guard_faults(trim.read_points(path, sweep="all"))
    assert len(faults) == 1 and "point 50" in faults[0]


def test_a_supply_move_that_did_not_happen_fails(tmp_path):
    rows = points_rows(3.35e-3, sweep="none")
    rows[8][3] = 1.8
    path = tmp_path / "trim_points.dat"
    write_table(path, NAMES, rows)
    with pytest.raises(MeasureError):
        trim.check_supplies(trim.read_points(path, sweep="none"), 1.8)


def test_missing_short_or_garbled_points_fail(tmp_path):
    path = tmp_path / "trim_points.dat"
    with pytest.raises(MeasureError):
        trim.read_points(path, sweep="all")
    write_table(path, NAMES, points_rows(3.35e-3, sweep="all")[:-1])
    with pytest.raises(MeasureError):
        trim.read_points(path, sweep="all")
    write_table(path, NAMES, points_rows(3.35e-3, sweep="all"))
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e-", "x-", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        trim.read_points(path, sweep="all")


# DECK AND COMMAND

def test_deck_fills_every_token(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = trim.deck(sweep="all")
    assert "$" not in text
    assert "let sweep_codes = 128" in text and "let sweep_step = 1" in text
    assert "let sweep_codes = 0" in trim.deck(sweep="none")
    assert "let sweep_step = 127" in trim.deck(sweep="ends")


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
