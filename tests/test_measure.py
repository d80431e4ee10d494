import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def single_pole(freq, gain, pole):
    return gain / (1 + 1j * freq / pole)


# READING

def test_complex_columns_pair_up(tmp_path):
    path = tmp_path / "t.dat"
    write_table(path, ["frequency", "zt", "zt"], [[1e3, 3.0, -4.0], [1e4, 1.0, 0.0]])
    table = measure.read_table(str(path))
    assert table["zt"][0] == complex(3, -4)
    assert table["frequency"][1] == 1e4


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.dat"))


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("frequency zt\n1e3 abc\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("frequency zt zt\n1e3 1.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_header_only_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("frequency zt\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


# GUARDS

def guard_table(iref, vdd, vmid, tia):
    return {"guard_iref": np.array([iref]), "guard_vdd": np.array([vdd]),
            "guard_vmid": np.array([vmid]), "guard_tia": np.array([tia])}


def test_guards_known_values():
    values = measure.guards(guard_table(10e-6, 1.8, 0.91, 0.89))
    assert values["iref_ua"] == pytest.approx(10.0)
    assert values["vmid_err_mv"] == pytest.approx(10.0)
    assert values["tia_err_mv"] == pytest.approx(-20.0)
    assert measure.guard_faults(values) == []


@pytest.mark.parametrize("iref, vmid, tia", [
    (0.5e-6, 0.90, 0.90),   # zero state
    (10e-6, 0.96, 0.96),    # VMID off by +60 mV
    (10e-6, 0.84, 0.84),    # VMID off by -60 mV
    (10e-6, 0.90, 0.96),    # TIA output off by +60 mV
    (10e-6, 0.90, 0.84),    # TIA output off by -60 mV
])
def test_guards_void_out_of_window(iref, vmid, tia):
    assert measure.guard_faults(measure.guards(guard_table(iref, 1.8, vmid, tia)))


def test_guards_nan_current_voids():
    values = measure.guards(guard_table(float("nan"), 1.8, 0.9, 0.9))
    assert measure.guard_faults(values)


def test_guard_window_takes_the_mean():
    table = guard_table(10e-6, 1.8, 0.9, 0.9)
    table = {name: np.repeat(vector, 4) for name, vector in table.items()}
    table["time"] = np.array([0.0, 1.0, 2.0, 3.0])
    table["guard_tia"] = np.array([0.0, 0.0, 0.93, 0.87])
    values = measure.guards(table, window_start=2.0)
    assert values["tia_err_mv"] == pytest.approx(0.0, abs=1e-9)


# SMALL SIGNAL

def test_bandwidth_of_a_single_pole():
    freq = np.logspace(3, 8, 201)
    response = single_pole(freq, 1e5, 2e6)
    assert measure.bandwidth(freq, response) == pytest.approx(2e6, rel=0.01)


def test_bandwidth_against_the_100khz_value_not_dc():
    freq = np.logspace(3, 8, 201)
    # a pole at 30 kHz lowers the 100 kHz value; the -3 dB point is taken from there
    response = single_pole(freq, 1.0, 3e4) * single_pole(freq, 1.0, 2e6)
    level = abs(measure.value_at(freq, response, 1e5)) / math.sqrt(2)
    found = measure.bandwidth(freq, response)
    assert 1.3e5 < found < 1.6e5
    assert abs(measure.value_at(freq, response, found)) == pytest.approx(level, rel=0.01)


def test_bandwidth_without_a_fall_fails():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(freq, np.ones_like(freq))


def test_phase_margin_single_pole_is_90():
    freq = np.logspace(0, 9, 901)
    loop = single_pole(freq, 1e4, 1e3)
    assert measure.phase_margin(freq, loop) == pytest.approx(90.0, abs=0.5)
    assert measure.crossover(freq, loop) == pytest.approx(1e7, rel=0.01)


def test_phase_margin_two_poles_known():
    freq = np.logspace(0, 9, 1801)
    loop = single_pole(freq, 1e4, 1e3) / (1 + 1j * freq / 1e7)
    expected = 180 - math.degrees(math.atan(7.86e6 / 1e3) + math.atan(7.86e6 / 1e7))
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.5)
    assert 45 < expected < 55


def test_phase_margin_refuses_positive_feedback():
    freq = np.logspace(0, 9, 901)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -single_pole(freq, 1e4, 1e3))


