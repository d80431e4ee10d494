import argparse
import glob
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from large_signal import resonator_f0  # noqa: E402
from reading import F_SIGNAL, MeasureError, read_table  # noqa: E402

CORNERS = (("tt", 27), ("ss_cold", -40), ("ff_hot", 125))
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
NOISE_TEMP = 125
NOISE_LIMIT_PA = 4.0
OFFSET_LIMIT_MV = 15.0
RESONANCE_CORNER = "tt"
RESONATOR = os.path.join(ROOT, "benches", "resonator.spice")
TRIM_SUPPLY = 1.98
TRIM_STEP_LIMIT_MV = 0.14
TRIM_CODES = 128
CAL_SAMPLE = 1
CAL_FILTER_S = 16e-6          # the comparator's input filters, R C
CAL_BITS = 7


class PlotError(Exception):
    pass


# READERS

def read_wrdata(path):
    try:
        return read_table(path)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def vector(table, name, path):
    if name not in table:
        raise PlotError(f"{path} has no vector {name}")
    return table[name]


def sweep(table, path):
    freq = vector(table, "frequency", path)
    if np.iscomplexobj(freq):
        raise PlotError(f"{path} gives frequency as a complex vector")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise PlotError(f"{path} has frequencies that are not positive and rising")
    return freq


def read_zt(path):
    """Frequency in Hz and the complex transimpedance in ohm from the ac bench."""
    table = read_wrdata(path)
    freq = sweep(table, path)
    zt = vector(table, "zt", path)
    if not np.iscomplexobj(zt):
        raise PlotError(f"{path} gives zt without its imaginary part")
    return freq, zt


def read_noise(path):
    """Frequency in Hz and the input-referred current noise in A/rtHz."""
    table = read_wrdata(path)
    freq = sweep(table, path)
    density = vector(table, "inoise_spectrum", path)
    if np.iscomplexobj(density) or np.any(density <= 0):
        raise PlotError(f"{path} has a noise density that is not real and positive")
    return freq, density


def read_csv(path, header):
    """Columns of a comma-separated file whose first line must be exactly header."""
    if not os.path.isfile(path):
        raise PlotError(f"missing file {path}")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")
    names = [name.strip() for name in lines[0].split(",")]
    if names != list(header):
        raise PlotError(f"{path} has the header {lines[0]!r}, not {','.join(header)!r}")
    if len(lines) < 3:
        raise PlotError(f"{path} has fewer than two data rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path} line {number} is not a row of numbers: {line!r}") from None
        if len(row) != len(header) or not np.all(np.isfinite(row)):
            raise PlotError(f"{path} line {number} does not match its header: {line!r}")
        rows.append(row)
    data = np.array(rows)
    return [data[:, column] for column in range(len(header))]


def read_model_zt(path):
    freq, real, imaginary = read_csv(path, ("freq_hz", "zt_re_ohm", "zt_im_ohm"))
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise PlotError(f"{path} has frequencies that are not positive and rising")
    return freq, real + 1j * imaginary


def read_model_resonance(path):
    offset_ppm, phase_deg = read_csv(path, ("offset_ppm", "phase_deg"))
    if np.any(np.diff(offset_ppm) <= 0):
        raise PlotError(f"{path} has offsets that are not rising")
    return offset_ppm, phase_deg


def read_resonance_sweep(path, f0):
    """Offset from f0 in ppm and the phase in degrees of h, (OUT - VMID) over the drive."""
    table = read_wrdata(path)
    freq = sweep(table, path)
    response = vector(table, "h", path)
    if not np.iscomplexobj(response):
        raise PlotError(f"{path} gives h without its imaginary part")
    return (freq / f0 - 1) * 1e6, np.degrees(np.angle(response))


def read_f0(path):
    try:
        return resonator_f0(path)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def read_trim_transfer(path):
    """Correction at the INA input in mV for each code, as the trim bench writes it."""
    code, correction = read_csv(path, ("code", "correction_mv"))
    if not np.array_equal(code, np.arange(TRIM_CODES)):
        raise PlotError(f"{path} does not hold every code from 0 to {TRIM_CODES - 1} in order")
    return correction


def run_folder(bench_folder, corner, **params):
    """The one run folder of a corner whose name gives exactly these parameters, read as numbers
    (signoff writes 27 or 27.0 alike)."""
    found = []
    for name in sorted(os.listdir(bench_folder)) if os.path.isdir(bench_folder) else []:
        if not name.startswith(corner + "_"):
            continue
        rest = name[len(corner) + 1:].split("_")
        if len(rest) % 2:
            continue
        given = dict(zip(rest[::2], rest[1::2]))
        try:
            same = given.keys() == params.keys() and all(float(given[key]) == value for key, value in params.items())
        except ValueError:
            same = False
        if same:
            found.append(os.path.join(bench_folder, name))
    if len(found) != 1:
        listed = ", ".join(f"{key} {value}" for key, value in params.items())
        raise PlotError(f"{len(found)} run folders of {corner} with {listed} in {bench_folder}, not one")
    return found[0]


