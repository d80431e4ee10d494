import math
import os
import sys

import numpy as np

IREF_MIN = 1e-6         # A, below this the reference sits in its zero state
VOLTAGE_WINDOW = 0.050  # V, for V(VMID) - VDD/2 and V(TIA_OUT) - V(VMID)
INA_GAIN = 10.0
F_SIGNAL = 1e5          # Hz, resonance of the bench model


class MeasureError(Exception):
    pass


# READING

def read_table(path):
    """Columns of a wrdata file by vector name; a name given twice is one complex vector."""
    if not os.path.exists(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"no data rows in {path}")
    header = lines[0]
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"unparsed number in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has rows that do not match its header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")

    table = {}
    column = 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"vector {name} not written")
    return table[name]


# GUARDS

def guards(table, window_start=None):
    """Reference current and the two voltage guards, averaged from window_start on."""
    keep = slice(None)
    if window_start is not None:
        time = np.real(column(table, "time"))
        keep = time >= window_start
        if not np.any(keep):
            raise MeasureError("no guard samples in the window")
    iref = np.mean(np.real(column(table, "guard_iref"))[keep])
    vdd = np.mean(np.real(column(table, "guard_vdd"))[keep])
    vmid = np.mean(np.real(column(table, "guard_vmid"))[keep])
    tia = np.mean(np.real(column(table, "guard_tia"))[keep])
    return {
        "iref_ua": iref * 1e6,
        "vmid_err_mv": (vmid - vdd / 2) * 1e3,
        "tia_err_mv": (tia - vmid) * 1e3,
    }


def guard_faults(values):
    faults = []
    if not values["iref_ua"] >= IREF_MIN * 1e6:
        faults.append(f"reference current {values['iref_ua']:.3g} uA below {IREF_MIN * 1e6:g} uA")
    for name in ("vmid_err_mv", "tia_err_mv"):
        if not abs(values[name]) <= VOLTAGE_WINDOW * 1e3:
            faults.append(f"{name} {values[name]:.4g} mV outside +-{VOLTAGE_WINDOW * 1e3:g} mV")
    return faults


# SMALL SIGNAL

def value_at(freq, vector, target):
    """Complex value of vector at target, interpolated in log frequency."""
    freq = np.real(freq)
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz is outside the sweep")
    logf = np.log10(freq)
    real = np.interp(math.log10(target), logf, np.real(vector))
    imag = np.interp(math.log10(target), logf, np.imag(vector))
    return complex(real, imag)


def bandwidth(freq, response, f_ref=F_SIGNAL):
    """First frequency above f_ref where |response| falls 3 dB below its value at f_ref."""
    freq = np.real(freq)
    level = abs(value_at(freq, response, f_ref)) / math.sqrt(2)
    magnitude = np.abs(response)
    for index in range(1, len(freq)):
        if freq[index] <= f_ref:
            continue
        if magnitude[index - 1] >= level > magnitude[index]:
            span = math.log10(magnitude[index - 1] / magnitude[index])
            share = math.log10(magnitude[index - 1] / level) / span
            return 10 ** (math.log10(freq[index - 1]) + share * math.log10(freq[index] / freq[index - 1]))
    raise MeasureError("response never falls 3 dB below its reference within the sweep")


def tian_return_ratio(va, vb, ia, injected=1.0):
    """Return ratio from the two probe runs.

    va, vb: driver-side and load-side voltages with the series source on (vb = va + V).
    ia: current from the driver into the load side with the shunt current on.
    """
    tv = -va / vb
    ti = -ia / (ia + injected)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, loop):
    """180 deg plus the phase of the return ratio where its magnitude first falls through 1."""
    freq = np.real(freq)
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the start of the sweep")
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop phase starts at {phase[0]:.1f} deg, so the feedback is not negative")
    for index in range(1, len(freq)):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            share = math.log10(magnitude[index - 1]) / math.log10(magnitude[index - 1] / magnitude[index])
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 180 + crossing
    raise MeasureError("loop gain never falls through 1 within the sweep")


