import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plots  # noqa: E402
from tables import write_table  # noqa: E402


def write_offset(folder, number, text):
    sample = folder / f"tt_sample_{number}"
    sample.mkdir(parents=True)
    (sample / "post.log").write_text(text)


def offset_log(value):
    return f"iref_ua = 10.2\nvmid_err_mv = 0.03\ntia_err_mv = -0.7\nvos_in_mv = {value!r}\n"


# AC AND NOISE

def test_zt_read_back_exactly(tmp_path):
    path = tmp_path / "ac.dat"
    write_table(path, ["frequency", "zt", "zt"], [[1e3, 99936.75, -83.3], [1e5, 98000.5, -4100.25]])
    freq, zt = plots.read_zt(str(path))
    assert list(freq) == [1e3, 1e5]
    assert zt[1] == complex(98000.5, -4100.25)


def test_zt_without_imaginary_part_fails(tmp_path):
    path = tmp_path / "ac.dat"
    write_table(path, ["frequency", "zt"], [[1e3, 1e5], [1e4, 1e5]])
    with pytest.raises(plots.PlotError):
        plots.read_zt(str(path))


def test_zt_falling_frequency_fails(tmp_path):
    path = tmp_path / "ac.dat"
    write_table(path, ["frequency", "zt", "zt"], [[1e4, 1.0, 0.0], [1e3, 1.0, 0.0]])
    with pytest.raises(plots.PlotError):
        plots.read_zt(str(path))


def test_noise_read_back_exactly(tmp_path):
    path = tmp_path / "noise.dat"
    write_table(path, ["frequency", "inoise_spectrum"], [[1e4, 3.0347e-12], [1e5, 2.4961e-12]])
    freq, density = plots.read_noise(str(path))
    assert density[1] == 2.4961e-12
    assert freq[0] == 1e4


@pytest.mark.parametrize("reader, name", [(plots.read_zt, "ac.dat"), (plots.read_noise, "noise.dat")])
def test_missing_wrdata_fails(tmp_path, reader, name):
    with pytest.raises(plots.PlotError, match="missing"):
        reader(str(tmp_path / name))