def test_phase_margin_without_crossing_fails():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, single_pole(freq, 1e4, 1e6))


def test_tian_formula_on_a_bilateral_break():
    # driver: e = -K vb behind Za; load Zb; the return ratio is K Zb / (Za + Zb)
    k, za, zb = 40.0 * np.exp(-0.7j), 2e3 + 300j, 5e3 - 2e3j
    # series source V = 1: vb = va + 1, va = -K vb - Za vb / Zb
    vb = 1 / (1 + k + za / zb)
    va = vb - 1
    # shunt current I = 1 into the joined node v: (e - v) / Za + 1 = v / Zb
    v = 1 / (1 / zb + (1 + k) / za)
    ia = (-k * v - v) / za
    loop = measure.tian_return_ratio(np.array([va]), np.array([vb]), np.array([ia]))
    assert loop[0] == pytest.approx(k * zb / (za + zb))


def test_cmrr_known_and_sign_free():
    assert measure.cmrr_db(10.0, 0.01) == pytest.approx(60.0)
    assert measure.cmrr_db(-10.0, 0.01) == pytest.approx(60.0)
    with pytest.raises(measure.MeasureError):
        measure.cmrr_db(10.0, 0.0)


# LARGE SIGNAL

def test_phasor_amplitude_and_phase_on_an_uneven_grid():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, 2e-4], rng.uniform(0, 2e-4, 4000)]))
    signal = 0.3 + 0.4 * np.cos(2 * math.pi * 1e5 * time - 0.5)
    value = measure.phasor(time, signal, 1e5, 10)
    assert abs(value) == pytest.approx(0.4, rel=0.005)
    assert np.angle(value) == pytest.approx(-0.5, abs=0.01)


def test_phasor_needs_the_whole_window():
    time = np.linspace(0, 5e-5, 500)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, np.sin(time), 1e5, 10)


def test_func_ratio_sign_and_size(tmp_path):
    time = np.linspace(0, 2e-4, 20001)
    motional = 4e-6 * np.sin(2 * math.pi * 1e5 * time)
    rows = np.column_stack([time, 0.4 * np.sin(2 * math.pi * 1e5 * time), motional])
    write_table(tmp_path / "func.dat", ["time", "vout", "imot"], rows)
    write_table(tmp_path / "feedthrough.dat", ["time", "vout"],
                np.column_stack([time, 0.002 * np.cos(2 * math.pi * 1e5 * time)]))
    figures = measure.bench_func(str(tmp_path))
    assert figures["zt_kohm"] == pytest.approx(100.0, rel=0.005)
    assert figures["zt_phase_deg"] == pytest.approx(0.0, abs=0.5)
    assert figures["feedthrough_pct"] == pytest.approx(0.5, rel=0.01)
    assert figures["out_peak_v"] == pytest.approx(0.4, rel=0.01)
    rows[:, 1] *= -1
    write_table(tmp_path / "func.dat", ["time", "vout", "imot"], rows)
    assert abs(measure.bench_func(str(tmp_path))["zt_phase_deg"]) == pytest.approx(180.0, abs=0.5)


def test_drift_slope_and_sign():
    assert measure.drift_uv_per_c(-1.0, 2.3, -40, 125) == pytest.approx(20.0)
    assert measure.drift_uv_per_c(2.3, -1.0, -40, 125) == pytest.approx(-20.0)
    with pytest.raises(measure.MeasureError):
        measure.drift_uv_per_c(1.0, 2.0, 27, 27)


def test_offset_divides_by_the_ina_gain(tmp_path):
    write_table(tmp_path / "offset.dat", ["v-sweep", "vout"], [[0.0, -0.05]])
    assert measure.bench_offset(str(tmp_path))["vos_in_mv"] == pytest.approx(-5.0)


def test_supply_current_sign_and_window(tmp_path):
    time = np.linspace(0, 100e-6, 101)
    current = np.where(time < 50e-6, -5e-3, -1.0e-3)
    write_table(tmp_path / "supply.dat", ["time", "isup"], np.column_stack([time, current]))
    assert measure.bench_supply(str(tmp_path))["idd_ma"] == pytest.approx(1.0)


# WORST OF SEVERAL

