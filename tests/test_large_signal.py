import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import large_signal  # noqa: E402
from reading import MeasureError, read_table  # noqa: E402
from tables import write_table  # noqa: E402


# FUNCTION, OFFSET, DRIFT AND SUPPLY

def test_phasor_amplitude_and_phase_on_an_uneven_grid():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, 2e-4], rng.uniform(0, 2e-4, 4000)]))
    signal = 0.3 + 0.4 * np.cos(2 * math.pi * 1e5 * time - 0.5)
    value = large_signal.phasor(time, signal, 1e5, 10)
    assert abs(value) == pytest.approx(0.4, rel=0.005)
    assert np.angle(value) == pytest.approx(-0.5, abs=0.01)


def test_phasor_needs_the_whole_window():
    time = np.linspace(0, 5e-5, 500)
    with pytest.raises(MeasureError):
        large_signal.phasor(time, np.sin(time), 1e5, 10)


def test_func_ratio_sign_and_size(tmp_path):
    time = np.linspace(0, 2e-4, 20001)
    motional = 4e-6 * np.sin(2 * math.pi * 1e5 * time)
    rows = np.column_stack([time, 0.4 * np.sin(2 * math.pi * 1e5 * time), motional])
    write_table(tmp_path / "func.dat", ["time", "vout", "imot"], rows)
    write_table(tmp_path / "feedthrough.dat", ["time", "vout"],
                np.column_stack([time, 0.002 * np.cos(2 * math.pi * 1e5 * time)]))
    figures = large_signal.bench_func(str(tmp_path))
    assert figures["zt_kohm"] == pytest.approx(100.0, rel=0.005)
    assert figures["zt_phase_deg"] == pytest.approx(0.0, abs=0.5)
    assert figures["feedthrough_pct"] == pytest.approx(0.5, rel=0.01)
    assert figures["out_peak_v"] == pytest.approx(0.4, rel=0.01)
    rows[:, 1] *= -1
    write_table(tmp_path / "func.dat", ["time", "vout", "imot"], rows)
    assert abs(large_signal.bench_func(str(tmp_path))["zt_phase_deg"]) == pytest.approx(180.0, abs=0.5)


def test_drift_slope_and_sign():
    assert large_signal.drift_uv_per_c(-1.0, 2.3, -40, 125) == pytest.approx(20.0)
    assert large_signal.drift_uv_per_c(2.3, -1.0, -40, 125) == pytest.approx(-20.0)
    with pytest.raises(MeasureError):
        large_signal.drift_uv_per_c(1.0, 2.0, 27, 27)


def test_offset_divides_by_the_ina_gain(tmp_path):
    write_table(tmp_path / "offset.dat", ["v-sweep", "vout"], [[0.0, -0.05]])
    assert large_signal.bench_offset(str(tmp_path))["vos_in_mv"] == pytest.approx(-5.0)


def test_supply_current_sign_and_window(tmp_path):
    time = np.linspace(0, 100e-6, 101)
    current = np.where(time < 50e-6, -5e-3, -1.0e-3)
    write_table(tmp_path / "supply.dat", ["time", "isup"], np.column_stack([time, current]))
    assert large_signal.bench_supply(str(tmp_path))["idd_ma"] == pytest.approx(1.0)


# START-UP

def write_startup(folder, fast=10.0, slow=10.0, en=10.0, held=0.0, fire=1.2):
    """The three cases as guards.ngs writes them, currents in uA; EN rises at 40 us."""
    names = ["time", "guard_iref", "guard_vdd", "guard_vmid", "guard_tia"]
    write_table(folder / "guards_fast.dat", names, [[0, 0, 0, 0, 0], [60e-6, fast * 1e-6, 1.8, 0.9, 0.9]])
    current, supply = ramp(fire)
    current *= slow / 10
    write_table(folder / "guards.dat", names,
                np.column_stack([supply / 1.8e3, current, supply, supply / 2, supply / 2]))
    time = np.array([0, 20e-6, 39.9e-6, 40.01e-6, 60e-6, 100e-6])
    iref = np.array([0, held, held, en / 2, en, en]) * 1e-6
    write_table(folder / "guards_en.dat", names,
                np.column_stack([time, iref, np.full(6, 1.8), np.full(6, 0.9), np.full(6, 0.9)]))
    write_table(folder / "startup_en.dat", ["time", "en"],
                np.column_stack([time, [0, 0, 0, 1.8, 1.8, 1.8]]))


