import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench, blocks, noise, offset, opamp, resonance, spice, thd, trim  # noqa: E402
from model.channel import Channel, agreement_pct  # noqa: E402
from model.spice import ModelError  # noqa: E402

UNIT = 5e3


def single_pole(dc_gain=1e4, pole_hz=1e3):
    """A0 / (1 + s / p), written as a Rational in the fit's scaled s."""
    return opamp.Rational([dc_gain], [1.0, opamp.F_SCALE / pole_hz])


def amplifier(gain, zout=500.0):
    freq = np.logspace(1, 9, 161)
    return opamp.Amplifier(gain, freq, np.full(freq.size, zout + 0j), 10e3, 10e-12)


def make_blocks(amp=None, en=10e-9, rf=10e3, cf=2.7e-12, r3=2 * UNIT):
    return blocks.Blocks(
        amp=amplifier(amp or single_pole(1e6, 1e2)), fit_error=0.0, cin=0.0,
        en=en, en_vmid=0.0, rf=rf, cf=cf, c_fb_in=0.0, c_fb_out=0.0,
        resistors={"r1a": 2 * UNIT, "rg": UNIT, "r1b": 2 * UNIT, "r2a": UNIT, "r3a": r3, "r2b": UNIT, "r3b": r3},
        v_divider=0.0, offsets=np.zeros(4))


def make_bench(cft=0.5e-12, cref=5e-12):
    return bench.Bench(rm=100e3, w0=2 * math.pi * 1e5, cft=cft, cp=2e-12, c_wire_in=0.0, rref=1e3, cref=cref,
                       c_wire_ref=0.0, c_wire_tia=0.0, c_wire_o=0.0, c_wire_out=0.0, c_out=10e-12)


# A(s) FIT

def test_fit_recovers_a_single_pole_system():
    truth = single_pole(2e4, 500.0)
    freq = np.logspace(1, 9, 161)
    model, error = opamp.fit(freq, truth(freq))
    assert error < 1e-3
    assert abs(model.dc_gain / 2e4 - 1) < 1e-3
    assert abs(model(1e5) / truth(1e5) - 1) < 1e-3


def test_fit_fails_on_a_response_it_cannot_follow():
    freq = np.logspace(1, 9, 161)
    rng = np.random.default_rng(3)
    with pytest.raises(ModelError):
        opamp.fit(freq, single_pole()(freq) * (1 + rng.uniform(-0.5, 0.5, freq.size)))


def test_closed_loop_follower_has_gbw_as_bandwidth():
    amp = single_pole(1e4, 1e3)      # GBW 10 MHz
    follower = opamp.closed_loop(amp(np.array([1e3, 1e7])) * 1.0)
    assert abs(abs(follower[0]) - 1) < 1e-3
    assert abs(abs(follower[1]) - 1 / math.sqrt(2)) < 0.01


# TRANSIMPEDANCE

def test_channel_transimpedance_is_rf_times_ten_and_positive():
    channel = Channel(make_blocks(cf=1e-18), make_bench())
    zt = channel.zt(1e5)
    assert abs(abs(zt) / 100e3 - 1) < 1e-3
    assert abs(np.angle(zt)) < 0.01


def test_channel_transimpedance_follows_the_array_ratio():
    channel = Channel(make_blocks(cf=1e-18, r3=4 * UNIT), make_bench())
    assert abs(abs(channel.zt(1e5)) / 200e3 - 1) < 1e-3


def test_feedback_capacitor_sets_the_tia_pole():
    channel = Channel(make_blocks(amp=single_pole(1e9, 1e2)), make_bench())
    pole = 1 / (2 * math.pi * 10e3 * 2.7e-12)
    assert abs(abs(channel.tia(pole)) / (10e3 / math.sqrt(2)) - 1) < 0.01