@pytest.mark.parametrize("fast, slow", [(9.0, 4.0), (4.0, 9.0)])
def test_startup_takes_the_lower_ramp(tmp_path, fast, slow):
    write_table(tmp_path / "startup_fast.dat", ["time", "iref"], [[0, 0], [1, fast * 1e-6]])
    write_table(tmp_path / "startup_slow.dat", ["time", "iref"], [[0, 0], [1, slow * 1e-6]])
    assert measure.bench_startup(str(tmp_path))["iref_ua"] == pytest.approx(4.0)


def write_loop(folder, tag, gain, pole2):
    freq = np.logspace(1, 9, 161)
    loop = gain / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / pole2))
    # a bilateral break with Za = 1 kohm, Zb = 10 kohm that gives this return ratio
    za, zb = 1e3, 1e4
    k = loop * (za + zb) / zb
    vb = 1 / (1 + k + za / zb)
    va = vb - 1
    v = 1 / (1 / zb + (1 + k) / za)
    ia = (-k * v - v) / za
    write_table(os.path.join(folder, f"loop_{tag}_v.dat"), ["frequency", "va", "va", "vb", "vb"],
                np.column_stack([freq, va.real, va.imag, vb.real, vb.imag]))
    write_table(os.path.join(folder, f"loop_{tag}_i.dat"), ["frequency", "ia", "ia"],
                np.column_stack([freq, ia.real, ia.imag]))


@pytest.mark.parametrize("order", [0, 1])
def test_loops_report_the_smallest_margin(tmp_path, order):
    poles = [3e7, 1e8]
    if order:
        poles.reverse()
    for tag in ("a0", "a2", "a3", "a4", "a4_bare", "a12_dm"):
        write_loop(str(tmp_path), tag, 1e4, 1e9)
    write_loop(str(tmp_path), "a1", 1e4, poles[0])
    write_loop(str(tmp_path), "a12_cm", 1e4, poles[1])
    figures = measure.bench_loops(str(tmp_path))
    low = min(figures["pm_a1_deg"], figures["pm_a12_cm_deg"])
    assert figures["pm_ina_a1"] == pytest.approx(low)
    assert low < 80 < figures["pm_ina_a3"]
    assert figures["pm_ina_a2"] == pytest.approx(min(figures["pm_a2_deg"], figures["pm_a12_cm_deg"],
                                                     figures["pm_a12_dm_deg"]))


def test_loops_with_a_missing_probe_fail(tmp_path):
    write_loop(str(tmp_path), "a0", 1e4, 1e9)
    with pytest.raises(measure.MeasureError):
        measure.bench_loops(str(tmp_path))


# WHOLE POST STEP

def run_offset_post(folder, iref, vmid, vout):
    write_table(folder / "guards.dat", ["v-sweep", "guard_iref", "guard_vdd", "guard_vmid", "guard_tia"],
                [[0, iref, 1.8, vmid, vmid]])
    write_table(folder / "offset.dat", ["v-sweep", "vout"], [[0.0, vout]])
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "offset"],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_voided_run_exits_nonzero(tmp_path):
    result = run_offset_post(tmp_path, 1e-9, 0.1, 0.001)
    assert result.returncode != 0
    assert "vos_in_mv" not in result.stdout


def test_valid_run_prints_its_figure(tmp_path):
    result = run_offset_post(tmp_path, 10e-6, 0.9, 0.012)
    assert result.returncode == 0
    assert "vos_in_mv = 1.2\n" in result.stdout


def test_post_without_its_data_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "noise"],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0


# TIAN'S PROBE IN NGSPICE AGAINST A KNOWN LOOP

def test_tian_probe_script_on_a_known_loop(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = open(os.path.join(ROOT, "tests", "cases", "tian_loop.sp")).read().replace("$ROOT", ROOT)
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    margin, crossing = measure.loop_margin(str(tmp_path), "k")

    freq = np.logspace(1, 9, 160001)
    s = 2j * math.pi * freq
    zb = 1 / (1 / 20e3 + s * 10e-9)
    loop = 100 / ((1 + s * 100e3 * 15.915e-9) * (1 + s * 1e3 * 31.831e-9)) * zb / (2e3 + zb) * 0.5
    index = np.argmax(np.abs(loop) < 1)
    assert margin == pytest.approx(180 + math.degrees(np.angle(loop[index])), abs=0.5)
    assert crossing == pytest.approx(freq[index], rel=0.02)
