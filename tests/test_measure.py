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
from tables import write_table  # noqa: E402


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
    write_table(tmp_path / "startup_slow.dat", ["time", "iref", "supply"],
                [[0, 0, 0], [1, slow * 1e-6, 1.8]])
    assert measure.bench_startup(str(tmp_path))["iref_ua"] == pytest.approx(4.0)


def ramp(fire, width=0.02):
    """A reference that comes up around the supply fire on a 0 to 1.8 V ramp, 10 uA settled."""
    supply = np.linspace(0, 1.8, 1801)
    current = 10e-6 / (1 + np.exp(-(supply - fire) / width))
    return current, supply


@pytest.mark.parametrize("fire", [0.9, 1.46])
def test_firing_supply_known(fire):
    current, supply = ramp(fire)
    assert measure.firing_supply(current, supply) == pytest.approx(fire, abs=2e-3)


def test_firing_supply_takes_the_first_crossing():
    current, supply = ramp(1.0)
    current[1300:1400] *= 0.2   # a dip after firing must not move the figure
    assert measure.firing_supply(current, supply) == pytest.approx(1.0, abs=2e-3)


def test_firing_supply_refuses_a_dead_or_early_reference():
    current, supply = ramp(1.0)
    with pytest.raises(measure.MeasureError):
        measure.firing_supply(np.zeros_like(supply), supply)
    with pytest.raises(measure.MeasureError):
        measure.firing_supply(np.full_like(supply, 10e-6), supply)


def test_startup_prints_the_firing_supply(tmp_path):
    current, supply = ramp(1.2)
    write_table(tmp_path / "startup_fast.dat", ["time", "iref"], [[0, 0], [1, 10e-6]])
    write_table(tmp_path / "startup_slow.dat", ["time", "iref", "supply"],
                np.column_stack([supply / 1.8e3, current, supply]))
    assert measure.bench_startup(str(tmp_path))["fire_v"] == pytest.approx(1.2, abs=2e-3)


def test_startup_without_the_supply_fails(tmp_path):
    write_table(tmp_path / "startup_fast.dat", ["time", "iref"], [[0, 0], [1, 10e-6]])
    write_table(tmp_path / "startup_slow.dat", ["time", "iref"], [[0, 0], [1, 10e-6]])
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path))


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


# OVERLOAD AND RECOVERY

def test_window_phasor_amplitude_phase_and_mean():
    time = np.linspace(0, 3e-4, 30001)
    signal = 0.25 + 0.4 * np.cos(2 * math.pi * 1e5 * time + 0.3)
    signal[time > 2e-4] = 5.0
    value, mean = measure.window_phasor(time, signal, 1e5, 1e-4, 10)
    assert abs(value) == pytest.approx(0.4, rel=0.002)
    assert np.angle(value) == pytest.approx(0.3, abs=0.01)
    assert mean == pytest.approx(0.25, abs=1e-3)


def test_window_phasor_outside_the_run_fails():
    time = np.linspace(0, 1e-4, 1001)
    with pytest.raises(measure.MeasureError):
        measure.window_phasor(time, np.zeros_like(time), 1e5, 5e-5, 10)


@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_time_of_a_decaying_error(sign):
    time = np.linspace(0, 60e-6, 60001)
    reference = np.zeros_like(time)
    # 0.1 V decaying with 2 us against 1% of 0.4 V: out of the window until 2 us ln 25
    signal = sign * 0.1 * np.exp(-(time - 10e-6) / 2e-6) * (time >= 10e-6)
    found = measure.recovery_time(time, signal, reference, 0.4, 10e-6)
    assert found == pytest.approx(2e-6 * math.log(25), rel=0.002)


def test_recovery_time_without_recovery_fails():
    time = np.linspace(0, 60e-6, 601)
    signal = 0.01 * np.ones_like(time)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(time, signal, np.zeros_like(time), 0.4, 10e-6)


