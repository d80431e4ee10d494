import math
import os

import numpy as np

from reading import F_SIGNAL, INA_GAIN, IREF_MIN, MeasureError, column, read_table
from small_signal import value_at


# ANALYSIS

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


def held_current(iref, en):
    """Reference current at the last sample before EN first rises through half its final level."""
    iref = np.real(iref)
    en = np.real(en)
    if len(iref) != len(en):
        raise MeasureError("the EN case's current and EN differ in length")
    if not en[-1] > 0:
        raise MeasureError("EN is not high at the end of the EN case")
    high = np.nonzero(en >= en[-1] / 2)[0]
    if high[0] == 0:
        raise MeasureError("EN is already high at the start of the EN case")
    return float(iref[high[0] - 1])


def bench_startup(folder):
    figures = {}
    currents = []
    for case, name in (("fast", "guards_fast.dat"), ("slow", "guards.dat"), ("en", "guards_en.dat")):
        table = read_table(os.path.join(folder, name))
        iref = column(table, "guard_iref")
        figures[f"iref_{case}_ua"] = float(np.real(iref)[-1]) * 1e6
        currents.append(figures[f"iref_{case}_ua"])
        if case == "slow":
            figures["fire_v"] = firing_supply(iref, column(table, "guard_vdd"))
        if case == "en":
            edge = read_table(os.path.join(folder, "startup_en.dat"))
            if held_current(iref, column(edge, "en")) >= IREF_MIN:
                raise MeasureError("the reference ran while EN was held low")
    figures["iref_ua"] = min(currents)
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


# SUPPLY REJECTION AND LONG RUNS

PSRR_POINTS = {"1k": 1e3, "100k": 1e5, "1meg": 1e6}
PSRR_CODES = (0, 127)     # trim end codes, drive referenced to VMID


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
    for code in PSRR_CODES:
        table = read_table(os.path.join(folder, f"psrr_code{code}.dat"))
        freq = column(table, "frequency")
        for tag, point in PSRR_POINTS.items():
            figures[f"psrr_code{code}_{tag}_db"] = level_db(value_at(freq, column(table, "psrr"), point))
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
