import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import large_signal  # noqa: E402
import measure  # noqa: E402
from reading import MeasureError  # noqa: E402
from tables import write_table  # noqa: E402


def write_complex(path, name, freq, response):
    rows = [[f, value.real, value.imag] for f, value in zip(freq, response)]
    write_table(path, ["frequency", name, name], rows)


def write_guards(folder, time=None):
    names = ["guard_iref", "guard_vdd", "guard_vmid", "guard_tia"]
    row = [10e-6, 1.8, 0.9, 0.9]
    if time is None:
        write_table(os.path.join(folder, "guards.dat"), names, [row])
    else:
        write_table(os.path.join(folder, "guards.dat"), ["time"] + names, [[t] + row for t in time])


def write_log(folder, seconds=(1.5, 12.25)):
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("No. of Data Rows : 2001\n")
        for value in seconds:
            handle.write(f"Total analysis time (seconds) = {value}\n\n")


# SUPPLY REJECTION

def write_psrr(folder, drive, psrr, ripple):
    freq = np.logspace(2, 7, 101)
    rows = [[f, psrr.real, psrr.imag, ripple.real, ripple.imag] for f in freq]
    write_table(os.path.join(folder, f"psrr_{drive}.dat"), ["frequency", "psrr", "psrr", "ripple", "ripple"], rows)


def write_psrr_code(folder, code, psrr):
    rows = [[f, psrr.real, psrr.imag] for f in np.logspace(2, 7, 101)]
    write_table(os.path.join(folder, f"psrr_code{code}.dat"), ["frequency", "psrr", "psrr"], rows)