def test_agreement_in_both_orders_and_of_the_wrong_sign():
    assert agreement_pct(101e3, 100e3) == pytest.approx(1.0)
    assert agreement_pct(100e3, 101e3) == pytest.approx(-0.990099, rel=1e-5)
    assert agreement_pct(100e3 * np.exp(0.01j), 100e3) == pytest.approx(-0.005, abs=1e-4)
    assert agreement_pct(100e3, -100e3) == pytest.approx(-200.0)
    with pytest.raises(ModelError):
        agreement_pct(100e3, 0)


# NOISE

def test_noise_terms_add_in_power():
    channel = Channel(make_blocks(), make_bench())
    terms = noise.terms(channel, 27.0)
    assert noise.input_noise(channel, 27.0) ** 2 == pytest.approx(sum(terms.values()))
    assert math.sqrt(terms["rf"]) == pytest.approx(math.sqrt(4 * noise.BOLTZMANN * 300.15 / 10e3), rel=1e-3)
    assert math.sqrt(terms["rf"]) * 1e12 == pytest.approx(1.287, abs=0.002)


def test_op_amp_noise_scales_with_its_density():
    low = noise.terms(Channel(make_blocks(en=10e-9), make_bench()), 27.0)
    high = noise.terms(Channel(make_blocks(en=20e-9), make_bench()), 27.0)
    assert high["a0"] == pytest.approx(4 * low["a0"])
    assert high["rf"] == pytest.approx(low["rf"])


def test_resistor_noise_rises_with_temperature():
    channel = Channel(make_blocks(), make_bench())
    assert noise.terms(channel, 125.0)["rf"] / noise.terms(channel, -40.0)["rf"] == pytest.approx(398.15 / 233.15)


# OFFSET

def test_input_offset_of_known_samples():
    samples = np.array([1e-3, -1e-3, 3e-3, -3e-3]) + 2e-3
    systematic, sigma_in = offset.input_offset(samples)
    assert systematic == pytest.approx(-0.7 * 2e-3)
    assert sigma_in == pytest.approx(np.std(samples - 2e-3, ddof=1) * math.sqrt(3.09))


def test_input_offset_needs_samples():
    with pytest.raises(ModelError):
        offset.input_offset([1e-3])


def test_mismatch_header_switches_mismatch_and_seed():
    text = ".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n"
    out = offset.mismatch_header(text, 7)
    assert ".param MC_MM_SWITCH=1" in out and ".option seed=7 reltol=1e-4" in out


def test_mismatch_header_without_switch_fails():
    with pytest.raises(ModelError):
        offset.mismatch_header(".option seed=1\n", 2)


# THD

def test_harmonics_of_a_known_polynomial():
    current = np.linspace(-5e-6, 5e-6, 51)
    amplitude = 4e-6
    error = 1e3 * current + 2e8 * current ** 2 - 5e13 * current ** 3
    spectrum = thd.harmonics(current, error, amplitude)
    assert spectrum[2] == pytest.approx(2e8 * amplitude ** 2 / 2, rel=1e-6)
    assert spectrum[3] == pytest.approx(5e13 * amplitude ** 3 / 4, rel=1e-6)


def test_harmonics_need_the_sweep_to_reach_the_peak():
    current = np.linspace(-2e-6, 2e-6, 41)
    with pytest.raises(ModelError):
        thd.harmonics(current, current, 4e-6)


def test_stage_harmonics_are_suppressed_by_the_loop():
    at_output = thd.stage_harmonics({k: 1e-6 for k in thd.HARMONICS}, 2e-3, lambda k: 500.0, lambda k: 99.0)
    assert at_output[2] == pytest.approx(1e-6 * 2e-3 * 500.0 / 100)


def test_norton_gain_into_a_lighter_load():
    # Zout of 1 kohm measured into 10 kohm: Zo is 1.111 kohm, so into an open load A grows by 1.111
    freq = np.logspace(1, 9, 161)
    norton = opamp.Amplifier(single_pole(1e4, 1e3), freq, np.full(freq.size, 1e3 + 0j), 10e3, 0.0)
    assert abs(norton.loaded(10.0, 1e12) / norton.gain(10.0)) == pytest.approx(10 / 9, rel=1e-4)
    assert abs(norton.loaded(10.0, 10e3) / norton.gain(10.0)) == pytest.approx(1.0, rel=1e-4)
    assert abs(norton.loaded(10.0, 1e3) / norton.gain(10.0)) == pytest.approx((1 / (1 / 1.111111e3 + 1e-3)) / 1e3,
                                                                              rel=1e-4)