def write_overload(folder, scale_after, start=1e-4, end=1.2e-4, tau=1e-6):
    time = np.linspace(0, 2.4e-4, 96001)
    wave = np.sin(2 * math.pi * 1e5 * time)
    vout = 0.4 * wave
    during = (time >= start) & (time <= end)
    vout[during] = np.clip(4.0 * wave[during], -0.8, 0.8)
    after = time > end
    vout[after] = 0.4 * scale_after * wave[after] + 0.1 * np.exp(-(time[after] - end) / tau)
    imot = 4e-6 * wave
    vin = np.where(during, 3e-3 * wave, 3e-4 * wave)
    write_table(os.path.join(folder, "overload.dat"), ["time", "vout", "imot", "vin"],
                np.column_stack([time, vout, imot, vin]))
    write_table(os.path.join(folder, "overload_burst.dat"), ["time", "burst_start", "burst_end"],
                [[0, start, end], [1, start, end]])
    write_cascodes(folder, time, start, end)


def write_cascodes(folder, time, start, end, late=None, floors=None):
    """Cascode currents with a least value of floors[name] (4 uA), off in the burst and late[name] past it."""
    late = late or {"a3_p": 2e-6}
    floors = floors or {}
    columns = [time]
    for name in measure.CASCODES:
        current = floors.get(name, 4e-6) * (1.2 + 0.2 * np.sin(2 * math.pi * 1e5 * time))
        off = (time >= start) & (time <= end + late.get(name, 0.0))
        columns.append(np.where(off, 0.0, current))
    write_table(os.path.join(folder, "overload_cascodes.dat"), ["time", *measure.CASCODES],
                np.column_stack(columns))


