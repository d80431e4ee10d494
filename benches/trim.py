import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from large_signal import drift_uv_per_c  # noqa: E402
from model import spice  # noqa: E402
from model.spice import ModelError  # noqa: E402
from reading import INA_GAIN, MeasureError, column, guard_faults, guards, read_table  # noqa: E402

DECK = ROOT / "benches" / "trim.sp"
BITS = 7
CODES = 2 ** BITS
MIDDLE = CODES // 2          # 1000000, no correction
SUPPLY_LOW = 1.62            # V
SUPPLY_HIGH = 1.98           # V
TEMP_COLD = -40.0            # C
TEMP_HOT = 125.0             # C
SUPPLY_MATCH = 1e-6          # V, a recorded supply against the one the deck was to set

# RUN KINDS
# A mismatch sample runs the search and its moves, a row with codes = 128 sweeps the whole transfer,
# and every other run sets the two end codes and the middle one.
END_CODES = (0, MIDDLE, CODES - 1)
CHECK_CODES = (0, 32, MIDDLE - 1, MIDDLE, 96, CODES - 1)

# SWEEP TIMING
HOLD = 2e-6                  # s, each code
EDGE = 10e-9                 # s, rise and fall of a pin
READ_BEFORE = 0.05           # of a hold, read this far ahead of the next step

# POINT KINDS, AS THE DECK MARKS THEM
SEARCH, TRIMMED, VDD_LOW, VDD_HIGH, END, COLD, HOT, CHECK = range(8)
MOVES = {TRIMMED: "residual_mv", VDD_LOW: "residual_vdd_low_mv", VDD_HIGH: "residual_vdd_high_mv",
         COLD: "residual_cold_mv", HOT: "residual_hot_mv"}


# SEARCH

def successive_approximation(below_zero, bits=BITS):
    """Code and trials, MSB first from 1000000, keeping each bit whose trial code still reads below zero."""
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        trials.append(trial)
        if below_zero(trial):
            code = trial
    return code, trials


def replay_search(codes, outputs, bits=BITS):
    """The code that the recorded trials lead to; fails unless they are exactly the search's own."""
    codes = [int(round(code)) for code in np.real(codes)]
    outputs = np.real(outputs)
    if len(codes) != bits or len(outputs) != bits:
        raise MeasureError(f"the search recorded {len(codes)} trials, not {bits}")
    recorded = dict(zip(codes, outputs))

    def below_zero(trial):
        if trial not in recorded:
            raise MeasureError(f"the search never tried code {trial:0{bits}b}, which its decisions lead to")
        return recorded[trial] < 0

    code, trials = successive_approximation(below_zero, bits)
    if trials != codes:
        raise MeasureError(f"the recorded trials {codes} are not those of the search, {trials}")
    return code


# TRANSFER

def transfer(codes, outputs):
    """Correction at the INA input in mV against code 1000000, one for each code from 0000000 up."""
    codes = np.real(codes)
    if len(codes) != CODES or not np.array_equal(codes, np.arange(CODES)):
        raise MeasureError(f"the sweep holds {len(codes)} codes, not every code from 0 to {CODES - 1} in order")
    outputs = np.real(outputs)
    return (outputs - outputs[MIDDLE]) / INA_GAIN * 1e3


def transfer_figures(correction_mv):
    """Range at both ends and the largest and smallest step between neighbouring codes."""
    correction_mv = np.asarray(correction_mv, dtype=float)
    if correction_mv.size < 2:
        raise MeasureError("a transfer needs two codes or more")
    steps = np.diff(correction_mv)
    return {
        "corr_low_mv": float(correction_mv[0]),
        "corr_high_mv": float(correction_mv[-1]),
        "step_max_mv": float(np.max(steps)),
        "step_min_mv": float(np.min(steps)),
    }


def range_figures(codes, outputs):
    """Correction at the INA input at the two end codes, against code 1000000."""
    codes = [int(round(code)) for code in np.real(codes)]
    if codes != list(END_CODES):
        raise MeasureError(f"the range needs codes {list(END_CODES)} in order, not {codes}")
    outputs = np.real(outputs)
    return {
        "corr_low_mv": float(outputs[0] - outputs[1]) / INA_GAIN * 1e3,
        "corr_high_mv": float(outputs[2] - outputs[1]) / INA_GAIN * 1e3,
    }


