import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from reading import MeasureError  # noqa: E402
import small_signal  # noqa: E402
from tables import write_table  # noqa: E402


def single_pole(freq, gain, pole):
    return gain / (1 + 1j * freq / pole)


# ANALYSIS

def test_bandwidth_of_a_single_pole():
    freq = np.logspace(3, 8, 201)
    response = single_pole(freq, 1e5, 2e6)
    assert small_signal.bandwidth(freq, response) == pytest.approx(2e6, rel=0.01)


def test_bandwidth_against_the_100khz_value_not_dc():
    freq = np.logspace(3, 8, 201)
    # a pole at 30 kHz lowers the 100 kHz value; the -3 dB point is taken from there
    response = single_pole(freq, 1.0, 3e4) * single_pole(freq, 1.0, 2e6)
    level = abs(small_signal.value_at(freq, response, 1e5)) / math.sqrt(2)
    found = small_signal.bandwidth(freq, response)
    assert 1.3e5 < found < 1.6e5
    assert abs(small_signal.value_at(freq, response, found)) == pytest.approx(level, rel=0.01)


def test_bandwidth_without_a_fall_fails():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        small_signal.bandwidth(freq, np.ones_like(freq))


def test_phase_margin_single_pole_is_90():
    freq = np.logspace(0, 9, 901)
    loop = single_pole(freq, 1e4, 1e3)
    assert small_signal.phase_margin(freq, loop) == pytest.approx(90.0, abs=0.5)
    assert small_signal.crossover(freq, loop) == pytest.approx(1e7, rel=0.01)


def test_phase_margin_two_poles_known():
    freq = np.logspace(0, 9, 1801)
    loop = single_pole(freq, 1e4, 1e3) / (1 + 1j * freq / 1e7)
    expected = 180 - math.degrees(math.atan(7.86e6 / 1e3) + math.atan(7.86e6 / 1e7))
    assert small_signal.phase_margin(freq, loop) == pytest.approx(expected, abs=0.5)
    assert 45 < expected < 55


def test_phase_margin_refuses_positive_feedback():
    freq = np.logspace(0, 9, 901)
    with pytest.raises(MeasureError):
        small_signal.phase_margin(freq, -single_pole(freq, 1e4, 1e3))


def test_phase_margin_without_crossing_fails():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError):
        small_signal.phase_margin(freq, single_pole(freq, 1e4, 1e6))


def test_tian_formula_on_a_bilateral_break():
    # driver: e = -K vb behind Za; load Zb; the return ratio is K Zb / (Za + Zb)
    k, za, zb = 40.0 * np.exp(-0.7j), 2e3 + 300j, 5e3 - 2e3j
    # series source V = 1: vb = va + 1, va = -K vb - Za vb / Zb
    vb = 1 / (1 + k + za / zb)
    va = vb - 1
    # shunt current I = 1 into the joined node v: (e - v) / Za + 1 = v / Zb
    v = 1 / (1 / zb + (1 + k) / za)
    ia = (-k * v - v) / za
    loop = small_signal.tian_return_ratio(np.array([va]), np.array([vb]), np.array([ia]))
    assert loop[0] == pytest.approx(k * zb / (za + zb))


def test_cmrr_known_and_sign_free():
    assert small_signal.cmrr_db(10.0, 0.01) == pytest.approx(60.0)
    assert small_signal.cmrr_db(-10.0, 0.01) == pytest.approx(60.0)
    with pytest.raises(MeasureError):
        small_signal.cmrr_db(10.0, 0.0)


# LOOPS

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
    figures = small_signal.bench_loops(str(tmp_path))
    low = min(figures["pm_a1_deg"], figures["pm_a12_cm_deg"])
    assert figures["pm_ina_a1"] == pytest.approx(low)
    assert low < 80 < figures["pm_ina_a3"]
    assert figures["pm_ina_a2"] == pytest.approx(min(figures["pm_a2_deg"], figures["pm_a12_cm_deg"],
                                                     figures["pm_a12_dm_deg"]))


def test_loops_with_a_missing_probe_fail(tmp_path):
    write_loop(str(tmp_path), "a0", 1e4, 1e9)
    with pytest.raises(MeasureError):
        small_signal.bench_loops(str(tmp_path))


# TIAN'S PROBE IN NGSPICE AGAINST A KNOWN LOOP

def test_tian_probe_script_on_a_known_loop(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = open(os.path.join(ROOT, "tests", "cases", "tian_loop.sp")).read().replace("$ROOT", ROOT)
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    margin, crossing = small_signal.loop_margin(str(tmp_path), "k")

    freq = np.logspace(1, 9, 160001)
    s = 2j * math.pi * freq
    zb = 1 / (1 / 20e3 + s * 10e-9)
    loop = 100 / ((1 + s * 100e3 * 15.915e-9) * (1 + s * 1e3 * 31.831e-9)) * zb / (2e3 + zb) * 0.5
    index = np.argmax(np.abs(loop) < 1)
    assert margin == pytest.approx(180 + math.degrees(np.angle(loop[index])), abs=0.5)
    assert crossing == pytest.approx(freq[index], rel=0.02)