def read_offset_samples(folder, corner="tt"):
    """vos_in_mv of every mismatch sample at corner, in sample order."""
    samples = {}
    for path in glob.glob(os.path.join(folder, f"{corner}_sample_*")):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", os.path.basename(path))
        if match:
            samples[int(match.group(1))] = path
    if not samples:
        raise PlotError(f"no {corner}_sample_N folders in {folder}")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise PlotError(f"the samples in {folder} are not numbered 1 to {len(samples)}")

    values = []
    for number in sorted(samples):
        log = os.path.join(samples[number], "post.log")
        if not os.path.isfile(log):
            raise PlotError(f"missing file {log}")
        with open(log) as handle:
            lines = [line.strip() for line in handle if line.split("=")[0].strip() == "vos_in_mv"]
        if len(lines) != 1:
            raise PlotError(f"{log} holds {len(lines)} vos_in_mv lines, not one")
        try:
            value = float(lines[0].partition("=")[2])
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise PlotError(f"{log} has an unparsed line: {lines[0]!r}")
        values.append(value)
    return np.array(values)


# FIGURES

def offset_statistics(values):
    """Mean and |mean| + 3 sigma, with the sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise PlotError("fewer than two offset samples")
    mean = float(np.mean(values))
    return mean, abs(mean) + 3 * float(np.std(values, ddof=1))


def zero_crossings(x, phase_deg):
    """Where the phase passes through zero, by linear interpolation, in the order of x.

    A sign change across +-180 deg is a wrap of the phase, not a crossing, and is left out.
    """
    x = np.asarray(x, dtype=float)
    phase = np.asarray(phase_deg, dtype=float)
    crossings = []
    for i in range(len(x) - 1):
        a, b = phase[i], phase[i + 1]
        if a == 0:
            if not crossings or crossings[-1] != x[i]:
                crossings.append(x[i])
        elif a * b < 0 and abs(b - a) < 180:
            crossings.append(x[i] - a * (x[i + 1] - x[i]) / (b - a))
    if len(phase) and phase[-1] == 0 and (not crossings or crossings[-1] != x[-1]):
        crossings.append(x[-1])
    return np.array(crossings)


def optional(reader, path, notes):
    """reader(path), or None with a note when path does not exist."""
    if not os.path.exists(path):
        notes.append(f"left out: {path} is missing")
        return None
    return reader(path)


# DRAWING

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                         "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, path, source):
    source = os.path.abspath(source)
    if source.startswith(ROOT + os.sep):
        source = os.path.relpath(source, ROOT)
    figure.savefig(path, dpi=100, metadata={"Description": f"Generated by doc/plots.py from {source}"})
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def corner_label(corner, temp):
    return f"{corner}, {temp} C"


def mark_signal(axis):
    axis.axvline(F_SIGNAL, color="grey", linestyle=":", linewidth=1)


def draw_zt(plt, run, out, notes):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0))
    modelled = False
    for corner, temp in CORNERS:
        freq, zt = read_zt(os.path.join(run, "spec", "ac", f"{corner}_temp_{temp}", "ac.dat"))
        colour = COLOURS[corner]
        magnitude.loglog(freq, np.abs(zt) / 1e3, color=colour, label=corner_label(corner, temp))
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(zt))), color=colour)

        model = optional(read_model_zt, os.path.join(run, "spec", "model", corner, "zt.csv"), notes)
        if model is not None:
            modelled = True
            freq, zt = model
            magnitude.loglog(freq, np.abs(zt) / 1e3, color=colour, linestyle="--",
                             label=f"{corner}, model")
            phase.semilogx(freq, np.degrees(np.unwrap(np.angle(zt))), color=colour, linestyle="--")

    for axis in (magnitude, phase):
        mark_signal(axis)
    magnitude.plot([], [], color="grey", linestyle=":", label="100 kHz")
    magnitude.set_ylabel("|Zt| (kohm)")
    kinds = "extracted core, solid; model, dashed" if modelled else "extracted core"
    magnitude.set_title(f"Transimpedance (OUT - VMID) / I(IIN), {kinds}")
    magnitude.legend(loc="lower left")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    save(plt, figure, os.path.join(out, "zt.png"), run)


def draw_noise(plt, run, out):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner, _ in CORNERS:
        freq, density = read_noise(os.path.join(run, "spec", "noise", f"{corner}_temp_{NOISE_TEMP}", "noise.dat"))
        axis.semilogx(freq, density * 1e12, color=COLOURS[corner], label=corner_label(corner, NOISE_TEMP))
    mark_signal(axis)
    axis.plot([F_SIGNAL], [NOISE_LIMIT_PA], marker="v", color="grey", linestyle="none",
              label=f"specification limit, {NOISE_LIMIT_PA:g} pA/rtHz at 100 kHz")
    axis.set_ylim(0, 1.25 * NOISE_LIMIT_PA)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred current noise (pA/rtHz)")
    axis.set_title(f"Input-referred current noise at {NOISE_TEMP} C, extracted core")
    axis.legend(loc="lower right")
    figure.tight_layout()
    save(plt, figure, os.path.join(out, "noise.png"), run)


def draw_offset(plt, run, out):
    values = read_offset_samples(os.path.join(run, "spec", "offset"))
    mean, bound = offset_statistics(values)
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    bins = np.arange(-OFFSET_LIMIT_MV - 1, OFFSET_LIMIT_MV + 1.5, 0.5)
    axis.hist(values, bins=bins, color=COLOURS["tt"], alpha=0.7, label=f"{len(values)} samples, tt, 27 C")
    axis.axvline(mean, color="tab:green", label=f"mean {mean:.3f} mV")
    for sign in (-1, 1):
        axis.axvline(sign * bound, color="tab:green", linestyle="--",
                     label=f"|mean| + 3 sigma {bound:.2f} mV" if sign > 0 else None)
        axis.axvline(sign * OFFSET_LIMIT_MV, color="grey", linestyle=":",
                     label=f"specification limit ±{OFFSET_LIMIT_MV:g} mV" if sign > 0 else None)
    axis.set_xlabel("offset at the INA input, (V(OUT) - V(VMID)) / 10 (mV)")
    axis.set_ylabel("samples")
    axis.set_title("Offset over fixed-seed mismatch samples, extracted core")
    axis.legend(loc="upper right")
    figure.tight_layout()
    save(plt, figure, os.path.join(out, "offset.png"), run)


def draw_resonance(plt, run, sweep, out, notes):
    curves = []
    for corner, temp in CORNERS:
        model = optional(read_model_resonance, os.path.join(run, "spec", "model", corner, "resonance.csv"), notes)
        if model is not None:
            curves.append((corner, f"{corner}, model", "--", model))
    modelled = bool(curves)
    path = os.path.join(sweep, "spec", "resonance", RESONANCE_CORNER, "resonance.dat")
    f0 = read_f0(RESONATOR)
    transistors = optional(lambda name: read_resonance_sweep(name, f0), path, notes)
    if transistors is not None:
        curves.append((RESONANCE_CORNER, f"{RESONANCE_CORNER}, 27 C, transistors", "-", transistors))
    if not curves:
        raise PlotError("resonance.png not written: neither the model's nor the transistors' sweep exists")

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner, label, style, (offset_ppm, phase_deg) in curves:
        zeros = zero_crossings(offset_ppm, phase_deg)
        found = ", ".join(f"{zero:+.2f}" for zero in zeros) if len(zeros) else "none"
        axis.plot(offset_ppm, phase_deg, color=COLOURS[corner], linestyle=style,
                  label=f"{label}, zero at {found} ppm")
        axis.plot(zeros, np.zeros(len(zeros)), color=COLOURS[corner], marker="o", linestyle="none",
                  fillstyle="none")
    axis.axhline(0, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("offset from the resonator's f0 (ppm)")
    axis.set_ylabel("phase of OUT - VMID against the drive (deg)")
    kinds = []
    if transistors is not None:
        kinds.append("transistors (extracted core), solid")
    if modelled:
        kinds.append("model, dashed")
    axis.set_title(f"Phase near resonance at Q = 10,000, {'; '.join(kinds)}")
    axis.legend(loc="best")
    figure.tight_layout()
    save(plt, figure, os.path.join(out, "resonance.png"), run)


def draw_trim(plt, run, out):
    figure, (transfer, steps) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    for corner, temp in CORNERS:
        # the sweep runs at the corner's own temperature, so its folder names no temp
        folder = run_folder(os.path.join(run, "spec", "trim"), corner, codes=TRIM_CODES, vdd=TRIM_SUPPLY)
        correction = read_trim_transfer(os.path.join(folder, "trim_transfer.csv"))
        codes = np.arange(TRIM_CODES)
        transfer.plot(codes, correction, color=COLOURS[corner], label=corner_label(corner, temp))
        steps.step(codes[1:], np.diff(correction), where="mid", color=COLOURS[corner])
    steps.axhline(TRIM_STEP_LIMIT_MV, color="grey", linestyle=":", label=f"largest step, {TRIM_STEP_LIMIT_MV:g} mV")
    steps.axhline(0, color="grey", linewidth=1)
    transfer.set_ylabel("correction (mV)")
    transfer.set_title(f"Trim transfer at the INA input, {TRIM_SUPPLY:g} V, extracted channel")
    transfer.legend(loc="upper left")
    steps.set_ylabel("step (mV)")
    steps.set_xlabel("code (1000000 = 64, no correction)")
    steps.set_ylim(0, 1.3 * TRIM_STEP_LIMIT_MV)
    steps.legend(loc="lower right")
    figure.tight_layout()
    save(plt, figure, os.path.join(out, "trim.png"), run)


def read_cal_run(path):
    """Time, V(OUT) - V(VMID), the code on the trim pins, CMP and CAL_EN of one calibration run."""
    table = read_wrdata(path)

    def real(name):
        return np.real(vector(table, name, path))

    time = real("time")
    supply = real("v(vdd)")
    code = np.zeros(len(time), dtype=int)
    moving = np.zeros(len(time), dtype=bool)
    for bit in range(CAL_BITS - 1, -1, -1):
        pin = real(f"v(trim{bit})") / supply
        code = 2 * code + (pin > 0.5)
        moving |= (pin > 0.1) & (pin < 0.9)

    # A code read while its pins are still on their edges is no code the logic set.
    for index in np.flatnonzero(moving):
        code[index] = code[index - 1] if index else code[index]
    return time, real("vout"), code, real("v(cmp)"), real("v(cal_en)")


def low_pass(time, signal, tau):
    """A single pole on a non-uniform time grid, holding each sample over the step that follows it."""
    filtered = np.empty_like(signal)
    filtered[0] = signal[0]
    for index in range(1, len(time)):
        share = 1 - np.exp(-(time[index] - time[index - 1]) / tau)
        filtered[index] = filtered[index - 1] + share * (signal[index - 1] - filtered[index - 1])
    return filtered


def draw_calibration(plt, run, out):
    path = os.path.join(run, "spec", "cal", f"tt_sample_{CAL_SAMPLE}", "cal.dat")
    time, vout, code, cmp, cal_en = read_cal_run(path)
    filtered = low_pass(time, vout, CAL_FILTER_S)
    busy = np.flatnonzero(cal_en > cal_en.max() / 2)
    if len(busy) == 0:
        raise PlotError(f"{path}: CAL_EN never rises")
    shown = time >= time[busy[0]] - 20e-6
    figure, (level, codes, logic) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8),
                                                 gridspec_kw={"height_ratios": [2, 1.2, 1]})
    level.plot(time[shown] * 1e6, filtered[shown] * 1e3, color="black")
    level.axhline(0, color="grey", linewidth=1)
    level.set_ylabel("filtered OUT - VMID (mV)")
    level.set_title(f"Calibration at tt, mismatch sample {CAL_SAMPLE}, 1 MHz clock, extracted channel")
    codes.step(time[shown] * 1e6, code[shown], where="post", color="tab:blue")
    codes.set_ylabel("trim code")
    logic.plot(time[shown] * 1e6, cmp[shown], color="tab:red", label="CMP")
    logic.plot(time[shown] * 1e6, cal_en[shown], color="grey", linestyle="--", label="CAL_EN (busy)")
    logic.set_ylabel("V")
    logic.set_xlabel("time (us)")
    logic.legend(loc="center right")
    figure.tight_layout()
    save(plt, figure, os.path.join(out, "calibration.png"), run)


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run.")
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "channel"))
    parser.add_argument("--resonance", default=os.path.join(ROOT, "build", "signoff", "channel.sim.resonance"),
                        help="run folder of the transistors' resonance sweep (make resonance)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args(argv)

    if not os.path.isdir(arguments.run):
        print(f"plots: missing run folder {arguments.run}", file=sys.stderr)
        return 1
    notes = []
    plt = pyplot()
    failed = False
    drawings = [
        lambda: draw_zt(plt, arguments.run, arguments.out, notes),
        lambda: draw_noise(plt, arguments.run, arguments.out),
        lambda: draw_offset(plt, arguments.run, arguments.out),
        lambda: draw_resonance(plt, arguments.run, arguments.resonance, arguments.out, notes),
        lambda: draw_trim(plt, arguments.run, arguments.out),
        lambda: draw_calibration(plt, arguments.run, arguments.out),
    ]
    for draw in drawings:
        error = None
        try:
            draw()
        except PlotError as raised:
            error = raised
        plt.close("all")
        for note in notes:
            print(f"plots: {note}", flush=True)
        notes.clear()
        if error is not None:
            print(f"plots: {error}", file=sys.stderr, flush=True)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
