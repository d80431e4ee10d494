import math
import os

import numpy as np

from large_signal import recovery_time, window_phasor
from reading import F_SIGNAL, MeasureError, column, read_table


EN_LOW_SHARE = 0.1      # of VDD, below which EN counts as settled low
SETTLED_CYCLES = 10     # whole cycles at the end of the run for the settled amplitude
OFF_CYCLES = 5          # whole cycles at the end of the EN-low part for the idle figures


# EN EDGES

def crossing(time, signal, level, after, rising):
    """First time after after at which signal crosses level in the given direction, linear between samples."""
    time = np.real(time)
    signal = np.real(signal) - level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        low, high = signal[index - 1], signal[index]
        if (rising and low < 0 <= high) or (not rising and low > 0 >= high):
            found = time[index - 1] + low / (low - high) * (time[index] - time[index - 1])
            if found > after:
                return found
    return None


def en_edges(time, en, supply):
    """Times at which EN falls and then rises through VDD/2, and the end of its settled low part."""
    time = np.real(time)
    en = np.real(en)
    half = np.real(supply) / 2
    if not en[0] > half[0]:
        raise MeasureError("EN does not start high")
    fall = crossing(time, en - half, 0.0, time[0], rising=False)
    if fall is None:
        raise MeasureError("EN never falls")
    rise = crossing(time, en - half, 0.0, fall, rising=True)
    if rise is None:
        raise MeasureError("EN never rises again")
    low = np.nonzero((time > fall) & (time < rise) & (en <= EN_LOW_SHARE * np.real(supply)))[0]
    if len(low) == 0:
        raise MeasureError("EN never settles low")
    return fall, rise, time[low[-1]]


# AVERAGES

def window_mean(time, signal, start, stop):
    """Time-weighted mean of signal from start to stop, trapezoidal on any time grid."""
    time = np.real(time)
    signal = np.real(signal)
    if not stop > start:
        raise MeasureError("an empty averaging window")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the averaging window lies outside the transient")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    sampled = np.interp(grid, time, signal)
    return np.trapezoid(sampled, grid) / (stop - start)


def window_peak(time, signal, start, stop):
    """Largest magnitude of signal from start to stop."""
    time = np.real(time)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("no samples in the window")
    return float(np.max(np.abs(np.real(signal)[inside])))


# BENCH

def bench_powerdown(folder):
    table = read_table(os.path.join(folder, "powerdown.dat"))
    time = np.real(column(table, "time"))
    fall, rise, low_end = en_edges(time, column(table, "en"), column(table, "supply"))

    # idle figures over whole cycles at the end of the EN-low part
    low_start = low_end - OFF_CYCLES / F_SIGNAL
    if low_start < fall:
        raise MeasureError("the EN-low part is shorter than its averaging window")
    isup = window_mean(time, column(table, "isup"), low_start, low_end)

    # settled output from whole cycles at the end of the run
    out = np.real(column(table, "out"))
    vout = out - np.real(column(table, "vmid"))
    start = time[-1] - SETTLED_CYCLES / F_SIGNAL
    if start < rise:
        raise MeasureError("the run ends too soon after EN rises for the settled amplitude")
    settled, level = window_phasor(time, vout, F_SIGNAL, start, SETTLED_CYCLES)
    if abs(settled) == 0:
        raise MeasureError("no output with EN high")
    reference = level + np.real(settled * np.exp(2j * math.pi * F_SIGNAL * time))

    return {
        "idd_off_ua": -isup * 1e6,
        "wake_us": recovery_time(time, vout, reference, abs(settled), rise) * 1e6,
        "out_amp_v": abs(settled),
        "out_off_mv": window_peak(time, out, low_start, low_end) * 1e3,
        "vmid_off_mv": window_peak(time, column(table, "vmid"), low_start, low_end) * 1e3,
        "tia_off_mv": window_peak(time, column(table, "tia"), low_start, low_end) * 1e3,
    }