# RESONANCE

class PhaseChannel:
    """A channel of flat gain whose only phase is phase_deg."""

    def __init__(self, phase_deg, bench_model):
        self.bench = bench_model
        self.blocks = make_blocks()
        self.phase = math.radians(phase_deg)

    def tia(self, freq, q=None):
        return -10e3 * np.exp(1j * self.phase) * np.ones_like(np.asarray(freq, dtype=float))

    def ina(self, freq):
        return 10.0


@pytest.mark.parametrize("phase_deg", [-5.0, 3.0])
def test_detected_resonance_is_tan_phase_over_2q(phase_deg):
    channel = PhaseChannel(phase_deg, make_bench(cft=0.0, cref=0.0))
    detected = resonance.zero_crossing(*resonance.sweep(channel))
    expected = math.tan(math.radians(phase_deg)) / (2 * resonance.Q_SWEEP) * 1e6
    assert detected == pytest.approx(expected, abs=0.01)


def test_zero_crossing_of_a_known_line():
    offsets = np.linspace(-10, 10, 201)
    assert resonance.zero_crossing(offsets, -(offsets - 3.73)) == pytest.approx(3.73)


def test_zero_crossing_takes_no_rising_phase():
    offsets = np.linspace(-10, 10, 201)
    with pytest.raises(ModelError):
        resonance.zero_crossing(offsets, offsets - 3.73)


def test_zero_crossing_fails_on_garbled_sweep():
    with pytest.raises(ModelError):
        resonance.zero_crossing([0.0, 1.0], [1.0, float("nan")])


# BLOCK RESULTS

def test_array_units_from_node_currents():
    voltages = {"o1": 0.92, "g1": 0.908, "g2": 0.892, "o2": 0.88, "n": 0.906, "p": 0.894, "out": 0.914, "vr": 0.9}
    values = {"r1a": 10e3, "rg": 5e3, "r1b": 10e3, "r2a": 5e3, "r3a": 10e3, "r2b": 5.2e3, "r3b": 9.9e3}
    currents = dict.fromkeys(voltages, 0.0)
    for name, (a, b) in blocks.UNITS.items():
        flow = (voltages[a] - voltages[b]) / values[name]
        currents[a] += flow
        currents[b] -= flow
    solved = blocks.solve_units(voltages, currents)
    for name, value in values.items():
        assert solved[name] == pytest.approx(value, rel=1e-9)


def test_array_units_fail_on_garbled_currents():
    voltages = {"o1": 0.92, "g1": 0.908, "g2": 0.892, "o2": 0.88, "n": 0.906, "p": 0.894, "out": 0.914, "vr": 0.9}
    currents = dict.fromkeys(voltages, 1e-6)
    with pytest.raises(ModelError):
        blocks.solve_units(voltages, currents)



# TRIM

def trim_output(rt=1.25e6, source_low=600.0, source_high=5e3, tap_low=0.5e-3, tap_high=1.785, vmid=0.9):
    """What the trim block prints for a DAC of known Rt, source resistance and taps."""
    lines = [f"low_vmid = {vmid!r}", f"high_vmid = {vmid!r}", f"middle_tap_open = {vmid!r}"]
    for name, tap, source in (("low", tap_low, source_low), ("high", tap_high, source_high)):
        current = (tap - vmid) / (rt + source)
        lines += [f"{name}_tap_open = {tap!r}", f"{name}_tap_loaded = {vmid + current * rt!r}",
                  f"{name}_current = {current!r}"]
    return "\n".join(lines) + "\n"


def test_trim_dac_from_its_open_and_loaded_taps():
    dac = trim.from_printed(trim_output())
    assert dac.rt == pytest.approx(1.25e6, rel=1e-9)
    assert dac.source[trim.LOW] == pytest.approx(600.0, rel=1e-6)
    assert dac.source[trim.HIGH] == pytest.approx(5e3, rel=1e-6)


