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


FIRE_SHARE = 0.5   # of the settled reference current


def firing_supply(current, supply, share=FIRE_SHARE):
    """Supply at which the reference current first reaches share of its value at the end of the ramp."""
    current = np.real(current)
    supply = np.real(supply)
    final = current[-1]
    if not final > 0:
        raise MeasureError("the reference carries no current at the end of the ramp")
    above = np.nonzero(current >= share * final)[0]
    index = above[0]
    if index == 0:
        raise MeasureError("the reference current is already up at the start of the ramp")
    low, high = current[index - 1], current[index]
    part = (share * final - low) / (high - low)
    return supply[index - 1] + part * (supply[index] - supply[index - 1])


def bench_startup(folder):
    figures = {}
    currents = []
    for ramp in ("fast", "slow"):
        table = read_table(os.path.join(folder, f"startup_{ramp}.dat"))
        iref = float(np.real(column(table, "iref"))[-1]) * 1e6
        figures[f"iref_{ramp}_ua"] = iref
        currents.append(iref)
        if ramp == "slow":
            figures["fire_v"] = firing_supply(column(table, "iref"), column(table, "supply"))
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


# OVERLOAD AND RECOVERY

RECOVERY_SHARE = 0.01   # OUT back within 1% of its settled amplitude


def window_phasor(time, signal, frequency, start, cycles):
    """Complex amplitude and mean over whole cycles from start, trapezoidal on any time grid."""
    time = np.real(time)
    signal = np.real(signal)
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the analysis window lies outside the transient")
    grid = np.linspace(start, stop, cycles * 200 + 1)
    sampled = np.interp(grid, time, signal)
    kernel = np.exp(-2j * math.pi * frequency * grid)
    return 2 * np.trapezoid(sampled * kernel, grid) / (stop - start), np.trapezoid(sampled, grid) / (stop - start)


def recovery_time(time, signal, reference, amplitude, after, share=RECOVERY_SHARE):
    """Time from after until signal stays within share * amplitude of reference to the end of the run."""
    time = np.real(time)
    keep = time >= after
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no samples after the burst")
    time = time[keep]
    outside = np.abs(np.real(signal)[keep] - reference[keep]) > share * amplitude
    if not np.any(outside):
        return 0.0
    last = time[np.nonzero(outside)[0][-1]]
    if last >= time[-1] - 1 / F_SIGNAL:
        raise MeasureError(f"no recovery within {(time[-1] - after) * 1e6:.0f} us of the burst's end")
    return last - after


CASCODES = ("a0_p", "a0_n", "a1_p", "a1_n", "a2_p", "a2_n", "a3_p", "a3_n")
CASCODE_SHARE = 0.5     # back once every cascode carries half its least current before the burst


def cascode_recovery(table, before, start, end, share=CASCODE_SHARE):
    """Least cascode current before and during the burst, and when every cascode is back after it."""
    time = np.real(column(table, "time"))
    ahead = (time >= before) & (time < start)
    during = (time >= start) & (time <= end)
    after = time > end
    if not (np.any(ahead) and np.any(during) and np.count_nonzero(after) > 1):
        raise MeasureError("the cascode currents do not cover the burst")
    least_before = math.inf
    least_burst = math.inf
    back = 0.0
    for name in CASCODES:
        current = np.real(column(table, name))
        floor = float(np.min(current[ahead]))
        if not floor > 0:
            raise MeasureError(f"cascode {name} carries no current before the burst")
        least_before = min(least_before, floor)
        least_burst = min(least_burst, float(np.min(current[during])))
        low = np.nonzero(after & (current < share * floor))[0]
        if len(low):
            if time[low[-1]] >= time[-1] - 1 / F_SIGNAL:
                raise MeasureError(f"cascode {name} is still off at the end of the run")
            back = max(back, time[low[-1]] - end)
    return least_before, least_burst, back


