import json
import math
import os
import sys
import time

import numpy as np

from model import bench, blocks, noise, offset, resonance, spice, thd, trim
from model.channel import Channel, agreement_pct
from model.spice import ModelError

F_SIGNAL = 1e5
THD_PEAK = 4e-6    # A, motional current for THD


def transistors(folder):
    """The transistor channel at the same corner: Zt against frequency, each op-amp's DC input error and the
    trim's range."""
    output = spice.block(folder, "channel")
    guards = spice.measure.guards(spice.table(folder, "guards.dat"))
    faults = spice.measure.guard_faults(guards)
    for code in ("low", "middle", "high"):
        checks = spice.measure.guards(spice.table(folder, f"guards_trim_{code}.dat"))
        faults += [f"at trim code {code}: {fault}" for fault in spice.measure.guard_faults(checks)]
    if faults:
        raise ModelError("the transistor channel's operating point is void: " + "; ".join(faults))
    ac = spice.table(folder, "channel_ac.dat")
    # two sweeps from zero, joined with the negative one reversed
    up = spice.table(folder, "channel_dc_up.dat")
    down = spice.table(folder, "channel_dc_down.dat")

    def joined(name):
        return np.concatenate([np.real(spice.column(down, name))[::-1], np.real(spice.column(up, name))[1:]])

    current = joined("i-sweep")
    if not np.all(np.diff(current) > 0):
        raise ModelError("the two DC sweeps do not join into one rising sweep")
    errors = {stage: joined(f"error_{stage}") for stage in ("a0", "a1", "a2", "a3")}
    trim_outputs = [spice.printed(output, f"trim_out_{code}") for code in ("low", "middle", "high")]
    trim_range = trim.transistor_figures(*trim_outputs)
    return np.real(spice.column(ac, "frequency")), spice.column(ac, "zt"), current, errors, guards, trim_range


def figures(folder):
    parts = blocks.simulate(folder)
    dac = trim.simulate(folder)
    channel = Channel(parts, bench.read())
    freq, zt_transistors, current, errors, guards, trim_range = transistors(folder)

    zt_model = channel.zt(freq)
    model_100k = channel.zt(F_SIGNAL)
    transistors_100k = blocks.spot(freq, zt_transistors, F_SIGNAL)
    systematic, sigma_in = offset.input_offset(parts.offsets, channel.diff_gain, channel.input_gain)

    started = time.perf_counter()
    offset_ppm, phase_deg = resonance.sweep(channel)
    f0_err_ppm = resonance.zero_crossing(offset_ppm, phase_deg)
    sweep_ms = (time.perf_counter() - started) * 1e3

    try:
        bw_model = spice.measure.bandwidth(freq, zt_model) / 1e6
        bw_transistors = spice.measure.bandwidth(freq, zt_transistors) / 1e6
    except spice.measure.MeasureError as error:
        raise ModelError(str(error)) from None

    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temp):
        raise ModelError("SIGNOFF_TEMP is not set to a temperature")

    values = {
        "zt_err_pct": agreement_pct(model_100k, transistors_100k),
        "thd_db": thd.thd_db(channel, current, errors, THD_PEAK),
        "f0_err_ppm": f0_err_ppm,
        "zt_kohm": abs(model_100k) / 1e3,
        "zt_phase_deg": math.degrees(np.angle(model_100k)),
        "bw_mhz": bw_model,
        "in_pa": noise.input_noise(channel, temp) * 1e12,
        "vos_in_mv": (abs(systematic) + 3 * sigma_in) * 1e3,
        "transistor_zt_kohm": abs(transistors_100k) / 1e3,
        "transistor_zt_phase_deg": math.degrees(np.angle(transistors_100k)),
        "transistor_bw_mhz": bw_transistors,
        "sweep_ms": sweep_ms,
    }
    values.update(trim.figures(dac, parts.rf))
    values.update(trim_range)
    values.update(guards)
    return parts, channel, values, (freq, zt_model), (offset_ppm, phase_deg), dac


def write_records(folder, parts, channel, temp, zt_curve, sweep, dac):
    freq, zt_model = zt_curve
    rows = "\n".join(f"{f:.6e},{z.real:.6e},{z.imag:.6e}" for f, z in zip(freq, zt_model))
    (folder / "zt.csv").write_text("freq_hz,zt_re_ohm,zt_im_ohm\n" + rows + "\n")
    rows = "\n".join(f"{o:.4f},{p:.6e}" for o, p in zip(*sweep))
    (folder / "resonance.csv").write_text("offset_ppm,phase_deg\n" + rows + "\n")
    record = {
        "a0_db": 20 * math.log10(abs(parts.amp.gain.dc_gain)),
        "a_fit_error": parts.fit_error,
        "a_poles_hz": [str(pole) for pole in parts.amp.gain.poles_hz()],
        "a_zeros_hz": [str(zero) for zero in parts.amp.gain.zeros_hz()],
        "cin_pf": parts.cin * 1e12,
        "en_nv": parts.en * 1e9,
        "en_vmid_nv": parts.en_vmid * 1e9,
        "rf_kohm": parts.rf / 1e3,
        "cf_pf": parts.cf * 1e12,
        "c_fb_in_ff": parts.c_fb_in * 1e15,
        "c_fb_out_ff": parts.c_fb_out * 1e15,
        "resistors_kohm": {name: value / 1e3 for name, value in parts.resistors.items()},
        "input_gain": channel.input_gain,
        "diff_gain": channel.diff_gain,
        "v_divider_nv": parts.v_divider * 1e9,
        "offsets_mv": list(parts.offsets * 1e3),
        "noise_pa": {name: math.sqrt(value) * 1e12 for name, value in noise.terms(channel, temp).items()},
        "trim_rt_kohm": dac.rt / 1e3,
        "trim_source_kohm": {f"{code:07b}": value / 1e3 for code, value in dac.source.items()},
        "trim_tap_v": {f"{code:07b}": value for code, value in dac.tap.items()},
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")


def main():
    try:
        folder = spice.run_folder()
        parts, channel, values, zt_curve, sweep, dac = figures(folder)
        write_records(folder, parts, channel, float(os.environ["SIGNOFF_TEMP"]), zt_curve, sweep, dac)
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        print(f"model: not a number: {', '.join(bad)}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