def test_garbled_noise_line_fails(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text("frequency inoise_spectrum\n1e4 3e-12\n1e5 nan-ish\n")
    with pytest.raises(plots.PlotError):
        plots.read_noise(str(path))


def test_negative_noise_fails(tmp_path):
    path = tmp_path / "noise.dat"
    write_table(path, ["frequency", "inoise_spectrum"], [[1e4, 3e-12], [1e5, -2e-12]])
    with pytest.raises(plots.PlotError):
        plots.read_noise(str(path))


# MODEL FILES

def test_model_zt_kept_in_order(tmp_path):
    path = tmp_path / "zt.csv"
    path.write_text("freq_hz,zt_re_ohm,zt_im_ohm\n1000,100000,-80\n100000,90000.5,-4000\n1e6,20000,-70000\n")
    freq, zt = plots.read_model_zt(str(path))
    assert list(freq) == [1e3, 1e5, 1e6]
    assert list(zt) == [complex(1e5, -80), complex(90000.5, -4000), complex(2e4, -7e4)]


@pytest.mark.parametrize("text", [
    "",
    "freq_hz,zt_im_ohm,zt_re_ohm\n1000,1,2\n2000,1,2\n",     # columns swapped
    "freq_hz,zt_re_ohm,zt_im_ohm\n1000,1,2\n2000,1\n",       # short row
    "freq_hz,zt_re_ohm,zt_im_ohm\n1000,1,2\n2000,1,x\n",     # garbled number
    "freq_hz,zt_re_ohm,zt_im_ohm\n1000,1,2\n",               # one row
])
def test_bad_model_zt_fails(tmp_path, text):
    path = tmp_path / "zt.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_model_zt(str(path))


def test_model_resonance_read_back(tmp_path):
    path = tmp_path / "resonance.csv"
    path.write_text("offset_ppm,phase_deg\n-10,45.5\n0,0.25\n10,-44\n")
    offset_ppm, phase_deg = plots.read_model_resonance(str(path))
    assert list(offset_ppm) == [-10, 0, 10]
    assert list(phase_deg) == [45.5, 0.25, -44]


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_model_resonance(str(tmp_path / "resonance.csv"))


def test_optional_overlay_leaves_a_note(tmp_path):
    notes = []
    assert plots.optional(plots.read_model_zt, str(tmp_path / "zt.csv"), notes) is None
    assert len(notes) == 1 and "zt.csv" in notes[0]


def test_optional_overlay_that_exists_must_parse(tmp_path):
    path = tmp_path / "zt.csv"
    path.write_text("freq_hz,zt_re_ohm\n1,2\n3,4\n")
    with pytest.raises(plots.PlotError):
        plots.optional(plots.read_model_zt, str(path), [])


# RESONANCE SWEEP

def test_resonance_phase_and_offset(tmp_path):
    path = tmp_path / "resonance.dat"
    lead = 2 * np.exp(1j * math.radians(20))
    write_table(path, ["frequency", "h", "h"], [
        [99990.0, lead.real, lead.imag],
        [100010.0, lead.real, -lead.imag],
    ])
    offset_ppm, phase_deg = plots.read_resonance_sweep(str(path), 1e5)
    assert offset_ppm == pytest.approx([-100, 100])
    assert phase_deg == pytest.approx([20, -20])


def test_resonance_offset_against_given_f0(tmp_path):
    path = tmp_path / "resonance.dat"
    write_table(path, ["frequency", "h", "h"], [[100000.0, 1.0, 0.0], [100010.0, 1.0, 0.0]])
    offset_ppm, _ = plots.read_resonance_sweep(str(path), 100005.0)
    assert offset_ppm == pytest.approx([-5 / 100005 * 1e6, 5 / 100005 * 1e6])


def test_resonance_without_imaginary_part_fails(tmp_path):
    path = tmp_path / "resonance.dat"
    write_table(path, ["frequency", "h"], [[99990.0, 1.0], [100010.0, 1.0]])
    with pytest.raises(plots.PlotError):
        plots.read_resonance_sweep(str(path), 1e5)


def test_resonance_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_resonance_sweep(str(tmp_path / "resonance.dat"), 1e5)


def test_resonator_f0_from_bench_model():
    assert plots.read_f0(plots.RESONATOR) == pytest.approx(1e5, rel=1e-9)


# ZERO CROSSINGS

def test_falling_crossing_interpolated():
    assert plots.zero_crossings([-2, -1, 0, 1], [30, 10, -30, -50]) == pytest.approx([-0.75])


def test_rising_crossing_interpolated():
    assert plots.zero_crossings([-2, -1, 0, 1], [-30, -10, 30, 50]) == pytest.approx([-0.75])


def test_crossings_kept_in_order():
    assert plots.zero_crossings([0, 1, 2, 3], [10, -10, -10, 30]) == pytest.approx([0.5, 2.25])


def test_sample_on_zero_counted_once():
    assert plots.zero_crossings([0, 1, 2], [10, 0, -10]) == pytest.approx([1])


def test_phase_wrap_is_no_crossing():
    assert len(plots.zero_crossings([0, 1, 2], [170, 179, -179])) == 0


def test_no_crossing():
    assert len(plots.zero_crossings([0, 1, 2], [5, 20, 60])) == 0


# OFFSET SAMPLES

def test_offset_samples_in_numeric_order(tmp_path):
    values = [0.5 * number - 3 for number in range(1, 13)]
    for number, value in enumerate(values, start=1):
        write_offset(tmp_path, number, offset_log(value))
    assert list(plots.read_offset_samples(str(tmp_path))) == values


@pytest.mark.parametrize("first, second", [(1.47427, -4.04569), (-4.04569, 1.47427)])
def test_unequal_samples_kept_in_order(tmp_path, first, second):
    write_offset(tmp_path, 1, offset_log(first))
    write_offset(tmp_path, 2, offset_log(second))
    assert list(plots.read_offset_samples(str(tmp_path))) == [first, second]


def test_offset_samples_of_other_corner_ignored(tmp_path):
    write_offset(tmp_path, 1, offset_log(1.0))
    other = tmp_path / "ss_cold_sample_2"
    other.mkdir()
    (other / "post.log").write_text(offset_log(9.0))
    assert list(plots.read_offset_samples(str(tmp_path))) == [1.0]


@pytest.mark.parametrize("text", [
    "iref_ua = 0.2\nguard: reference current 0.2 uA below 1 uA\n",   # voided run
    "vos_in_mv = 1.2abc\n",
    "vos_in_mv =\n",
    "vos_in_mv = 1.2\nvos_in_mv = 1.3\n",
])
def test_bad_offset_log_fails(tmp_path, text):
    write_offset(tmp_path, 1, offset_log(1.0))
    write_offset(tmp_path, 2, text)
    with pytest.raises(plots.PlotError):
        plots.read_offset_samples(str(tmp_path))


def test_offset_gap_in_samples_fails(tmp_path):
    write_offset(tmp_path, 1, offset_log(1.0))
    write_offset(tmp_path, 3, offset_log(2.0))
    with pytest.raises(plots.PlotError):
        plots.read_offset_samples(str(tmp_path))


def test_offset_missing_log_fails(tmp_path):
    write_offset(tmp_path, 1, offset_log(1.0))
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_offset_samples(str(tmp_path))


def test_offset_no_samples_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_offset_samples(str(tmp_path))


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_offset_statistics(values):
    mean, bound = plots.offset_statistics(np.array(values))
    assert mean == pytest.approx(2.0)
    assert bound == pytest.approx(2.0 + 3 * math.sqrt(2))


def test_offset_statistics_negative_mean():
    mean, bound = plots.offset_statistics(np.array([-1.0, -3.0]))
    assert mean == pytest.approx(-2.0)
    assert bound == pytest.approx(2.0 + 3 * math.sqrt(2))


# IMPORT

def test_readers_import_without_matplotlib():
    check = "import sys, plots; sys.exit('matplotlib' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", check], cwd=os.path.join(ROOT, "doc"))
    assert result.returncode == 0


