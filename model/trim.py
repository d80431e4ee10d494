import math
from dataclasses import dataclass

from model import spice
from model.spice import ModelError
from reading import INA_GAIN  # noqa: E402  the benches' own gain, on the path that model.spice sets

LOW = 0b0000000
MIDDLE = 0b1000000
HIGH = 0b1111111
RT_AGREEMENT = 1e-3    # the two estimates of Rt, relative


@dataclass
class TrimDac:
    """The DAC as a Thevenin source at each end of its code, seen from a node held at VMID."""
    vmid: float          # V
    tap: dict            # V, open-circuit tap voltage by code
    source: dict         # ohm, string and tree at the tap, by code
    rt: float            # ohm


def from_printed(output):
    """Rt and the source resistance from the open and loaded taps and the current into VMID."""
    vmid = spice.printed(output, "low_vmid")
    if abs(spice.printed(output, "high_vmid") - vmid) > 1e-9:
        raise ModelError("the trim block's two runs hold VMID at different levels")
    tap, source, rt = {}, {}, {}
    for code, name in ((LOW, "low"), (HIGH, "high")):
        tap[code] = spice.printed(output, f"{name}_tap_open")
        loaded = spice.printed(output, f"{name}_tap_loaded")
        current = spice.printed(output, f"{name}_current")
        if current == 0:
            raise ModelError(f"the trim DAC drives no current at code {code:07b}")
        rt[code] = (loaded - vmid) / current
        source[code] = (tap[code] - loaded) / current
    if not all(value > 0 for value in (*rt.values(), *source.values())):
        raise ModelError(f"the trim DAC's resistances do not solve positive: Rt {rt}, source {source}")
    if abs(rt[HIGH] / rt[LOW] - 1) > RT_AGREEMENT:
        raise ModelError(f"Rt reads {rt[LOW]:.5g} ohm at the low end and {rt[HIGH]:.5g} ohm at the high end")
    tap[MIDDLE] = spice.printed(output, "middle_tap_open")
    return TrimDac(vmid, tap, source, (rt[LOW] + rt[HIGH]) / 2)


def simulate(folder):
    return from_printed(spice.block(folder, "trim"))


def correction_in(dac, rf, code):
    """V, at the INA input: Rf (Vtap - VMID) / (Rt + Rsource), the current into IIN through Rf."""
    return rf * (dac.tap[code] - dac.vmid) / (dac.rt + dac.source[code])


def figures(dac, rf):
    low = correction_in(dac, rf, LOW) * 1e3
    high = correction_in(dac, rf, HIGH) * 1e3
    return {
        "trim_corr_low_mv": low,
        "trim_corr_high_mv": high,
        "trim_step_mv": (high - low) / (HIGH - LOW),
    }


def transistor_figures(out_low, out_middle, out_high):
    """The transistor channel's range, from V(OUT) - V(VMID) at the three codes."""
    values = {
        "transistor_trim_corr_low_mv": (out_low - out_middle) / INA_GAIN * 1e3,
        "transistor_trim_corr_high_mv": (out_high - out_middle) / INA_GAIN * 1e3,
    }
    if not all(math.isfinite(value) for value in values.values()):
        raise ModelError("the transistor channel's trim outputs are not numbers")
    return values
