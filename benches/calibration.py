import os

import numpy as np

from modes import crossing, window_mean
from reading import INA_GAIN, MeasureError, column, read_table

BITS = 7
READ_AFTER = 10e-6       # s from done to the start of the residual's average
READ_FOR = 40e-6         # s of the average


def run_figures(time, supply, cal, busy, done, bits, vout):
    """Code found, time from cal to done and the residual at the INA input, from one run's waveforms.
    bits holds the trim pins' voltages, the MSB first."""
    time = np.real(time)
    half = float(np.real(supply)[-1]) / 2
    cal_rise = crossing(time, cal, half, time[0], rising=True)
    if cal_rise is None:
        raise MeasureError("cal never rises")
    started = crossing(time, busy, half, cal_rise, rising=True)
    if started is None:
        raise MeasureError("busy never rises after cal, so the controller did not run")
    finished = crossing(time, done, half, started, rising=True)
    if finished is None:
        raise MeasureError("done never rises")
    if not np.real(busy)[-1] < half:
        raise MeasureError("busy is still high at the end")
    if len(bits) != BITS:
        raise MeasureError(f"{len(bits)} trim pins, not {BITS}")
    code = 0
    for pin in bits:
        level = float(np.real(pin)[-1])
        if abs(level - half) < 0.2 * half:
            raise MeasureError(f"a trim pin ends at {level:.3g} V, neither low nor high")
        code = 2 * code + int(level > half)
    start = finished + READ_AFTER
    residual = window_mean(time, vout, start, start + READ_FOR)
    return {
        "code": code,
        "time_us": (finished - cal_rise) * 1e6,
        "residual_mv": residual / INA_GAIN * 1e3,
    }


def bench_cal(folder):
    table = read_table(os.path.join(folder, "cal.dat"))
    bits = [column(table, f"v(trim{bit})") for bit in range(BITS - 1, -1, -1)]
    return run_figures(column(table, "time"), column(table, "v(vdd)"), column(table, "v(cal)"),
                       column(table, "v(cal_en)"), column(table, "v(done)"), bits, column(table, "vout"))
