import numpy as np

from model.spice import ModelError

Q_SWEEP = 10_000
SPAN_PPM = 100.0
POINTS = 2001      # 0.1 ppm a step, as the transistors' sweep


def response(channel, freq, q=Q_SWEEP):
    """V(OUT) - V(VMID) against a drive of 1 V, with the feedthrough and the REF subtraction.

    The drive reaches IIN through the motional branch and Cft; the antiphase drive reaches REF through Cref
    against Rref, the feedthrough's replica.
    """
    bench = channel.bench
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    inductance, capacitance = bench.motional(q)
    motional = 1 / (bench.rm + s * inductance + 1 / (s * capacitance))
    tia_out = channel.tia(freq, q) * (motional + s * bench.cft)
    c_ref = bench.cref + bench.c_wire_ref + channel.blocks.cin
    ref = -s * bench.cref * bench.rref / (1 + s * c_ref * bench.rref)
    return channel.ina(freq) * (ref - tia_out)


def sweep(channel, q=Q_SWEEP, span_ppm=SPAN_PPM, points=POINTS):
    f0 = channel.bench.w0 / (2 * np.pi)
    offset_ppm = np.linspace(-span_ppm, span_ppm, points)
    freq = f0 * (1 + offset_ppm * 1e-6)
    phase_deg = np.degrees(np.angle(response(channel, freq, q)))
    return offset_ppm, phase_deg


def zero_crossing(offset_ppm, phase_deg):
    """Where the phase falls through zero, as a phase detector locks; linear between the two points."""
    offset_ppm = np.asarray(offset_ppm, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if offset_ppm.shape != phase_deg.shape or offset_ppm.size < 2 or not np.all(np.isfinite(phase_deg)):
        raise ModelError("the resonance sweep is empty, uneven or not finite")
    falling = np.nonzero((phase_deg[:-1] > 0) & (phase_deg[1:] <= 0))[0]
    if falling.size != 1:
        raise ModelError(f"the phase falls through zero {falling.size} times in the sweep, not once")
    k = falling[0]
    share = phase_deg[k] / (phase_deg[k] - phase_deg[k + 1])
    return offset_ppm[k] + share * (offset_ppm[k + 1] - offset_ppm[k])