def bench_overload(folder):
    table = read_table(os.path.join(folder, "overload.dat"))
    time = np.real(column(table, "time"))
    vout = np.real(column(table, "vout"))
    burst = read_table(os.path.join(folder, "overload_burst.dat"))
    start = float(np.real(column(burst, "burst_start"))[-1])
    end = float(np.real(column(burst, "burst_end"))[-1])
    if not end > start:
        raise MeasureError("the burst ends before it starts")
    cycles = 10
    before = start - cycles / F_SIGNAL
    settled, level = window_phasor(time, vout, F_SIGNAL, before, cycles)
    if abs(settled) == 0:
        raise MeasureError("no output before the burst")
    motional, _ = window_phasor(time, column(table, "imot"), F_SIGNAL, before, cycles)
    reference = level + np.real(settled * np.exp(2j * math.pi * F_SIGNAL * time))

    # one cycle ending 20 us after the burst
    late = end + 20e-6 - 1 / F_SIGNAL
    out_late, _ = window_phasor(time, vout, F_SIGNAL, late, 1)
    motional_late, _ = window_phasor(time, column(table, "imot"), F_SIGNAL, late, 1)
    during = (time >= start) & (time <= end)
    cascodes = read_table(os.path.join(folder, "overload_cascodes.dat"))
    least_before, least_burst, back = cascode_recovery(cascodes, before, start, end)
    return {
        "out_amp_v": abs(settled),
        "out_peak_burst_v": float(np.max(np.abs(vout[during]))),
        "vin_peak_burst_mv": float(np.max(np.abs(np.real(column(table, "vin"))[during]))) * 1e3,
        "recovery_us": recovery_time(time, vout, reference, abs(settled), end) * 1e6,
        "amp_err_20us_pct": 100 * (abs(out_late) / abs(settled) - 1),
        "imot_err_20us_pct": 100 * (abs(motional_late) / abs(motional) - 1),
        "cascode_least_before_ua": least_before * 1e6,
        "cascode_least_burst_ua": least_burst * 1e6,
        "cascode_back_us": back * 1e6,
    }


# BLOCK BENCHES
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


def bench_bias(folder):
    table = read_table(os.path.join(folder, "bias.dat"))
    outputs = [last_value(table, f"ib{index}") for index in range(5)]
    cell = last_value(table, "icell")
    figures = {f"ib{index}_ua": current * 1e6 for index, current in enumerate(outputs)}
    figures["icell_ua"] = cell * 1e6
    figures["icore_ua"] = (cell - sum(outputs)) * 1e6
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


# SUPPLY REJECTION AND LONG RUNS

PSRR_POINTS = {"1k": 1e3, "100k": 1e5, "1meg": 1e6}


def level_db(value):
    if value == 0:
        raise MeasureError("a response is exactly zero")
    return 20 * math.log10(abs(value))


def bench_psrr(folder):
    figures = {}
    for drive in ("vss", "vmid"):
        table = read_table(os.path.join(folder, f"psrr_{drive}.dat"))
        freq = column(table, "frequency")
        for tag, point in PSRR_POINTS.items():
            figures[f"psrr_{drive}_{tag}_db"] = level_db(value_at(freq, column(table, "psrr"), point))
        if drive == "vmid":
            for tag, point in PSRR_POINTS.items():
                figures[f"vmid_ripple_{tag}_db"] = level_db(value_at(freq, column(table, "ripple"), point))
    return figures


def analysis_time(path):
    """Last 'Total analysis time' that rusage wrote to the ngspice log, in seconds."""
    if not os.path.exists(path):
        raise MeasureError(f"missing log {path}")
    found = None
    with open(path) as handle:
        for line in handle:
            if line.strip().startswith("Total analysis time"):
                try:
                    found = float(line.split("=")[1])
                except (IndexError, ValueError):
                    raise MeasureError(f"unparsed line in {path}: {line.strip()}") from None
    if found is None:
        raise MeasureError(f"no analysis time in {path}")
    return found