# TRIM

def write_transfer(folder, values):
    folder.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(f"{code},{float(value)!r}" for code, value in enumerate(values))
    (folder / "trim_transfer.csv").write_text("code,correction_mv\n" + rows + "\n")


def test_trim_transfer_read_back(tmp_path):
    values = (np.arange(128) - 64) * 0.11
    write_transfer(tmp_path, values)
    assert np.allclose(plots.read_trim_transfer(str(tmp_path / "trim_transfer.csv")), values)


@pytest.mark.parametrize("text", ["code,correction_mv\n0,1\n1,2\n", "code,correction\n" + "".join(
    f"{code},0\n" for code in range(128)), "code,correction_mv\n" + "".join(f"{code},x\n" for code in range(128))])
def test_short_or_garbled_trim_transfer_fails(tmp_path, text):
    (tmp_path / "trim_transfer.csv").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_trim_transfer(str(tmp_path / "trim_transfer.csv"))


def test_run_folder_matches_parameters_as_numbers(tmp_path):
    for name in ("tt_codes_128_temp_27_vdd_1.98", "tt_codes_128.0_temp_-40.0_vdd_1.98", "tt_temp_27_vdd_1.62",
                 "ss_cold_codes_128_temp_27_vdd_1.98"):
        (tmp_path / name).mkdir()
    found = plots.run_folder(str(tmp_path), "tt", codes=128, temp=-40, vdd=1.98)
    assert found.endswith("tt_codes_128.0_temp_-40.0_vdd_1.98")
    found = plots.run_folder(str(tmp_path), "tt", codes=128, temp=27, vdd=1.98)
    assert found.endswith("tt_codes_128_temp_27_vdd_1.98")


def test_run_folder_missing_or_twice_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.run_folder(str(tmp_path), "tt", codes=128, temp=125, vdd=1.98)
    (tmp_path / "tt_codes_128_temp_125_vdd_1.98").mkdir()
    (tmp_path / "tt_codes_128.0_temp_125.0_vdd_1.98").mkdir()
    with pytest.raises(plots.PlotError):
        plots.run_folder(str(tmp_path), "tt", codes=128, temp=125, vdd=1.98)


# CALIBRATION

def cal_table(path, pins):
    names = ["time", "vout", "v(cmp)", "v(cal_en)", "v(vdd)"] + [f"v(trim{bit})" for bit in range(6, -1, -1)]
    rows = [[index * 1e-6, 1e-3, 0.0, 1.8, 1.8] + list(levels) for index, levels in enumerate(pins)]
    write_table(path, names, rows)


def test_calibration_code_read_from_its_pins_msb_first(tmp_path):
    high, low, edge = 1.8, 0.0, 0.9
    cal_table(tmp_path / "cal.dat", [[high] + [low] * 6,
                                     [edge, edge] + [low] * 5,
                                     [low, high] + [low] * 4 + [high]])
    _, vout, code, _, _ = plots.read_cal_run(str(tmp_path / "cal.dat"))
    assert list(code) == [64, 64, 33]
    assert vout[0] == pytest.approx(1e-3)


def test_calibration_run_without_its_pins_fails(tmp_path):
    write_table(tmp_path / "cal.dat", ["time", "vout"], [[0.0, 0.0], [1e-6, 0.0]])
    with pytest.raises(plots.PlotError):
        plots.read_cal_run(str(tmp_path / "cal.dat"))


def test_low_pass_settles_with_its_time_constant():
    time = np.linspace(0.0, 64e-6, 6401)
    filtered = plots.low_pass(time, np.ones_like(time), 16e-6)
    assert filtered[0] == 1.0
    step = np.concatenate([[0.0], np.ones(len(time) - 1)])
    filtered = plots.low_pass(time, step, 16e-6)
    assert filtered[1600] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert filtered[-1] == pytest.approx(1 - math.exp(-4), abs=2e-3)