def test_trim_correction_is_rf_times_the_current_into_iin():
    values = trim.figures(trim.from_printed(trim_output()), 10e3)
    assert values["trim_corr_low_mv"] == pytest.approx(10e3 * (0.5e-3 - 0.9) / (1.25e6 + 600) * 1e3, rel=1e-9)
    assert values["trim_corr_low_mv"] == pytest.approx(-7.1925, abs=1e-3)
    assert values["trim_corr_high_mv"] == pytest.approx(7.0518, abs=1e-3)
    assert values["trim_step_mv"] == pytest.approx((7.0518 + 7.1925) / 127, abs=1e-5)


def test_trim_correction_follows_rf_and_rt():
    base = trim.figures(trim.from_printed(trim_output()), 10e3)
    double_rf = trim.figures(trim.from_printed(trim_output()), 20e3)
    double_rt = trim.figures(trim.from_printed(trim_output(rt=2.5e6, source_low=1200.0, source_high=10e3)), 10e3)
    assert double_rf["trim_corr_high_mv"] == pytest.approx(2 * base["trim_corr_high_mv"])
    assert double_rt["trim_corr_high_mv"] == pytest.approx(base["trim_corr_high_mv"] / 2)


def test_trim_block_with_a_reversed_current_fails():
    text = trim_output().replace("high_current = ", "high_current = -")
    with pytest.raises(ModelError):
        trim.from_printed(text)


def test_trim_block_missing_or_garbled_fails():
    text = trim_output()
    with pytest.raises(ModelError):
        trim.from_printed(text.replace("low_tap_loaded", "low_tap_lost"))
    with pytest.raises(ModelError):
        trim.from_printed(text.replace("low_current = ", "low_current = x"))
    with pytest.raises(ModelError):
        trim.from_printed(text.replace("low_current = ", "low_current = 0 * "))


def test_transistor_trim_range_against_the_middle_code():
    values = trim.transistor_figures(-0.0725, -0.0005, 0.0695)
    assert values["transistor_trim_corr_low_mv"] == pytest.approx(-7.2)
    assert values["transistor_trim_corr_high_mv"] == pytest.approx(7.0)
    with pytest.raises(ModelError):
        trim.transistor_figures(float("nan"), 0.0, 0.07)

def test_missing_block_table_fails(tmp_path):
    with pytest.raises(ModelError):
        spice.table(tmp_path, "opamp_ac.dat")


def test_garbled_block_table_fails(tmp_path):
    (tmp_path / "opamp_ac.dat").write_text(" frequency gain gain\n 1.0e+01 2.2e+04 oops\n")
    with pytest.raises(ModelError):
        spice.table(tmp_path, "opamp_ac.dat")


def test_printed_value_missing_or_not_a_number_fails():
    assert spice.printed("ib_ua = 1.0140e+01\n", "ib_ua") == pytest.approx(10.14)
    with pytest.raises(ModelError):
        spice.printed("ib_ua = 1.0140e+01\n", "vos0_0")
    with pytest.raises(ModelError):
        spice.printed("ib_ua = nope\n", "ib_ua")


def test_run_folder_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ModelError):
        spice.run_folder()


def test_failed_simulation_is_an_error(tmp_path, monkeypatch):
    if not any(os.access(os.path.join(path, "ngspice"), os.X_OK) for path in os.environ["PATH"].split(os.pathsep)):
        pytest.fail("ngspice is not on PATH")
    with pytest.raises(ModelError):
        spice.simulate(tmp_path, "broken", "broken deck\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")


def test_bench_values_read_with_their_suffixes():
    assert bench.number("10p") == pytest.approx(1e-11)
    assert bench.number("1meg") == pytest.approx(1e6)
    assert bench.number("628318.530718") == pytest.approx(628318.530718)
    with pytest.raises(ModelError):
        bench.number("x1")
    values = bench.read()
    assert values.rm == pytest.approx(100e3) and values.cft == pytest.approx(0.5e-12)