@pytest.mark.parametrize("fast, slow, en", [(4.0, 9.0, 7.0), (9.0, 4.0, 7.0), (9.0, 7.0, 4.0)])
def test_startup_takes_the_least_case(tmp_path, fast, slow, en):
    write_startup(tmp_path, fast=fast, slow=slow, en=en)
    figures = large_signal.bench_startup(str(tmp_path))
    assert figures["iref_ua"] == pytest.approx(4.0)
    assert (figures["iref_fast_ua"], figures["iref_slow_ua"], figures["iref_en_ua"]) == pytest.approx((fast, slow, en))


def ramp(fire, width=0.02):
    """A reference that comes up around the supply fire on a 0 to 1.8 V ramp, 10 uA settled."""
    supply = np.linspace(0, 1.8, 1801)
    current = 10e-6 / (1 + np.exp(-(supply - fire) / width))
    return current, supply


@pytest.mark.parametrize("fire", [0.9, 1.46])
def test_firing_supply_known(fire):
    current, supply = ramp(fire)
    assert large_signal.firing_supply(current, supply) == pytest.approx(fire, abs=2e-3)


def test_firing_supply_takes_the_first_crossing():
    current, supply = ramp(1.0)
    current[1300:1400] *= 0.2   # a dip after firing must not move the figure
    assert large_signal.firing_supply(current, supply) == pytest.approx(1.0, abs=2e-3)


def test_firing_supply_refuses_a_dead_or_early_reference():
    current, supply = ramp(1.0)
    with pytest.raises(MeasureError):
        large_signal.firing_supply(np.zeros_like(supply), supply)
    with pytest.raises(MeasureError):
        large_signal.firing_supply(np.full_like(supply, 10e-6), supply)


def test_startup_prints_the_firing_supply(tmp_path):
    write_startup(tmp_path, fire=1.2)
    assert large_signal.bench_startup(str(tmp_path))["fire_v"] == pytest.approx(1.2, abs=2e-3)


def test_startup_without_the_supply_fails(tmp_path):
    write_startup(tmp_path)
    write_table(tmp_path / "guards.dat", ["time", "guard_iref"], [[0, 0], [1, 10e-6]])
    with pytest.raises(MeasureError):
        large_signal.bench_startup(str(tmp_path))


def test_held_current_is_the_last_sample_before_the_edge():
    iref = np.array([0.0, 2e-9, 3e-9, 5e-6, 10e-6])
    en = np.array([0.0, 0.0, 0.5, 1.5, 1.8])
    assert large_signal.held_current(iref, en) == pytest.approx(3e-9)


def test_startup_fails_when_en_low_left_the_reference_running(tmp_path):
    write_startup(tmp_path, held=8.0)
    with pytest.raises(MeasureError):
        large_signal.bench_startup(str(tmp_path))


@pytest.mark.parametrize("en", [[1.8] * 6, [0.0] * 6])
def test_startup_en_case_without_an_edge_fails(tmp_path, en):
    write_startup(tmp_path)
    write_table(tmp_path / "startup_en.dat", ["time", "en"],
                np.column_stack([[0, 20e-6, 39.9e-6, 40.01e-6, 60e-6, 100e-6], en]))
    with pytest.raises(MeasureError):
        large_signal.bench_startup(str(tmp_path))


@pytest.mark.parametrize("name", ["guards_en.dat", "startup_en.dat", "guards_fast.dat"])
def test_startup_with_a_case_missing_fails(tmp_path, name):
    write_startup(tmp_path)
    os.remove(tmp_path / name)
    with pytest.raises(MeasureError):
        large_signal.bench_startup(str(tmp_path))


# OVERLOAD AND RECOVERY

def test_window_phasor_amplitude_phase_and_mean():
    time = np.linspace(0, 3e-4, 30001)
    signal = 0.25 + 0.4 * np.cos(2 * math.pi * 1e5 * time + 0.3)
    signal[time > 2e-4] = 5.0
    value, mean = large_signal.window_phasor(time, signal, 1e5, 1e-4, 10)
    assert abs(value) == pytest.approx(0.4, rel=0.002)
    assert np.angle(value) == pytest.approx(0.3, abs=0.01)
    assert mean == pytest.approx(0.25, abs=1e-3)


