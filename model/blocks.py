import math
from dataclasses import dataclass

import numpy as np

from model import bench, offset, opamp, spice
from model.spice import ModelError

F_SIGNAL = 1e5    # Hz
F_CF = 1e6        # Hz, where Cf is read from the feedback admittance

NODES = ("o1", "g1", "g2", "o2", "n", "p", "out", "vr")
UNITS = {         # the array's resistors and their ends, from the ina_res cell
    "r1a": ("o1", "g1"),
    "rg": ("g1", "g2"),
    "r1b": ("g2", "o2"),
    "r2a": ("o1", "n"),
    "r3a": ("n", "out"),
    "r2b": ("o2", "p"),
    "r3b": ("p", "vr"),
}


@dataclass
class Blocks:
    amp: opamp.Amplifier     # A(s) fitted and Zout, A0 to A3's current, into the block run's load
    fit_error: float         # largest relative error of A(s) over the fitted span
    cin: float               # F, the op-amp's input capacitance
    en: float                # V/rtHz at 100 kHz, A0 to A3
    en_vmid: float           # V/rtHz at 100 kHz, A4 on its half current
    rf: float                # ohm
    cf: float                # F
    c_fb_in: float           # F, tia_fb's own capacitance from IN to VSS
    c_fb_out: float          # F, and from OUT to VSS
    resistors: dict          # ohm, the array's seven resistors
    v_divider: float         # V/rtHz at 100 kHz, the VMID divider at A4's input
    offsets: np.ndarray      # V, op-amp followers under mismatch


def solve_units(voltages, currents):
    """The array's conductances from its node voltages and the currents into its nodes."""
    index = {node: k for k, node in enumerate(NODES)}
    matrix = np.zeros((len(NODES), len(UNITS)))
    for column, (a, b) in enumerate(UNITS.values()):
        drop = voltages[a] - voltages[b]
        matrix[index[a], column] += drop
        matrix[index[b], column] -= drop
    target = np.array([currents[node] for node in NODES])
    conductance, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not np.all(conductance > 0):
        raise ModelError(f"the array's conductances do not solve positive: {conductance}")
    residual = np.max(np.abs(matrix @ conductance - target))
    if not residual <= 1e-3 * np.max(np.abs(target)):
        raise ModelError(f"the array's currents fit no set of its units (residual {residual:.3g} A)")
    return {name: 1 / value for name, value in zip(UNITS, conductance)}


def spot(freq, vector, target):
    try:
        return spice.measure.value_at(freq, vector, target)
    except spice.measure.MeasureError as error:
        raise ModelError(str(error)) from None


def read_opamp(folder):
    output = spice.block(folder, "opamp")
    if not spice.printed(output, "ib_ua") >= 1:
        raise ModelError("the op-amp block's reference sits in its zero state")
    ac = spice.table(folder, "opamp_ac.dat")
    freq = np.real(spice.column(ac, "frequency"))
    gain, error = opamp.fit(freq, spice.column(ac, "gain"))
    deck = "model/decks/opamp.sp"
    amp = opamp.Amplifier(gain, freq, spice.column(ac, "zout_open"), bench.element(deck, "rload"),
                          bench.element(deck, "cload"))
    admittance = spot(freq, spice.column(ac, "y_in"), F_SIGNAL)
    cin = admittance.imag / (2 * math.pi * F_SIGNAL)
    noise = spice.table(folder, "opamp_noise.dat")
    noise_vmid = spice.table(folder, "opamp4_noise.dat")
    en = abs(spot(spice.column(noise, "frequency"), spice.column(noise, "inoise_spectrum"), F_SIGNAL))
    en_vmid = abs(spot(spice.column(noise_vmid, "frequency"), spice.column(noise_vmid, "inoise_spectrum"),
                       F_SIGNAL))
    return amp, error, cin, en, en_vmid


def read_passives(folder):
    output = spice.block(folder, "passives")
    voltages = {node: spice.printed(output, f"array_v_{node}") for node in NODES}
    currents = {node: spice.printed(output, f"array_i_{node}") for node in NODES}
    resistors = solve_units(voltages, currents)

    feedback = spice.table(folder, "feedback.dat")
    freq = np.real(spice.column(feedback, "frequency"))
    y_fb = spice.column(feedback, "y_fb")
    y_in = spice.column(feedback, "y_in")
    rf = 1 / spot(freq, y_fb, F_SIGNAL).real
    cf = spot(freq, y_fb, F_CF).imag / (2 * math.pi * F_CF)
    c_fb_in = (spot(freq, y_in, F_CF) - spot(freq, y_fb, F_CF)).imag / (2 * math.pi * F_CF)
    y_out = spice.column(feedback, "y_out")
    c_fb_out = (spot(freq, y_out, F_CF) - spot(freq, y_fb, F_CF)).imag / (2 * math.pi * F_CF)

    divider = spice.table(folder, "divider_noise.dat")
    v_divider = abs(spot(spice.column(divider, "frequency"), spice.column(divider, "onoise_spectrum"), F_SIGNAL))
    return rf, cf, c_fb_in, c_fb_out, resistors, v_divider


def simulate(folder):
    amp, error, cin, en, en_vmid = read_opamp(folder)
    rf, cf, c_fb_in, c_fb_out, resistors, v_divider = read_passives(folder)
    offsets = offset.simulate(folder)
    values = [rf, cf, cin, en, en_vmid, v_divider, *resistors.values(), *offsets]
    if not all(math.isfinite(value) for value in values) or rf <= 0 or cf <= 0:
        raise ModelError("a block parameter is not a finite positive number")
    return Blocks(amp, error, cin, en, en_vmid, rf, cf, c_fb_in, c_fb_out, resistors, v_divider, offsets)