HARMONICS = 9
POINTS_PER_CYCLE = 256


def harmonics(time, signal, frequency, cycles, count=HARMONICS, points=POINTS_PER_CYCLE):
    """Peak amplitudes of the fundamental and its harmonics up to count over the last whole cycles,
    and the largest bin between them relative to the fundamental."""
    time = np.real(time)
    signal = np.real(signal)
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise MeasureError("the transient is shorter than the analysis window")
    if points <= 2 * count:
        raise MeasureError(f"{points} points a cycle can't resolve harmonic {count}")
    grid = start + np.arange(cycles * points) / (points * frequency)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal))) * 2 / len(grid)
    amplitudes = spectrum[cycles * np.arange(1, count + 1)]
    if amplitudes[0] == 0:
        raise MeasureError("no fundamental")
    between = np.ones(len(spectrum), dtype=bool)
    between[0] = False
    between[cycles * np.arange(1, count + 1)] = False
    between[cycles * count + 1:] = False
    floor = float(np.max(spectrum[between])) if np.any(between) else 0.0
    return amplitudes, floor / amplitudes[0]


def thd_db(amplitudes):
    """Harmonics 2 onwards over the fundamental, in dB."""
    power = float(np.sum(np.asarray(amplitudes[1:]) ** 2))
    if power == 0:
        raise MeasureError("no harmonic content at all")
    return 10 * math.log10(power / amplitudes[0] ** 2)


THD_CYCLES = 20


def bench_thd(folder):
    table = read_table(os.path.join(folder, "thd.dat"))
    amplitudes, floor = harmonics(column(table, "time"), column(table, "vout"), F_SIGNAL, THD_CYCLES)
    return {
        "thd_db": thd_db(amplitudes),
        "out_amp_v": float(amplitudes[0]),
        "h2_db": level_db(amplitudes[1] / amplitudes[0]),
        "h3_db": level_db(amplitudes[2] / amplitudes[0]),
        "floor_db": level_db(floor),
        "sim_time_s": analysis_time(os.path.join(folder, "run.log")),
    }


def resonator_f0(path):
    """Resonance of the bench model from its w0 parameter."""
    if not os.path.exists(path):
        raise MeasureError(f"missing resonator model {path}")
    with open(path) as handle:
        for line in handle:
            words = line.replace("=", " = ").split()
            if words[:3] == [".param", "w0", "="] and len(words) == 4:
                try:
                    return float(words[3]) / (2 * math.pi)
                except ValueError:
                    raise MeasureError(f"unparsed w0 in {path}: {line.strip()}") from None
    raise MeasureError(f"no w0 in {path}")


def phase_crossing(freq, response):
    """Frequency where the phase of response falls through zero, as a phase detector locks, linear
    between sweep points, and the phase slope there in rad/Hz. A jump through 180 deg is no crossing."""
    freq = np.real(freq)
    phase = np.angle(response)
    falling = []
    rising = 0
    for index in range(len(freq) - 1):
        low, high = phase[index], phase[index + 1]
        if abs(low) >= math.pi / 2 or abs(high) >= math.pi / 2:
            continue
        if low > 0 >= high:
            slope = (high - low) / (freq[index + 1] - freq[index])
            falling.append((freq[index] - low / slope, slope))
        elif low <= 0 < high:
            rising += 1
    if not falling:
        if rising:
            raise MeasureError("the phase only rises through zero, the wrong way for a series resonance")
        raise MeasureError("the phase does not pass through zero within the sweep")
    if len(falling) > 1:
        listed = ", ".join(f"{crossing:.3f}" for crossing, _ in falling)
        raise MeasureError(f"the phase falls through zero {len(falling)} times ({listed} Hz)")
    return falling[0]


RESONATOR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "resonator.spice")