def test_window_phasor_outside_the_run_fails():
    time = np.linspace(0, 1e-4, 1001)
    with pytest.raises(MeasureError):
        large_signal.window_phasor(time, np.zeros_like(time), 1e5, 5e-5, 10)


@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_time_of_a_decaying_error(sign):
    time = np.linspace(0, 60e-6, 60001)
    reference = np.zeros_like(time)
    # 0.1 V decaying with 2 us against 1% of 0.4 V: out of the window until 2 us ln 25
    signal = sign * 0.1 * np.exp(-(time - 10e-6) / 2e-6) * (time >= 10e-6)
    found = large_signal.recovery_time(time, signal, reference, 0.4, 10e-6)
    assert found == pytest.approx(2e-6 * math.log(25), rel=0.002)


def test_recovery_time_without_recovery_fails():
    time = np.linspace(0, 60e-6, 601)
    signal = 0.01 * np.ones_like(time)
    with pytest.raises(MeasureError):
        large_signal.recovery_time(time, signal, np.zeros_like(time), 0.4, 10e-6)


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
    for name in large_signal.CASCODES:
        current = floors.get(name, 4e-6) * (1.2 + 0.2 * np.sin(2 * math.pi * 1e5 * time))
        off = (time >= start) & (time <= end + late.get(name, 0.0))
        columns.append(np.where(off, 0.0, current))
    write_table(os.path.join(folder, "overload_cascodes.dat"), ["time", *large_signal.CASCODES],
                np.column_stack(columns))


@pytest.mark.parametrize("scale, error_pct", [(0.995, -0.5), (1.005, 0.5)])
def test_overload_figures_known(tmp_path, scale, error_pct):
    write_overload(str(tmp_path), scale)
    figures = large_signal.bench_overload(str(tmp_path))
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
    with pytest.raises(MeasureError):
        large_signal.bench_overload(str(tmp_path))


def test_overload_without_its_burst_times_fails(tmp_path):
    write_overload(str(tmp_path), 1.0)
    os.remove(os.path.join(str(tmp_path), "overload_burst.dat"))
    with pytest.raises(MeasureError):
        large_signal.bench_overload(str(tmp_path))


def test_overload_burst_backwards_fails(tmp_path):
    write_overload(str(tmp_path), 1.0, start=1.2e-4, end=1e-4)
    with pytest.raises(MeasureError):
        large_signal.bench_overload(str(tmp_path))


@pytest.mark.parametrize("order", [0, 1])
def test_cascodes_take_the_least_current_and_the_last_return(tmp_path, order):
    names = ["a1_n", "a3_p"]
    if order:
        names.reverse()
    time = np.linspace(0, 2.4e-4, 96001)
    write_cascodes(str(tmp_path), time, 1e-4, 1.2e-4, late={names[0]: 1e-6, names[1]: 3e-6},
                   floors={names[0]: 3e-6, names[1]: 5e-6})
    table = read_table(os.path.join(str(tmp_path), "overload_cascodes.dat"))
    least, burst, back = large_signal.cascode_recovery(table, 0.9e-4, 1e-4, 1.2e-4)
    assert least == pytest.approx(3e-6, rel=0.001)
    assert burst == 0.0
    assert back == pytest.approx(3e-6, abs=1e-8)


def test_cascode_still_off_at_the_end_fails(tmp_path):
    time = np.linspace(0, 2.4e-4, 96001)
    write_cascodes(str(tmp_path), time, 1e-4, 1.2e-4, late={"a0_n": 1e-3})
    table = read_table(os.path.join(str(tmp_path), "overload_cascodes.dat"))
    with pytest.raises(MeasureError):
        large_signal.cascode_recovery(table, 0.9e-4, 1e-4, 1.2e-4)


def test_overload_without_its_cascode_currents_fails(tmp_path):
    write_overload(str(tmp_path), 1.0)
    os.remove(os.path.join(str(tmp_path), "overload_cascodes.dat"))
    with pytest.raises(MeasureError):
        large_signal.bench_overload(str(tmp_path))
