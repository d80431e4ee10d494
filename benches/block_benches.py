import math
import os

import numpy as np

from reading import F_SIGNAL, INA_GAIN, IREF_MIN, VOLTAGE_WINDOW, MeasureError, column, read_table
from small_signal import bandwidth, value_at


# GUARDS
# A block bench holds part of the channel, so it writes only the guards that apply to it.

BLOCK_GUARDS = {
    "bias": (),
    "tail_margin": (),
    "ina": ("vmid",),
    "vmid": ("vmid",),
}


def block_guards(table, applies):
    values = {"iref_ua": float(np.mean(np.real(column(table, "guard_iref")))) * 1e6}
    if "vmid" in applies:
        vdd = float(np.mean(np.real(column(table, "guard_vdd"))))
        vmid = float(np.mean(np.real(column(table, "guard_vmid"))))
        values["vmid_err_mv"] = (vmid - vdd / 2) * 1e3
    return values


def block_guard_faults(values):
    faults = []
    if not values["iref_ua"] >= IREF_MIN * 1e6:
        faults.append(f"reference current {values['iref_ua']:.3g} uA below {IREF_MIN * 1e6:g} uA")
    if "vmid_err_mv" in values and not abs(values["vmid_err_mv"]) <= VOLTAGE_WINDOW * 1e3:
        faults.append(f"vmid_err_mv {values['vmid_err_mv']:.4g} mV outside +-{VOLTAGE_WINDOW * 1e3:g} mV")
    return faults


def block_run(bench, measure, folder):
    checks = block_guards(read_table(os.path.join(folder, "guards.dat")), BLOCK_GUARDS[bench])
    lines = [f"{name} = {value:.6g}" for name, value in checks.items()]
    faults = block_guard_faults(checks)
    if faults:
        return lines + [f"guard: {fault}" for fault in faults], False
    figures = measure(folder)
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return lines, True


# BENCHES

def last_value(table, name):
    return float(np.real(column(table, name))[-1])


def bench_tail_margin(folder):
    table = read_table(os.path.join(folder, "tail.dat"))
    vds = last_value(table, "tail_vds")
    vdsat = last_value(table, "tail_vdsat")
    return {
        "vin_below_mid_mv": (last_value(table, "vdd_in") / 2 - last_value(table, "vin")) * 1e3,
        "tail_id_ua": last_value(table, "tail_id") * 1e6,
        "tail_vds_mv": vds * 1e3,
        "tail_vdsat_mv": vdsat * 1e3,
        "tail_margin_mv": (vds - vdsat) * 1e3,
    }


OFF_WINDOW = 20e-6   # s, EN low, ending at EN's rising edge


def edges(time, en):
    """Times at which EN first falls through half its starting level and then rises through it."""
    time = np.real(time)
    en = np.real(en)
    if len(time) != len(en):
        raise MeasureError("EN and time differ in length")
    if not en[0] > 0:
        raise MeasureError("EN does not start high")
    half = en[0] / 2
    low = np.nonzero(en < half)[0]
    if not low.size:
        raise MeasureError("EN never falls")
    high = np.nonzero(en[low[0]:] >= half)[0]
    if not high.size:
        raise MeasureError("EN never rises again")
    return float(time[low[0]]), float(time[low[0] + high[0]])


def off_current(time, current, en, window=OFF_WINDOW):
    """Mean current over the window that ends where EN rises, which must lie wholly after EN fell.
    Samples on the edge itself are left out, because the gates' charging current would swamp a few nA."""
    time = np.real(time)
    en = np.real(en)
    fall, rise = edges(time, en)
    if rise - window < fall:
        raise MeasureError("EN is low for less than the window")
    keep = (time >= rise - window) & (time < rise) & (en <= 0.01 * en[0])
    return float(np.mean(np.real(current)[keep]))