def bench_resonance(folder, model=RESONATOR):
    table = read_table(os.path.join(folder, "resonance.dat"))
    f0 = resonator_f0(model)
    crossing, slope = phase_crossing(column(table, "frequency"), column(table, "h"))
    return {
        "f0_hz": crossing,
        "f0_err_ppm": (crossing / f0 - 1) * 1e6,
        "slope_deg_per_hz": math.degrees(slope),
        "sim_time_s": analysis_time(os.path.join(folder, "run.log")),
    }


# OUTPUT SWING

SWING_FIT = 0.5e-6          # A, each side of zero, for the transimpedance at DC
SWING_COMPRESSION = 0.01    # share of the linear output that OUT may fall short by


def transimpedance_dc(current, vout, fit=SWING_FIT):
    """Slope and intercept of OUT - VMID against the current, fitted within fit of zero."""
    current = np.real(current)
    vout = np.real(vout)
    near = np.abs(current) <= fit
    if np.count_nonzero(near & (current > 0)) < 2 or np.count_nonzero(near & (current < 0)) < 2:
        raise MeasureError("the sweep holds too few points near zero on each side for the slope")
    slope, level = np.polyfit(current[near], vout[near], 1)
    if slope == 0:
        raise MeasureError("OUT does not follow the current")
    return float(slope), float(level)


def compression_point(current, vout, slope, level, compression=SWING_COMPRESSION, fit=SWING_FIT):
    """OUT - VMID where the output, taken from its level at zero, first falls compression short of
    slope times the current, walking out from zero on one side of the sweep."""
    current = np.real(current)
    vout = np.real(vout)
    order = np.argsort(np.abs(current), kind="stable")
    current = current[order]
    vout = vout[order]
    outside = np.nonzero(np.abs(current) > fit)[0]
    if len(outside) < 2:
        raise MeasureError("the sweep does not reach beyond the fit")
    shortfall = 1 - (vout - level) / (slope * np.where(current == 0, np.inf, current))
    if shortfall[outside[0]] >= compression:
        raise MeasureError("OUT is already compressed at the edge of the fit")
    for index in outside[1:]:
        if shortfall[index] >= compression:
            low, high = shortfall[index - 1], shortfall[index]
            part = (compression - low) / (high - low)
            return float(vout[index - 1] + part * (vout[index] - vout[index - 1]))
    raise MeasureError(f"OUT does not compress by {100 * compression:g}% within the sweep")


def bench_swing(folder):
    sides = []
    for name in ("positive", "negative"):
        table = read_table(os.path.join(folder, f"swing_{name}.dat"))
        current = np.real(column(table, "i-sweep"))
        wrong = current < 0 if name == "positive" else current > 0
        if np.any(wrong) or not np.any(current != 0):
            raise MeasureError(f"swing_{name}.dat does not sweep the {name} side")
        sides.append((current, np.real(column(table, "vout"))))
    slope, level = transimpedance_dc(np.concatenate([side[0] for side in sides]),
                                     np.concatenate([side[1] for side in sides]))
    points = [compression_point(current, vout, slope, level) for current, vout in sides]
    high = [point for point in points if point > 0]
    low = [point for point in points if point < 0]
    if len(high) != 1 or len(low) != 1:
        raise MeasureError("both sides of the sweep compress on the same side of VMID")
    return {
        "zt_dc_kohm": slope / 1e3,
        "swing_high_v": high[0],
        "swing_low_v": -low[0],
    }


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
    "overload": (bench_overload, "tran"),
    "swing": (bench_swing, None),
    "tail_margin": (bench_tail_margin, "block"),
    "bias": (bench_bias, "block"),
    "tia": (bench_tia, None),
    "ina": (bench_ina, "block"),
    "vmid": (bench_vmid, "block"),
    "margins": (bench_margins, None),
    "psrr": (bench_psrr, None),
    "thd": (bench_thd, "tran"),
    "resonance": (bench_resonance, None),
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
    if mode == "block":
        return block_run(bench, measure, folder)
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
