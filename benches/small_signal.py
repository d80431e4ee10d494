import math
import os

import numpy as np

from reading import F_SIGNAL, MeasureError, column, read_table


# ANALYSIS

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