# SWEEP

def sweep_sources(supply, hold=HOLD):
    """One pulse per pin that counts the code up from 0000000, a step every hold."""
    lines = []
    for bit in range(BITS):
        width = 2 ** bit * hold
        lines.append(f"  alter @vtrim{bit}[pulse] = [ 0 {supply:.6g} {width:.6g} {EDGE:.6g} {EDGE:.6g} "
                     f"{width - EDGE:.6g} {2 * width:.6g} ]")
    return "\n".join(lines)


def read_times(hold=HOLD):
    return (np.arange(CODES) + 1 - READ_BEFORE) * hold


def sample_sweep(time, vout, hold=HOLD):
    """V(OUT) - V(VMID) at the end of each code's step."""
    time = np.real(time)
    vout = np.real(vout)
    times = read_times(hold)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("the sweep's time axis is not a rising series")
    if time[0] > 0 or time[-1] < times[-1]:
        raise MeasureError(f"the sweep ends at {time[-1] * 1e6:.4g} us, before its last reading at "
                           f"{times[-1] * 1e6:.4g} us")
    return np.interp(times, time, vout)


def check_figures(codes, outputs, swept, correction_mv):
    """How far the sweep's readings lie from operating points at the same codes, at the INA input,
    in mV and in average steps."""
    codes = [int(round(code)) for code in np.real(codes)]
    if codes != list(CHECK_CODES):
        raise MeasureError(f"the check needs codes {list(CHECK_CODES)} in order, not {codes}")
    outputs = np.real(outputs)
    from_op = (outputs - outputs[codes.index(MIDDLE)]) / INA_GAIN * 1e3
    from_sweep = np.asarray(correction_mv, dtype=float)[codes]
    worst = float(np.max(np.abs(from_sweep - from_op)))
    step = (correction_mv[-1] - correction_mv[0]) / (CODES - 1)
    if not step > 0:
        raise MeasureError(f"the sweep's average step is {step:.4g} mV, not positive")
    return {"sweep_check_mv": worst, "sweep_check_steps": worst / step}


# DECK

def run_kind(seed, codes):
    """What a run does, from its sample seed and the row's parameter codes, which signoff may
    write as 128.0."""
    if seed:
        return "search"
    if not codes:
        return "ends"
    try:
        count = float(codes)
    except ValueError:
        raise MeasureError(f"codes = {codes} is not a number") from None
    if count != CODES:
        raise MeasureError(f"codes = {codes}: the bench sweeps all {CODES} codes or sets the two ends")
    return "all"


def deck(kind, supply):
    text = spice.render(DECK.read_text())
    fill = {
        "$RUN_SEARCH": str(int(kind == "search")),
        "$RUN_ENDS": str(int(kind == "ends")),
        "$RUN_SWEEP": str(int(kind == "all")),
        "$END_CODES": " ".join(str(code) for code in END_CODES),
        "$CHECK_CODES": " ".join(str(code) for code in CHECK_CODES),
        "$SWEEP_SOURCES": sweep_sources(supply),
        "$SWEEP_STEP": f"{HOLD / 20:.6g}",
        "$SWEEP_STOP": f"{CODES * HOLD:.6g}",
        "$SWEEP_MAX_STEP": f"{HOLD / 4:.6g}",
        "$SUPPLY_LOW": f"{SUPPLY_LOW:g}",
        "$SUPPLY_HIGH": f"{SUPPLY_HIGH:g}",
        "$TEMP_COLD": f"{TEMP_COLD:g}",
        "$TEMP_HOT": f"{TEMP_HOT:g}",
    }
    for token in sorted(fill, key=len, reverse=True):
        text = text.replace(token, fill[token])
    left = re.findall(r"\$[A-Z][A-Z_]*", text)
    if left:
        raise ModelError(f"the trim deck keeps {', '.join(sorted(set(left)))} unfilled")
    return text


def expected_kinds(kind):
    if kind == "search":
        return [SEARCH] * BITS + [TRIMMED, VDD_LOW, VDD_HIGH, COLD, HOT]
    if kind == "ends":
        return [END] * len(END_CODES)
    return [CHECK] * len(CHECK_CODES)


# READING

