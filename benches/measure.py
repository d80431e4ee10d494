import os
import sys

import numpy as np

from block_benches import bench_bias, bench_ina, bench_margins, bench_tail_margin, bench_tia, bench_vmid, block_run
from calibration import bench_cal
from large_signal import (bench_drift, bench_func, bench_offset, bench_overload, bench_psrr, bench_resonance,
                          bench_startup, bench_supply, bench_swing, bench_thd)
from modes import bench_powerdown
from reading import F_SIGNAL, MeasureError, column, guard_faults, guards, read_table
from small_signal import bench_ac, bench_cmrr, bench_loops, bench_noise
from small_signal import bandwidth, value_at  # noqa: F401  the model reads them through this module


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
    "powerdown": (bench_powerdown, "tran"),
    "cal": (bench_cal, "tran"),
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