def crossover(freq, loop):
    freq = np.real(freq)
    magnitude = np.abs(loop)
    for index in range(1, len(freq)):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            share = math.log10(magnitude[index - 1]) / math.log10(magnitude[index - 1] / magnitude[index])
            return 10 ** (math.log10(freq[index - 1]) + share * math.log10(freq[index] / freq[index - 1]))
    raise MeasureError("loop gain never falls through 1 within the sweep")


def cmrr_db(differential_gain, common_gain):
    if common_gain == 0:
        raise MeasureError("common-mode gain is exactly zero")
    return 20 * math.log10(abs(differential_gain) / abs(common_gain))


# LARGE SIGNAL

def phasor(time, signal, frequency, cycles):
    """Complex amplitude at frequency over the last whole cycles, trapezoidal on any time grid."""
    time = np.real(time)
    signal = np.real(signal)
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise MeasureError("the transient is shorter than the analysis window")
    grid = np.linspace(start, time[-1], cycles * 200 + 1)
    sampled = np.interp(grid, time, signal)
    kernel = np.exp(-2j * math.pi * frequency * grid)
    return 2 * np.trapezoid(sampled * kernel, grid) / (grid[-1] - grid[0])


def drift_uv_per_c(offset_cold_mv, offset_hot_mv, temp_cold, temp_hot):
    if temp_hot == temp_cold:
        raise MeasureError("drift needs two temperatures")
    return (offset_hot_mv - offset_cold_mv) * 1e3 / (temp_hot - temp_cold)


# BENCHES

def bench_ac(folder):
    table = read_table(os.path.join(folder, "ac.dat"))
    freq = column(table, "frequency")
    zt = column(table, "zt")
    return {
        "zt_kohm": abs(value_at(freq, zt, F_SIGNAL)) / 1e3,
        "zt_phase_deg": math.degrees(np.angle(value_at(freq, zt, F_SIGNAL))),
        "bw_mhz": bandwidth(freq, zt) / 1e6,
    }


def bench_func(folder):
    table = read_table(os.path.join(folder, "func.dat"))
    time = column(table, "time")
    cycles = 10
    out = phasor(time, column(table, "vout"), F_SIGNAL, cycles)
    motional = phasor(time, column(table, "imot"), F_SIGNAL, cycles)
    if abs(motional) == 0:
        raise MeasureError("no motional current")
    ratio = out / motional
    alone = read_table(os.path.join(folder, "feedthrough.dat"))
    residual = phasor(column(alone, "time"), column(alone, "vout"), F_SIGNAL, cycles)
    window = np.real(time) >= np.real(time)[-1] - cycles / F_SIGNAL
    swing = np.max(np.abs(np.real(column(table, "vout"))[window]))
    return {
        "zt_kohm": abs(ratio) / 1e3,
        "zt_phase_deg": math.degrees(np.angle(ratio)),
        "quadrature_pct": 100 * ratio.imag / abs(ratio),
        "feedthrough_pct": 100 * abs(residual) / abs(out),
        "out_peak_v": swing,
    }


def bench_offset(folder):
    table = read_table(os.path.join(folder, "offset.dat"))
    vout = float(np.real(column(table, "vout"))[-1])
    return {"vos_in_mv": vout / INA_GAIN * 1e3}


def bench_drift(folder):
    cold = read_table(os.path.join(folder, "drift_cold.dat"))
    hot = read_table(os.path.join(folder, "drift_hot.dat"))
    vos_cold = float(np.real(column(cold, "vout"))[-1]) / INA_GAIN * 1e3
    vos_hot = float(np.real(column(hot, "vout"))[-1]) / INA_GAIN * 1e3
    temps = read_table(os.path.join(folder, "drift_temps.dat"))
    temp_cold = float(np.real(column(temps, "tcold"))[-1])
    temp_hot = float(np.real(column(temps, "thot"))[-1])
    return {
        "vos_cold_mv": vos_cold,
        "vos_hot_mv": vos_hot,
        "tc_uv_per_c": drift_uv_per_c(vos_cold, vos_hot, temp_cold, temp_hot),
    }