def read_points(path, kind):
    """The deck's points, split by kind, with a row of guards for each."""
    table = read_table(str(path))
    kinds = [int(round(value)) for value in np.real(column(table, "kind"))]
    if kinds != expected_kinds(kind):
        raise MeasureError(f"{path} holds {len(kinds)} points whose kinds are not the deck's sequence")
    points = {name: np.real(column(table, name)) for name in
              ("code", "supply", "out", "guard_iref", "guard_vdd", "guard_vmid", "guard_tia")}
    points["kind"] = np.array(kinds)
    return points


def point_guards(points, index):
    row = {name: points[name][index:index + 1] for name in ("guard_iref", "guard_vdd", "guard_vmid", "guard_tia")}
    return guards(row)


def all_guard_faults(points):
    faults = []
    for index, (kind, code) in enumerate(zip(points["kind"], points["code"])):
        for fault in guard_faults(point_guards(points, index)):
            faults.append(f"point {index} (kind {kind}, code {int(code):0{BITS}b}): {fault}")
    return faults


def check_supplies(points, run_supply):
    expected = {VDD_LOW: SUPPLY_LOW, VDD_HIGH: SUPPLY_HIGH}
    for kind, supply in zip(points["kind"], points["supply"]):
        target = expected.get(int(kind), run_supply)
        if not abs(supply - target) <= SUPPLY_MATCH:
            raise MeasureError(f"a point of kind {kind} ran at {supply:.4g} V, not {target:.4g} V")


def figures(points, kind, swept=None):
    """The run's figures; swept holds the sweep's reading at every code for a run of kind all."""
    if kind == "ends":
        return range_figures(points["code"], points["out"]), None
    if kind == "all":
        if swept is None:
            raise MeasureError("a sweep run needs the sweep's readings")
        correction = transfer(np.arange(CODES), swept)
        values = transfer_figures(correction)
        values.update(check_figures(points["code"], points["out"], swept, correction))
        return values, correction

    marks = points["kind"]
    search = marks == SEARCH
    code = replay_search(points["code"][search], points["out"][search])
    held = np.isin(marks, list(MOVES))
    if not np.all(points["code"][held] == code):
        raise MeasureError(f"the trimmed points do not all hold the searched code {code:0{BITS}b}")
    values = {"code": code}
    for move, name in MOVES.items():
        values[name] = float(points["out"][marks == move][0]) / INA_GAIN * 1e3
    values["drift_uv_per_c"] = drift_uv_per_c(values["residual_cold_mv"], values["residual_hot_mv"], TEMP_COLD,
                                              TEMP_HOT)
    return values, None


def write_transfer(path, correction_mv):
    rows = "\n".join(f"{code},{value:.6f}" for code, value in enumerate(correction_mv))
    Path(path).write_text("code,correction_mv\n" + rows + "\n")


# RUN

def main():
    try:
        folder = spice.run_folder()
        run_supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(run_supply):
            raise ModelError("SIGNOFF_VDD is not set to a supply")
        kind = run_kind(os.environ.get("SIGNOFF_SEED"), os.environ.get("SIGNOFF_CODES"))
        spice.simulate(folder, "trim", deck(kind, run_supply))
        cpu_s = sum(resource.getrusage(resource.RUSAGE_CHILDREN)[:2])

        points = read_points(folder / "trim_points.dat", kind)
        check_supplies(points, run_supply)
        faults = all_guard_faults(points)
        swept = None
        if kind == "all":
            sweep = read_table(str(folder / "trim_sweep.dat"))
            swept = sample_sweep(column(sweep, "time"), column(sweep, "vout"))
            sweep_guards = guards(read_table(str(folder / "guards_sweep.dat")))
            faults += [f"sweep: {fault}" for fault in guard_faults(sweep_guards)]
        lines = [f"{name} = {value:.6g}" for name, value in point_guards(points, 0).items()]
        if faults:
            print("\n".join(lines + [f"guard: {fault}" for fault in faults]))
            print("trim bench: run voided by its guards", file=sys.stderr)
            return 1
        values, correction = figures(points, kind, swept)
        if correction is not None:
            write_transfer(folder / "trim_transfer.csv", correction)
    except (ModelError, MeasureError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1

    values["cpu_s"] = cpu_s
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        print(f"trim bench: not a number: {', '.join(bad)}", file=sys.stderr)
        return 1
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
