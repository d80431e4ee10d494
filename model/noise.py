import numpy as np

BOLTZMANN = 1.380649e-23


def terms(channel, temp_c, freq=1e5):
    """Input-referred current noise at IIN in A^2/Hz, by source."""
    blocks, bench = channel.blocks, channel.bench
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    r = blocks.resistors
    y_source = channel.y_source(freq)
    y_feedback = channel.y_feedback(freq)
    # a voltage at the INA input over the TIA's transimpedance
    to_input = 1 / abs(channel.tia(freq)) ** 2

    g12, g3 = channel.input_gain, channel.diff_gain
    r1 = r["r1a"] + r["r1b"]
    ref_filter = 1 / abs(1 + 2j * np.pi * freq * bench.rref * (bench.cref + bench.c_wire_ref + blocks.cin)) ** 2
    array_out = four_kt * (r["r2a"] * g3 ** 2 + r["r3a"]
                           + r["r2b"] * r["r3b"] / (r["r2b"] + r["r3b"]) * (1 + g3) ** 2)

    return {
        "rf": four_kt * y_feedback.real,
        "a0": blocks.en ** 2 * abs(y_source + y_feedback) ** 2,
        "a1_a2": 2 * blocks.en ** 2 * to_input,
        "rg": four_kt * r["rg"] * (r1 / (r["rg"] + r1)) ** 2 * to_input,
        "r1": four_kt * r1 / g12 ** 2 * to_input,
        "a3_r2_r3": (blocks.en ** 2 * (1 + g3) ** 2 + array_out) / (g12 * g3) ** 2 * to_input,
        "rref": four_kt * bench.rref * ref_filter * to_input,
        # VMID reaches the TIA's output through 1 + Zf/Zs and REF through 1, so Zf/Zs is left
        "vmid": (blocks.v_divider ** 2 + blocks.en_vmid ** 2) * abs(y_source) ** 2,
    }


def input_noise(channel, temp_c, freq=1e5):
    """A/rtHz at IIN."""
    return float(np.sqrt(sum(terms(channel, temp_c, freq).values())))
