import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import block_benches  # noqa: E402
from reading import MeasureError  # noqa: E402
from tables import write_table  # noqa: E402


def single_pole(freq, gain, pole):
    return gain / (1 + 1j * freq / pole)


# GUARDS

def block_guard_table(iref, vdd=None, vmid=None):
    table = {"guard_iref": np.array([iref])}
    if vdd is not None:
        table["guard_vdd"] = np.array([vdd])
        table["guard_vmid"] = np.array([vmid])
    return table


def test_block_guards_take_only_what_applies():
    values = block_benches.block_guards(block_guard_table(5e-6, 1.62, 0.82), ("vmid",))
    assert values["iref_ua"] == pytest.approx(5.0)
    assert values["vmid_err_mv"] == pytest.approx(10.0)
    assert block_benches.block_guard_faults(values) == []
    alone = block_benches.block_guards(block_guard_table(5e-6), ())
    assert set(alone) == {"iref_ua"}
    assert block_benches.block_guard_faults(alone) == []


@pytest.mark.parametrize("iref, vmid", [(0.5e-6, 0.81), (5e-6, 0.87), (5e-6, 0.75)])
def test_block_guards_void_out_of_window(iref, vmid):
    values = block_benches.block_guards(block_guard_table(iref, 1.62, vmid), ("vmid",))
    assert block_benches.block_guard_faults(values)


def test_block_guards_without_the_vmid_columns_fail():
    with pytest.raises(MeasureError):
        block_benches.block_guards(block_guard_table(5e-6), ("vmid",))


# BENCHES

def test_tail_margin_known_and_signed(tmp_path):
    names = ["v-sweep", "tail_vds", "tail_vdsat", "tail_id", "vin", "vdd_in"]
    write_table(tmp_path / "tail.dat", names, [[0, 0.30, 0.08, 80e-6, 0.71, 1.62]])
    figures = block_benches.bench_tail_margin(str(tmp_path))
    assert figures["tail_margin_mv"] == pytest.approx(220.0)
    assert figures["vin_below_mid_mv"] == pytest.approx(100.0)
    assert figures["tail_id_ua"] == pytest.approx(80.0)
    write_table(tmp_path / "tail.dat", names, [[0, 0.08, 0.30, 80e-6, 0.71, 1.62]])
    assert block_benches.bench_tail_margin(str(tmp_path))["tail_margin_mv"] == pytest.approx(-220.0)


def test_tail_margin_without_vdsat_fails(tmp_path):
    write_table(tmp_path / "tail.dat", ["v-sweep", "tail_vds", "tail_id", "vin", "vdd_in"],
                [[0, 0.30, 80e-6, 0.71, 1.62]])
    with pytest.raises(MeasureError):
        block_benches.bench_tail_margin(str(tmp_path))


def write_bias_en(folder, off=2e-9, wake=10e-6, fall=20e-6, rise=420e-6, spike=-1e-6):
    """EN low from fall to rise with a 10 ns edge each way, the cell's current off in between."""
    time = np.concatenate([np.arange(0, 600e-6, 0.5e-6), [fall + 5e-9, rise + 5e-9]])
    time.sort()
    en = np.where((time > fall) & (time <= rise), 0.0, 1.8)
    en[np.isclose(time, fall + 5e-9)] = 0.9
    en[np.isclose(time, rise + 5e-9)] = 0.5    # on its way up, below half
    icell = np.where(en == 0.0, off, 56e-6)
    icell[np.isclose(time, rise + 5e-9)] = spike    # the gates' charging current on the edge
    iref = np.where(en == 0.0, 0.0, wake)
    write_table(folder / "bias_en.dat", ["time", "icell", "iref", "en"], np.column_stack([time, icell, iref, en]))


def write_bias(folder):
    names = ["v-sweep", "ib0", "ib1", "ib2", "ib3", "ib4", "icell"]
    write_table(folder / "bias.dat", names, [[0, 10e-6, 10e-6, 10e-6, 10e-6, 5e-6, 57e-6]])


def test_bias_outputs_and_core(tmp_path):
    write_bias(tmp_path)
    write_bias_en(tmp_path)
    figures = block_benches.bench_bias(str(tmp_path))
    assert figures["ib4_ua"] == pytest.approx(5.0)
    assert figures["icell_ua"] == pytest.approx(57.0)
    assert figures["icore_ua"] == pytest.approx(12.0)


@pytest.mark.parametrize("off, wake", [(2e-9, 10e-6), (4e-9, 5e-6)])
def test_bias_current_with_en_low_and_after_it_rises(tmp_path, off, wake):
    write_bias(tmp_path)
    write_bias_en(tmp_path, off=off, wake=wake)
    figures = block_benches.bench_bias(str(tmp_path))
    assert figures["icell_off_na"] == pytest.approx(off * 1e9)
    assert figures["iref_wake_ua"] == pytest.approx(wake * 1e6)


def test_off_current_takes_only_the_window_before_the_rise():
    time = np.linspace(0, 100e-6, 1001)
    en = np.where((time > 10e-6) & (time < 90e-6), 0.0, 1.8)
    current = np.where(time < 60e-6, 50e-9, 3e-9)    # still settling until 60 us
    assert block_benches.off_current(time, current, en) == pytest.approx(3e-9)


@pytest.mark.parametrize("fall, rise", [(20e-6, 30e-6), (700e-6, 800e-6)])
def test_bias_en_low_too_short_or_never_fails(tmp_path, fall, rise):
    write_bias(tmp_path)
    write_bias_en(tmp_path, fall=fall, rise=rise)
    with pytest.raises(MeasureError):
        block_benches.bench_bias(str(tmp_path))