@pytest.mark.parametrize("scale, error_pct", [(0.995, -0.5), (1.005, 0.5)])
def test_overload_figures_known(tmp_path, scale, error_pct):
    write_overload(str(tmp_path), scale)
    figures = measure.bench_overload(str(tmp_path))
    assert figures["out_amp_v"] == pytest.approx(0.4, rel=0.002)
    assert figures["out_peak_burst_v"] == pytest.approx(0.8, rel=0.001)
    assert figures["vin_peak_burst_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["amp_err_20us_pct"] == pytest.approx(error_pct, abs=0.02)
    assert figures["imot_err_20us_pct"] == pytest.approx(0.0, abs=0.02)
    assert figures["cascode_least_before_ua"] == pytest.approx(4.0, rel=0.001)
    assert figures["cascode_least_burst_ua"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cascode_back_us"] == pytest.approx(2.0, abs=0.01)
    # the 0.5% step in amplitude adds to or takes from the decay's 1% window by up to 2 mV
    assert math.log(0.1 / 0.006) - 0.01 < figures["recovery_us"] < math.log(0.1 / 0.002) + 0.01


def test_overload_that_never_recovers_fails(tmp_path):
    write_overload(str(tmp_path), 0.95)
    with pytest.raises(measure.MeasureError):
        measure.bench_overload(str(tmp_path))


def test_overload_without_its_burst_times_fails(tmp_path):
    write_overload(str(tmp_path), 1.0)
    os.remove(os.path.join(str(tmp_path), "overload_burst.dat"))
    with pytest.raises(measure.MeasureError):
        measure.bench_overload(str(tmp_path))


def test_overload_burst_backwards_fails(tmp_path):
    write_overload(str(tmp_path), 1.0, start=1.2e-4, end=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.bench_overload(str(tmp_path))


# BLOCK BENCHES

def block_guard_table(iref, vdd=None, vmid=None):
    table = {"guard_iref": np.array([iref])}
    if vdd is not None:
        table["guard_vdd"] = np.array([vdd])
        table["guard_vmid"] = np.array([vmid])
    return table


def test_block_guards_take_only_what_applies():
    values = measure.block_guards(block_guard_table(5e-6, 1.62, 0.82), ("vmid",))
    assert values["iref_ua"] == pytest.approx(5.0)
    assert values["vmid_err_mv"] == pytest.approx(10.0)
    assert measure.block_guard_faults(values) == []
    alone = measure.block_guards(block_guard_table(5e-6), ())
    assert set(alone) == {"iref_ua"}
    assert measure.block_guard_faults(alone) == []


@pytest.mark.parametrize("iref, vmid", [(0.5e-6, 0.81), (5e-6, 0.87), (5e-6, 0.75)])
def test_block_guards_void_out_of_window(iref, vmid):
    values = measure.block_guards(block_guard_table(iref, 1.62, vmid), ("vmid",))
    assert measure.block_guard_faults(values)


def test_block_guards_without_the_vmid_columns_fail():
    with pytest.raises(measure.MeasureError):
        measure.block_guards(block_guard_table(5e-6), ("vmid",))


def test_tail_margin_known_and_signed(tmp_path):
    names = ["v-sweep", "tail_vds", "tail_vdsat", "tail_id", "vin", "vdd_in"]
    write_table(tmp_path / "tail.dat", names, [[0, 0.30, 0.08, 80e-6, 0.71, 1.62]])
    figures = measure.bench_tail_margin(str(tmp_path))
    assert figures["tail_margin_mv"] == pytest.approx(220.0)
    assert figures["vin_below_mid_mv"] == pytest.approx(100.0)
    assert figures["tail_id_ua"] == pytest.approx(80.0)
    write_table(tmp_path / "tail.dat", names, [[0, 0.08, 0.30, 80e-6, 0.71, 1.62]])
    assert measure.bench_tail_margin(str(tmp_path))["tail_margin_mv"] == pytest.approx(-220.0)


def test_tail_margin_without_vdsat_fails(tmp_path):
    write_table(tmp_path / "tail.dat", ["v-sweep", "tail_vds", "tail_id", "vin", "vdd_in"],
                [[0, 0.30, 80e-6, 0.71, 1.62]])
    with pytest.raises(measure.MeasureError):
        measure.bench_tail_margin(str(tmp_path))


def test_bias_outputs_and_core(tmp_path):
    names = ["v-sweep", "ib0", "ib1", "ib2", "ib3", "ib4", "icell"]
    write_table(tmp_path / "bias.dat", names, [[0, 10e-6, 10e-6, 10e-6, 10e-6, 5e-6, 57e-6]])
    figures = measure.bench_bias(str(tmp_path))
    assert figures["ib4_ua"] == pytest.approx(5.0)
    assert figures["icell_ua"] == pytest.approx(57.0)
    assert figures["icore_ua"] == pytest.approx(12.0)


def test_bias_with_an_output_missing_fails(tmp_path):
    write_table(tmp_path / "bias.dat", ["v-sweep", "ib0", "ib1", "ib2", "ib3", "icell"],
                [[0, 10e-6, 10e-6, 10e-6, 10e-6, 57e-6]])
    with pytest.raises(measure.MeasureError):
        measure.bench_bias(str(tmp_path))


def write_response(path, name, response, freq):
    write_table(path, ["frequency", name, name], np.column_stack([freq, response.real, response.imag]))


def test_tia_inverting_transimpedance_and_bandwidth(tmp_path):
    freq = np.logspace(3, 8, 201)
    write_response(tmp_path / "tia.dat", "zt", single_pole(freq, -1e4, 5e6), freq)
    figures = measure.bench_tia(str(tmp_path))
    assert figures["zt_kohm"] == pytest.approx(10.0, rel=0.001)
    assert abs(figures["zt_phase_deg"]) == pytest.approx(180 - math.degrees(math.atan(0.02)), abs=0.05)
    assert figures["bw_mhz"] == pytest.approx(5.0, rel=0.01)


def write_ina(folder, gain, pole, vdiff=1.0):
    freq = np.logspace(3, 8, 201)
    out = single_pole(freq, gain, pole) * vdiff
    diff = np.full_like(freq, vdiff, dtype=complex)
    write_table(os.path.join(folder, "ina.dat"), ["frequency", "vout", "vout", "vdiff", "vdiff"],
                np.column_stack([freq, out.real, out.imag, diff.real, diff.imag]))


def test_ina_gain_error_and_bandwidth(tmp_path):
    write_ina(str(tmp_path), 10.05, 2e6)
    figures = measure.bench_ina(str(tmp_path))
    expected = 10.05 / math.sqrt(1 + 0.05 ** 2)
    assert figures["gain"] == pytest.approx(expected, rel=1e-4)
    assert figures["gain_err_pct"] == pytest.approx(100 * (expected / 10 - 1), abs=0.002)
    assert figures["gain_phase_deg"] == pytest.approx(-math.degrees(math.atan(0.05)), abs=0.05)
    assert figures["bw_mhz"] == pytest.approx(2.0, rel=0.01)


def test_ina_inverted_gain_shows_in_the_phase(tmp_path):
    write_ina(str(tmp_path), -10.0, 2e6)
    assert abs(measure.bench_ina(str(tmp_path))["gain_phase_deg"]) > 170


def test_ina_without_a_differential_input_fails(tmp_path):
    write_ina(str(tmp_path), 10.0, 2e6, vdiff=0.0)
    with pytest.raises(measure.MeasureError):
        measure.bench_ina(str(tmp_path))


def test_vmid_error_and_output_impedance(tmp_path):
    write_table(tmp_path / "guards.dat", ["v-sweep", "guard_iref", "guard_vdd", "guard_vmid"],
                [[0, 5e-6, 1.62, 0.81 + 8.1e-3]])
    freq = np.logspace(3, 8, 201)
    # an inductive output, 10 ohm in series with L, that resonates with 10 pF at 20 MHz
    inductance = 1 / ((2 * math.pi * 2e7) ** 2 * 10e-12)
    s = 2j * math.pi * freq
    zout = (10 + s * inductance) / (1 + (10 + s * inductance) * s * 10e-12)
    write_response(tmp_path / "vmid.dat", "zout", zout, freq)
    figures = measure.bench_vmid(str(tmp_path))
    assert figures["vmid_err_pct"] == pytest.approx(1.0)
    assert figures["zout_100k_ohm"] == pytest.approx(abs(zout[np.argmin(abs(freq - 1e5))]), rel=0.01)
    assert figures["zout_peak_ohm"] == pytest.approx(np.max(np.abs(zout)))
    assert figures["zout_peak_mhz"] == pytest.approx(20.0, rel=0.06)


def test_vmid_error_sign(tmp_path):
    write_table(tmp_path / "guards.dat", ["v-sweep", "guard_iref", "guard_vdd", "guard_vmid"],
                [[0, 5e-6, 1.62, 0.81 - 8.1e-3]])
    freq = np.logspace(3, 8, 201)
    write_response(tmp_path / "vmid.dat", "zout", single_pole(freq, 1.0, 1e7), freq)
    assert measure.bench_vmid(str(tmp_path))["vmid_err_pct"] == pytest.approx(-1.0)


def write_margins(path, rows):
    with open(path, "w") as handle:
        for amp, device, vds, vdsat in rows:
            handle.write(f"{amp} {device}.msky130_fd_pr__nfet_01v8 {vds} {vdsat} 1E-05\n")


@pytest.mark.parametrize("order", [0, 1])
def test_margins_take_the_least_of_each_op_amp(tmp_path, order):
    rows = [("xina.xa3", "xtail", 0.40, 0.08), ("xina.xa3", "xmir_n", 0.35, 0.27),
            ("xvmid.xbuf", "xmir_n", 0.30, 0.21), ("xvmid.xbuf", "xout_n", 0.90, 0.10)]
    if order:
        rows.reverse()
    write_margins(tmp_path / "margins.txt", rows)
    figures = measure.bench_margins(str(tmp_path))
    assert figures["margin_a3_mv"] == pytest.approx(80.0)
    assert figures["margin_a4_mv"] == pytest.approx(90.0)
    assert figures["margin_mv"] == pytest.approx(80.0)


def test_margins_below_vdsat_read_negative(tmp_path):
    write_margins(tmp_path / "margins.txt", [("xtia.xamp", "xcasn_n", 0.05, 0.12)])
    assert measure.bench_margins(str(tmp_path))["margin_a0_mv"] == pytest.approx(-70.0)


@pytest.mark.parametrize("text", ["", "xtia.xamp xtail 0.4 0.08\n", "xtia.xamp xtail 0.4 abc 1e-5\n",
                                  "xtia.xamp xtail nan 0.08 1e-5\n"])
def test_margins_garbled_or_empty_fail(tmp_path, text):
    (tmp_path / "margins.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.bench_margins(str(tmp_path))


def test_margins_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_margins(str(tmp_path))


def run_block_post(folder, bench):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), bench],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_block_run_voided_by_a_dead_reference(tmp_path):
    write_table(tmp_path / "guards.dat", ["v-sweep", "guard_iref"], [[0, 1e-9]])
    write_table(tmp_path / "bias.dat", ["v-sweep", "ib0", "ib1", "ib2", "ib3", "ib4", "icell"],
                [[0, 1e-9, 1e-9, 1e-9, 1e-9, 1e-9, 1e-8]])
    result = run_block_post(tmp_path, "bias")
    assert result.returncode != 0
    assert "ib0_ua" not in result.stdout


def test_block_run_prints_its_figures(tmp_path):
    write_table(tmp_path / "guards.dat", ["v-sweep", "guard_iref"], [[0, 10e-6]])
    write_table(tmp_path / "bias.dat", ["v-sweep", "ib0", "ib1", "ib2", "ib3", "ib4", "icell"],
                [[0, 10e-6, 10e-6, 10e-6, 10e-6, 5e-6, 57e-6]])
    result = run_block_post(tmp_path, "bias")
    assert result.returncode == 0, result.stderr
    assert "icore_ua = 12\n" in result.stdout


@pytest.mark.parametrize("order", [0, 1])
def test_cascodes_take_the_least_current_and_the_last_return(tmp_path, order):
    names = ["a1_n", "a3_p"]
    if order:
        names.reverse()
    time = np.linspace(0, 2.4e-4, 96001)
    write_cascodes(str(tmp_path), time, 1e-4, 1.2e-4, late={names[0]: 1e-6, names[1]: 3e-6},
                   floors={names[0]: 3e-6, names[1]: 5e-6})
    table = measure.read_table(os.path.join(str(tmp_path), "overload_cascodes.dat"))
    least, burst, back = measure.cascode_recovery(table, 0.9e-4, 1e-4, 1.2e-4)
    assert least == pytest.approx(3e-6, rel=0.001)
    assert burst == 0.0
    assert back == pytest.approx(3e-6, abs=1e-8)


def test_cascode_still_off_at_the_end_fails(tmp_path):
    time = np.linspace(0, 2.4e-4, 96001)
    write_cascodes(str(tmp_path), time, 1e-4, 1.2e-4, late={"a0_n": 1e-3})
    table = measure.read_table(os.path.join(str(tmp_path), "overload_cascodes.dat"))
    with pytest.raises(measure.MeasureError):
        measure.cascode_recovery(table, 0.9e-4, 1e-4, 1.2e-4)


def test_overload_without_its_cascode_currents_fails(tmp_path):
    write_overload(str(tmp_path), 1.0)
    os.remove(os.path.join(str(tmp_path), "overload_cascodes.dat"))
    with pytest.raises(measure.MeasureError):
        measure.bench_overload(str(tmp_path))
