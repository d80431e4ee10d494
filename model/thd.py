import numpy as np

from model.spice import ModelError

HARMONICS = range(2, 10)
POINTS = 256          # samples of one cycle
DEGREE = 9            # of the polynomial through each DC transfer
ZOUT_DC = 10.0        # Hz, the op-amp block's lowest frequency, far below its first pole


def harmonics(current, error, amplitude, points=POINTS, degree=DEGREE):
    """Amplitudes of harmonics 1 to 9 of error(I) for I = amplitude sin(theta)."""
    current = np.asarray(current, dtype=float)
    error = np.asarray(error, dtype=float)
    if current.size < degree + 2 or current.shape != error.shape:
        raise ModelError("the DC transfer has too few points or mismatched columns")
    if not (current.min() <= -amplitude and current.max() >= amplitude):
        raise ModelError(f"the DC sweep does not reach +-{amplitude:g} A")
    scale = np.max(np.abs(current))
    fit = np.polynomial.Polynomial.fit(current / scale, error, degree)
    theta = 2 * np.pi * np.arange(points) / points
    spectrum = np.fft.rfft(fit(amplitude * np.sin(theta) / scale)) * 2 / points
    return np.abs(spectrum[:max(HARMONICS) + 1])


def stage_harmonics(error_harmonics, gm_dc, impedance_at, loop_at):
    """A stage's harmonics at its own output.

    The output stage's nonlinearity is a distortion current, E_k Gm(0) as the DC transfer shows it at the
    op-amp's input, which reaches the output through Zout(j k w) / (1 + L(j k w)). At DC Zout is large;
    above the first pole the Miller capacitor closes the output stage's own loop and Zout falls to about
    1/gm of the output device.
    error_harmonics: amplitudes by harmonic number. impedance_at(k), loop_at(k): the stage's loaded output
    impedance and loop gain at k times the signal frequency.
    """
    return {k: error_harmonics[k] * abs(gm_dc) * abs(impedance_at(k)) / abs(1 + loop_at(k)) for k in HARMONICS}


def thd_db(channel, current, errors, amplitude, freq=1e5):
    """THD at OUT from each op-amp's DC input error in place, suppressed by its loop at each harmonic.

    errors: {stage: error(I)} for stages a0 to a3, in volts, against the sweep's current.
    """
    amp = channel.blocks.amp
    stages = {    # load, loop gain and gain on to OUT
        "a0": (channel.load_tia, channel.loop_tia, channel.ina),
        "a1": (channel.load_input, channel.loop_input, lambda f: channel.diff_gain * channel.t_diff(f)),
        "a2": (channel.load_input, channel.loop_input, lambda f: channel.diff_gain * channel.t_diff(f)),
        "a3": (channel.load_diff, channel.loop_diff, lambda f: 1.0),
    }
    if set(errors) != set(stages):
        raise ModelError(f"THD needs the input errors of {sorted(stages)}, got {sorted(errors)}")
    gm_dc = amp.gm(ZOUT_DC)

    total = {k: 0.0 for k in HARMONICS}
    for stage, error in errors.items():
        load, loop, after = stages[stage]
        at_output = stage_harmonics(harmonics(current, error, amplitude), gm_dc,
                                    lambda k: amp.output_impedance(k * freq, load(k * freq)),
                                    lambda k: loop(k * freq))
        for k in HARMONICS:
            # harmonics of different stages are summed in phase, the worst case
            total[k] += at_output[k] * abs(after(k * freq))
    fundamental = abs(channel.zt(freq)) * amplitude
    distortion = np.sqrt(sum(value ** 2 for value in total.values()))
    if not distortion > 0:
        raise ModelError("the DC transfer shows no distortion at all, which is not a measurement")
    return 20 * np.log10(distortion / fundamental)