def test_psrr_reads_each_drive_from_its_own_run(tmp_path):
    write_psrr(str(tmp_path), "vss", complex(0, -0.25), complex(0.5, 0))
    write_psrr(str(tmp_path), "vmid", complex(0.01, 0), complex(0.1, 0))
    write_psrr_code(str(tmp_path), 0, complex(0.02, 0))
    write_psrr_code(str(tmp_path), 127, complex(0.02, 0))
    figures = large_signal.bench_psrr(str(tmp_path))
    assert figures["psrr_vss_100k_db"] == pytest.approx(-12.04, abs=0.01)
    assert figures["psrr_vmid_1k_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["psrr_vmid_1meg_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["vmid_ripple_100k_db"] == pytest.approx(-20.0, abs=0.01)


def test_psrr_follows_the_frequency(tmp_path):
    freq = np.logspace(2, 7, 101)
    for drive in ("vss", "vmid"):
        rows = [[f, 1e-3 * f / 1e3, 0.0, 1.0, 0.0] for f in freq]
        write_table(str(tmp_path / f"psrr_{drive}.dat"), ["frequency", "psrr", "psrr", "ripple", "ripple"], rows)
    for code in (0, 127):
        write_psrr_code(str(tmp_path), code, complex(0.02, 0))
    figures = large_signal.bench_psrr(str(tmp_path))
    assert figures["psrr_vss_1k_db"] == pytest.approx(-60.0, abs=0.05)
    assert figures["psrr_vss_100k_db"] == pytest.approx(-20.0, abs=0.05)
    assert figures["psrr_vss_1meg_db"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("low, high", [(0.01, 0.1), (0.1, 0.01)])
def test_psrr_reads_each_trim_code_from_its_own_run(tmp_path, low, high):
    write_psrr(str(tmp_path), "vss", complex(0.5, 0), complex(0.5, 0))
    write_psrr(str(tmp_path), "vmid", complex(0.03, 0), complex(0.1, 0))
    write_psrr_code(str(tmp_path), 0, complex(0, low))
    write_psrr_code(str(tmp_path), 127, complex(-high, 0))
    figures = large_signal.bench_psrr(str(tmp_path))
    assert figures["psrr_code0_100k_db"] == pytest.approx(20 * np.log10(low), abs=0.01)
    assert figures["psrr_code127_100k_db"] == pytest.approx(20 * np.log10(high), abs=0.01)
    assert figures["psrr_vmid_100k_db"] == pytest.approx(-30.46, abs=0.01)


def test_psrr_without_a_trim_code_run_fails(tmp_path):
    write_psrr(str(tmp_path), "vss", complex(0.5, 0), complex(0.5, 0))
    write_psrr(str(tmp_path), "vmid", complex(0.03, 0), complex(0.1, 0))
    write_psrr_code(str(tmp_path), 0, complex(0.01, 0))
    with pytest.raises(MeasureError):
        large_signal.bench_psrr(str(tmp_path))


def test_psrr_without_one_run_fails(tmp_path):
    write_psrr(str(tmp_path), "vss", complex(0.1, 0), complex(0.5, 0))
    with pytest.raises(MeasureError):
        large_signal.bench_psrr(str(tmp_path))


def test_psrr_garbled_or_zero_fails(tmp_path):
    write_psrr(str(tmp_path), "vmid", complex(0, 0), complex(0.5, 0))
    (tmp_path / "psrr_vss.dat").write_text("frequency psrr psrr ripple ripple\n1e3 x 0 1 0\n")
    with pytest.raises(MeasureError):
        large_signal.bench_psrr(str(tmp_path))
    write_psrr(str(tmp_path), "vss", complex(0.1, 0), complex(0.5, 0))
    with pytest.raises(MeasureError):
        large_signal.bench_psrr(str(tmp_path))


# ANALYSIS TIME

def test_analysis_time_takes_the_last_total(tmp_path):
    write_log(str(tmp_path))
    assert large_signal.analysis_time(str(tmp_path / "run.log")) == pytest.approx(12.25)


@pytest.mark.parametrize("text", ["No. of Data Rows : 20\n", "Total analysis time (seconds) = fast\n"])
def test_analysis_time_missing_or_garbled_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError):
        large_signal.analysis_time(str(tmp_path / "run.log"))


def test_analysis_time_without_a_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        large_signal.analysis_time(str(tmp_path / "run.log"))


# HARMONIC DISTORTION

F = 1e5


def uneven_time(start, stop, seed=3):
    steps = np.random.default_rng(seed).uniform(4e-9, 10e-9, int((stop - start) / 6e-9) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def distorted(time, amplitude=0.4, h2_db=-40.0, h3_db=-60.0, h10_db=None, offset=0.01):
    phase = 2 * math.pi * F * time
    signal = offset + amplitude * np.sin(phase)
    signal += amplitude * 10 ** (h2_db / 20) * np.cos(2 * phase + 0.3)
    signal -= amplitude * 10 ** (h3_db / 20) * np.sin(3 * phase + 1.1)
    if h10_db is not None:
        signal += amplitude * 10 ** (h10_db / 20) * np.sin(10 * phase)
    return signal


def write_thd(folder, time, signal):
    write_table(os.path.join(folder, "thd.dat"), ["time", "vout"], [[t, v] for t, v in zip(time, signal)])


def test_harmonics_read_back_on_an_uneven_grid():
    time = uneven_time(1.39e-3, 1.6e-3)
    amplitudes, floor = large_signal.harmonics(time, distorted(time), F, 20)
    assert amplitudes[0] == pytest.approx(0.4, rel=1e-3)
    assert 20 * math.log10(amplitudes[1] / amplitudes[0]) == pytest.approx(-40.0, abs=0.5)
    assert 20 * math.log10(amplitudes[2] / amplitudes[0]) == pytest.approx(-60.0, abs=0.5)
    assert large_signal.thd_db(amplitudes) == pytest.approx(10 * math.log10(1e-4 + 1e-6), abs=0.5)
    assert floor < 1e-5


def test_thd_tracks_a_doubled_harmonic():
    time = uneven_time(1.39e-3, 1.6e-3)
    amplitudes, _ = large_signal.harmonics(time, distorted(time, h2_db=-40 + 20 * math.log10(2)), F, 20)
    assert large_signal.thd_db(amplitudes) == pytest.approx(-33.98, abs=0.5)


def test_thd_leaves_out_the_tenth_harmonic():
    time = uneven_time(1.39e-3, 1.6e-3)
    amplitudes, _ = large_signal.harmonics(time, distorted(time, h10_db=-30.0), F, 20)
    assert large_signal.thd_db(amplitudes) == pytest.approx(-39.96, abs=0.5)


def test_thd_bench_figures(tmp_path):
    time = uneven_time(1.39e-3, 1.6e-3)
    write_thd(str(tmp_path), time, distorted(time, amplitude=0.2))
    write_log(str(tmp_path))
    figures = large_signal.bench_thd(str(tmp_path))
    assert figures["thd_db"] == pytest.approx(-39.96, abs=0.5)
    assert figures["out_amp_v"] == pytest.approx(0.2, rel=1e-3)
    assert figures["h2_db"] == pytest.approx(-40.0, abs=0.5)
    assert figures["h3_db"] == pytest.approx(-60.0, abs=0.5)
    assert figures["sim_time_s"] == pytest.approx(12.25)


def test_thd_post_prints_its_figures(tmp_path):
    time = uneven_time(1.39e-3, 1.6e-3)
    write_thd(str(tmp_path), time, distorted(time))
    write_guards(str(tmp_path), time=time[::1000])
    write_log(str(tmp_path))
    lines, valid = measure.run("thd", str(tmp_path))
    assert valid
    assert any(line.startswith("thd_db = -39.9") for line in lines)


def test_thd_window_longer_than_the_run_fails(tmp_path):
    time = uneven_time(1.5e-3, 1.6e-3)
    write_thd(str(tmp_path), time, distorted(time))
    write_log(str(tmp_path))
    with pytest.raises(MeasureError):
        large_signal.bench_thd(str(tmp_path))


def test_thd_missing_or_garbled_fails(tmp_path):
    write_log(str(tmp_path))
    with pytest.raises(MeasureError):
        large_signal.bench_thd(str(tmp_path))
    (tmp_path / "thd.dat").write_text("time vout\n1e-3 0.1\n2e-3 nan?\n")
    with pytest.raises(MeasureError):
        large_signal.bench_thd(str(tmp_path))


def test_thd_without_its_log_fails(tmp_path):
    time = uneven_time(1.39e-3, 1.6e-3)
    write_thd(str(tmp_path), time, distorted(time))
    with pytest.raises(MeasureError):
        large_signal.bench_thd(str(tmp_path))


# DETECTED RESONANCE

SWEEP = np.linspace(99990, 100010, 2001)


def series_resonance(freq, centre, q=10000, f0=1e5, lag_deg=0.0):
    return np.exp(-1j * math.radians(lag_deg)) / (1 + 2j * q * (freq - centre) / f0)


def test_resonator_model_resonates_at_100_khz():
    assert large_signal.resonator_f0(large_signal.RESONATOR) == pytest.approx(1e5, rel=1e-9)


def test_resonator_without_w0_fails(tmp_path):
    (tmp_path / "r.spice").write_text(".subckt resonator DRIVE IIN VSS q=50\n.ends resonator\n")
    with pytest.raises(MeasureError):
        large_signal.resonator_f0(str(tmp_path / "r.spice"))


def test_crossing_at_a_known_frequency():
    crossing, slope = large_signal.phase_crossing(SWEEP, series_resonance(SWEEP, 100000.3))
    assert crossing == pytest.approx(100000.3, abs=1e-4)
    assert -slope * 1e5 / 2 == pytest.approx(10000, rel=1e-3)


def test_crossing_moves_below_f0_with_a_lag():
    # a lag of 4.6 deg is met where the resonator leads by as much, below its own f0
    crossing, _ = large_signal.phase_crossing(SWEEP, series_resonance(SWEEP, 1e5, lag_deg=4.6))
    expected = 1e5 - math.tan(math.radians(4.6)) * 1e5 / 2e4
    assert crossing == pytest.approx(expected, abs=1e-4)


def test_crossing_with_the_opposite_slope_fails():
    with pytest.raises(MeasureError, match="only rises"):
        large_signal.phase_crossing(SWEEP, np.conj(series_resonance(SWEEP, 99999.2)))


def test_no_crossing_fails():
    with pytest.raises(MeasureError, match="does not pass"):
        large_signal.phase_crossing(SWEEP, series_resonance(SWEEP, 100030))


def test_inverted_response_is_not_a_crossing():
    # the phase jumps from +180 to -180 deg at resonance, which is no zero
    with pytest.raises(MeasureError):
        large_signal.phase_crossing(SWEEP, -series_resonance(SWEEP, 1e5))


def test_three_falling_crossings_fail():
    # the phase falls through zero at 99992, 100000 and 100008 Hz
    response = np.exp(-1j * np.radians(30 * np.sin(math.pi * (SWEEP - 1e5) / 4)))
    with pytest.raises(MeasureError, match="3 times"):
        large_signal.phase_crossing(SWEEP, response)


def test_a_rising_crossing_beside_the_falling_one_is_passed_over():
    # falls through zero at 99995 Hz and rises at 100005 Hz
    phase_deg = 20 * (SWEEP - 99995) * (SWEEP - 100005) / 25
    crossing, slope = large_signal.phase_crossing(SWEEP, np.exp(1j * np.radians(phase_deg)))
    assert crossing == pytest.approx(99995, abs=1e-4)
    assert math.degrees(slope) == pytest.approx(-8.0, rel=1e-3)


def test_resonance_bench_figures(tmp_path):
    write_complex(str(tmp_path / "resonance.dat"), "h", SWEEP, 0.998 * series_resonance(SWEEP, 100000.5, q=9900))
    write_log(str(tmp_path))
    figures = large_signal.bench_resonance(str(tmp_path))
    assert figures["f0_hz"] == pytest.approx(100000.5, abs=1e-4)
    assert figures["f0_err_ppm"] == pytest.approx(5.0, abs=1e-3)
    assert figures["slope_deg_per_hz"] == pytest.approx(-math.degrees(2 * 9900 / 1e5), rel=1e-3)
    assert figures["sim_time_s"] == pytest.approx(12.25)


def test_resonance_post_prints_its_figures(tmp_path):
    write_complex(str(tmp_path / "resonance.dat"), "h", SWEEP, series_resonance(SWEEP, 99999.0))
    write_guards(str(tmp_path))
    write_log(str(tmp_path))
    lines, valid = measure.run("resonance", str(tmp_path))
    assert valid
    assert "f0_err_ppm = -10" in lines


def test_resonance_garbled_fails(tmp_path):
    (tmp_path / "resonance.dat").write_text("frequency h h\n99990 0.1 0.2\n99990.01 0.1\n")
    write_log(str(tmp_path))
    with pytest.raises(MeasureError):
        large_signal.bench_resonance(str(tmp_path))
