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

# SWEEPS: every code, the two end codes, or none
SWEEPS = {"all": (CODES, 1), "ends": (CODES, CODES - 1), "none": (0, 1)}

# POINT KINDS, AS THE DECK MARKS THEM
SEARCH, TRIMMED, VDD_LOW, VDD_HIGH, SWEEP, COLD, HOT = range(7)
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


def range_figures(codes, outputs, middle_code, middle_output):
    """Correction at the INA input at the two end codes, against the search's first trial at 1000000."""
    codes = [int(round(code)) for code in np.real(codes)]
    if codes != [0, CODES - 1] or int(round(np.real(middle_code))) != MIDDLE:
        raise MeasureError(f"the range needs codes 0, {MIDDLE} and {CODES - 1}, not {codes} and {middle_code}")
    outputs = np.real(outputs)
    return {
        "corr_low_mv": float(outputs[0] - np.real(middle_output)) / INA_GAIN * 1e3,
        "corr_high_mv": float(outputs[1] - np.real(middle_output)) / INA_GAIN * 1e3,
    }


# DECK

def sweep_mode(seed, codes):
    """Which codes a run sweeps, from its sample seed and the row's parameter codes, which signoff may
    write as 128.0."""
    if seed:
        return "none"
    if not codes:
        return "ends"
    try:
        count = float(codes)
    except ValueError:
        raise MeasureError(f"codes = {codes} is not a number") from None
    if count != CODES:
        raise MeasureError(f"codes = {codes}: the bench sweeps all {CODES} codes or the two ends")
    return "all"


def swept_codes(sweep):
    end, step = SWEEPS[sweep]
    return list(range(0, end, step))


def deck(sweep):
    text = spice.render(DECK.read_text())
    end, step = SWEEPS[sweep]
    for token, value in (("$SUPPLY_LOW", SUPPLY_LOW), ("$SUPPLY_HIGH", SUPPLY_HIGH), ("$TEMP_COLD", TEMP_COLD),
                         ("$TEMP_HOT", TEMP_HOT), ("$SWEEP_CODES", end), ("$SWEEP_STEP", step)):
        text = text.replace(token, f"{value:g}")
    left = re.findall(r"\$[A-Z][A-Z_]*", text)
    if left:
        raise ModelError(f"the trim deck keeps {', '.join(sorted(set(left)))} unfilled")
    return text


def expected_kinds(sweep):
    return [SEARCH] * BITS + [TRIMMED, VDD_LOW, VDD_HIGH] + [SWEEP] * len(swept_codes(sweep)) + [COLD, HOT]


# READING

def read_points(path, sweep):
    """The deck's points, split by kind, with a row of guards for each."""
    table = read_table(str(path))
    kinds = [int(round(kind)) for kind in np.real(column(table, "kind"))]
    if kinds != expected_kinds(sweep):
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


def figures(points, sweep):
    kind = points["kind"]
    search = kind == SEARCH
    code = replay_search(points["code"][search], points["out"][search])
    held = np.isin(kind, list(MOVES))
    if not np.all(points["code"][held] == code):
        raise MeasureError(f"the trimmed points do not all hold the searched code {code:0{BITS}b}")

    values = {"code": code}
    for move, name in MOVES.items():
        values[name] = float(points["out"][kind == move][0]) / INA_GAIN * 1e3
    values["drift_uv_per_c"] = drift_uv_per_c(values["residual_cold_mv"], values["residual_hot_mv"], TEMP_COLD,
                                              TEMP_HOT)

    correction = None
    swept = kind == SWEEP
    if sweep == "all":
        correction = transfer(points["code"][swept], points["out"][swept])
        values.update(transfer_figures(correction))
    elif sweep == "ends":
        values.update(range_figures(points["code"][swept], points["out"][swept], points["code"][search][0],
                                    points["out"][search][0]))
    return values, correction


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
        # A mismatch sample serves only the residual rows, so it runs the search and its moves but not
        # the 128-code sweep, which is nine tenths of the bench's time. A row that needs every code
        # says so with the parameter codes = 128; the others take the range from the two end codes.
        sweep = sweep_mode(os.environ.get("SIGNOFF_SEED"), os.environ.get("SIGNOFF_CODES"))
        spice.simulate(folder, "trim", deck(sweep))
        cpu_s = sum(resource.getrusage(resource.RUSAGE_CHILDREN)[:2])

        points = read_points(folder / "trim_points.dat", sweep)
        check_supplies(points, run_supply)
        trimmed = int(np.flatnonzero(points["kind"] == TRIMMED)[0])
        lines = [f"{name} = {value:.6g}" for name, value in point_guards(points, trimmed).items()]
        faults = all_guard_faults(points)
        if faults:
            print("\n".join(lines + [f"guard: {fault}" for fault in faults]))
            print("trim bench: run voided by its guards", file=sys.stderr)
            return 1
        values, correction = figures(points, sweep)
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