def bench_cmrr(folder):
    dm = read_table(os.path.join(folder, "cmrr_dm.dat"))
    cm = read_table(os.path.join(folder, "cmrr_cm.dat"))
    adm = complex(column(dm, "vout")[0])
    acm = complex(column(cm, "vout")[0])
    return {"adm": abs(adm), "cmrr_db": cmrr_db(adm, acm)}


def bench_noise(folder):
    table = read_table(os.path.join(folder, "noise.dat"))
    freq = column(table, "frequency")
    density = np.real(column(table, "inoise_spectrum"))
    return {"in_pa": float(np.interp(F_SIGNAL, np.real(freq), density)) * 1e12}


def bench_supply(folder):
    table = read_table(os.path.join(folder, "supply.dat"))
    time = np.real(column(table, "time"))
    current = np.real(column(table, "isup"))
    window = time >= time[-1] - 10e-6
    return {"idd_ma": -float(np.mean(current[window])) * 1e3}


def bench_startup(folder):
    figures = {}
    currents = []
    for ramp in ("fast", "slow"):
        table = read_table(os.path.join(folder, f"startup_{ramp}.dat"))
        iref = float(np.real(column(table, "iref"))[-1]) * 1e6
        figures[f"iref_{ramp}_ua"] = iref
        currents.append(iref)
    figures["iref_ua"] = min(currents)
    return figures


def loop_margin(folder, name):
    volt = read_table(os.path.join(folder, f"loop_{name}_v.dat"))
    curr = read_table(os.path.join(folder, f"loop_{name}_i.dat"))
    freq = column(volt, "frequency")
    loop = tian_return_ratio(column(volt, "va"), column(volt, "vb"), column(curr, "ia"))
    return phase_margin(freq, loop), crossover(freq, loop)


LOOPS = {
    "pm_tia": ["a0"],
    "pm_ina_a1": ["a1", "a12_cm", "a12_dm"],
    "pm_ina_a2": ["a2", "a12_cm", "a12_dm"],
    "pm_ina_a3": ["a3"],
    "pm_vmid": ["a4", "a4_bare"],
}


def bench_loops(folder):
    figures = {}
    margins = {}
    for probes in LOOPS.values():
        for probe in probes:
            if probe not in margins:
                margins[probe], crossing = loop_margin(folder, probe)
                figures[f"pm_{probe}_deg"] = margins[probe]
                figures[f"fc_{probe}_mhz"] = crossing / 1e6
    for figure, probes in LOOPS.items():
        figures[figure] = min(margins[probe] for probe in probes)
    return figures


BENCHES = {
    "ac": (bench_ac, None),
    "func": (bench_func, "tran"),
    "offset": (bench_offset, None),
    "drift": (bench_drift, None),
    "cmrr": (bench_cmrr, None),
    "noise": (bench_noise, None),
    "supply": (bench_supply, "end"),
    "startup": (bench_startup, "end"),
    "loops": (bench_loops, None),
}


def guard_values(folder, mode, name="guards.dat"):
    table = read_table(os.path.join(folder, name))
    if mode == "tran":
        time = np.real(column(table, "time"))
        return guards(table, window_start=time[-1] - 10 / F_SIGNAL)
    if mode == "end":
        last = {name: vector[-1:] for name, vector in table.items()}
        return guards(last)
    return guards(table)


def run(bench, folder):
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench {bench}")
    measure, mode = BENCHES[bench]
    checks = guard_values(folder, mode)
    lines = [f"{name} = {value:.6g}" for name, value in checks.items()]
    faults = guard_faults(checks)
    if bench == "drift":
        faults += [f"at 125 C: {fault}" for fault in guard_faults(guard_values(folder, mode, "guards_hot.dat"))]
    if faults:
        return lines + [f"guard: {fault}" for fault in faults], False
    figures = measure(folder)
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return lines, True


def main(argv):
    if len(argv) != 2:
        print("usage: measure.py BENCH", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines, valid = run(argv[1], folder)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if not valid:
        print("run voided by its guards", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