def bench_bias(folder):
    table = read_table(os.path.join(folder, "bias.dat"))
    outputs = [last_value(table, f"ib{index}") for index in range(5)]
    cell = last_value(table, "icell")
    figures = {f"ib{index}_ua": current * 1e6 for index, current in enumerate(outputs)}
    figures["icell_ua"] = cell * 1e6
    figures["icore_ua"] = (cell - sum(outputs)) * 1e6

    switched = read_table(os.path.join(folder, "bias_en.dat"))
    time = column(switched, "time")
    en = column(switched, "en")
    figures["icell_off_na"] = off_current(time, column(switched, "icell"), en) * 1e9
    figures["iref_wake_ua"] = last_value(switched, "iref") * 1e6
    return figures


def bench_tia(folder):
    table = read_table(os.path.join(folder, "tia.dat"))
    freq = column(table, "frequency")
    zt = column(table, "zt")
    value = value_at(freq, zt, F_SIGNAL)
    return {
        "zt_kohm": abs(value) / 1e3,
        "zt_phase_deg": math.degrees(np.angle(value)),
        "bw_mhz": bandwidth(freq, zt) / 1e6,
    }


def bench_ina(folder):
    table = read_table(os.path.join(folder, "ina.dat"))
    freq = column(table, "frequency")
    vdiff = column(table, "vdiff")
    if np.any(np.abs(vdiff) == 0):
        raise MeasureError("no differential input")
    gain = column(table, "vout") / vdiff
    value = value_at(freq, gain, F_SIGNAL)
    return {
        "gain": abs(value),
        "gain_err_pct": 100 * (abs(value) / INA_GAIN - 1),
        "gain_phase_deg": math.degrees(np.angle(value)),
        "bw_mhz": bandwidth(freq, gain) / 1e6,
    }


def bench_vmid(folder):
    guard = read_table(os.path.join(folder, "guards.dat"))
    vdd = last_value(guard, "guard_vdd")
    error = last_value(guard, "guard_vmid") - vdd / 2
    table = read_table(os.path.join(folder, "vmid.dat"))
    freq = np.real(column(table, "frequency"))
    zout = np.abs(column(table, "zout"))
    peak = int(np.argmax(zout))
    return {
        "vmid_err_pct": 100 * error / (vdd / 2),
        "zout_100k_ohm": abs(value_at(freq, column(table, "zout"), F_SIGNAL)),
        "zout_peak_ohm": float(zout[peak]),
        "zout_peak_mhz": float(freq[peak]) / 1e6,
    }


OPAMP_NAMES = {
    "xtia.xamp": "a0",
    "xina.xa1": "a1",
    "xina.xa2": "a2",
    "xina.xa3": "a3",
    "xvmid.xbuf": "a4",
}


def read_margins(path):
    """Rows of op-amp path, device, vds, vdsat and id, as the margins bench echoes them."""
    if not os.path.exists(path):
        raise MeasureError(f"missing data file {path}")
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if len(words) != 5:
                raise MeasureError(f"unparsed line in {path}: {line.strip()}")
            try:
                vds, vdsat, current = (float(word) for word in words[2:])
            except ValueError:
                raise MeasureError(f"unparsed number in {path}: {line.strip()}") from None
            if not all(math.isfinite(value) for value in (vds, vdsat, current)):
                raise MeasureError(f"{path} holds a value that is not finite")
            rows.append((words[0], words[1].split(".")[0], vds, vdsat))
    if not rows:
        raise MeasureError(f"no devices in {path}")
    return rows


def bench_margins(folder):
    least = {}
    for amp, _, vds, vdsat in read_margins(os.path.join(folder, "margins.txt")):
        name = OPAMP_NAMES.get(amp, amp.replace(".", "_"))
        least[name] = min(least.get(name, math.inf), (abs(vds) - abs(vdsat)) * 1e3)
    figures = {f"margin_{name}_mv": margin for name, margin in least.items()}
    figures["margin_mv"] = min(least.values())
    return figures