def test_bias_en_that_never_rises_fails():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(MeasureError):
        block_benches.edges(time, np.where(time > 10e-6, 0.0, 1.8))


def test_bias_with_an_output_missing_fails(tmp_path):
    write_table(tmp_path / "bias.dat", ["v-sweep", "ib0", "ib1", "ib2", "ib3", "icell"],
                [[0, 10e-6, 10e-6, 10e-6, 10e-6, 57e-6]])
    write_bias_en(tmp_path)
    with pytest.raises(MeasureError):
        block_benches.bench_bias(str(tmp_path))


def test_bias_without_its_en_run_fails(tmp_path):
    write_bias(tmp_path)
    with pytest.raises(MeasureError):
        block_benches.bench_bias(str(tmp_path))


def write_response(path, name, response, freq):
    write_table(path, ["frequency", name, name], np.column_stack([freq, response.real, response.imag]))


def test_tia_inverting_transimpedance_and_bandwidth(tmp_path):
    freq = np.logspace(3, 8, 201)
    write_response(tmp_path / "tia.dat", "zt", single_pole(freq, -1e4, 5e6), freq)
    figures = block_benches.bench_tia(str(tmp_path))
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
    figures = block_benches.bench_ina(str(tmp_path))
    expected = 10.05 / math.sqrt(1 + 0.05 ** 2)
    assert figures["gain"] == pytest.approx(expected, rel=1e-4)
    assert figures["gain_err_pct"] == pytest.approx(100 * (expected / 10 - 1), abs=0.002)
    assert figures["gain_phase_deg"] == pytest.approx(-math.degrees(math.atan(0.05)), abs=0.05)
    assert figures["bw_mhz"] == pytest.approx(2.0, rel=0.01)


def test_ina_inverted_gain_shows_in_the_phase(tmp_path):
    write_ina(str(tmp_path), -10.0, 2e6)
    assert abs(block_benches.bench_ina(str(tmp_path))["gain_phase_deg"]) > 170


def test_ina_without_a_differential_input_fails(tmp_path):
    write_ina(str(tmp_path), 10.0, 2e6, vdiff=0.0)
    with pytest.raises(MeasureError):
        block_benches.bench_ina(str(tmp_path))


def test_vmid_error_and_output_impedance(tmp_path):
    write_table(tmp_path / "guards.dat", ["v-sweep", "guard_iref", "guard_vdd", "guard_vmid"],
                [[0, 5e-6, 1.62, 0.81 + 8.1e-3]])
    freq = np.logspace(3, 8, 201)
    # an inductive output, 10 ohm in series with L, that resonates with 10 pF at 20 MHz
    inductance = 1 / ((2 * math.pi * 2e7) ** 2 * 10e-12)
    s = 2j * math.pi * freq
    zout = (10 + s * inductance) / (1 + (10 + s * inductance) * s * 10e-12)
    write_response(tmp_path / "vmid.dat", "zout", zout, freq)
    figures = block_benches.bench_vmid(str(tmp_path))
    assert figures["vmid_err_pct"] == pytest.approx(1.0)
    assert figures["zout_100k_ohm"] == pytest.approx(abs(zout[np.argmin(abs(freq - 1e5))]), rel=0.01)
    assert figures["zout_peak_ohm"] == pytest.approx(np.max(np.abs(zout)))
    assert figures["zout_peak_mhz"] == pytest.approx(20.0, rel=0.06)


def test_vmid_error_sign(tmp_path):
    write_table(tmp_path / "guards.dat", ["v-sweep", "guard_iref", "guard_vdd", "guard_vmid"],
                [[0, 5e-6, 1.62, 0.81 - 8.1e-3]])
    freq = np.logspace(3, 8, 201)
    write_response(tmp_path / "vmid.dat", "zout", single_pole(freq, 1.0, 1e7), freq)
    assert block_benches.bench_vmid(str(tmp_path))["vmid_err_pct"] == pytest.approx(-1.0)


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
    figures = block_benches.bench_margins(str(tmp_path))
    assert figures["margin_a3_mv"] == pytest.approx(80.0)
    assert figures["margin_a4_mv"] == pytest.approx(90.0)
    assert figures["margin_mv"] == pytest.approx(80.0)


def test_margins_below_vdsat_read_negative(tmp_path):
    write_margins(tmp_path / "margins.txt", [("xtia.xamp", "xcasn_n", 0.05, 0.12)])
    assert block_benches.bench_margins(str(tmp_path))["margin_a0_mv"] == pytest.approx(-70.0)


@pytest.mark.parametrize("text", ["", "xtia.xamp xtail 0.4 0.08\n", "xtia.xamp xtail 0.4 abc 1e-5\n",
                                  "xtia.xamp xtail nan 0.08 1e-5\n"])
def test_margins_garbled_or_empty_fail(tmp_path, text):
    (tmp_path / "margins.txt").write_text(text)
    with pytest.raises(MeasureError):
        block_benches.bench_margins(str(tmp_path))


def test_margins_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        block_benches.bench_margins(str(tmp_path))


# WHOLE POST STEP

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
    write_bias(tmp_path)
    write_bias_en(tmp_path)
    result = run_block_post(tmp_path, "bias")
    assert result.returncode == 0, result.stderr
    assert "icore_ua = 12\n" in result.stdout
