import re
from dataclasses import dataclass

from model.spice import ROOT, ModelError

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass
class Bench:
    """The passives around the channel, as the benches and wiring cells hold them."""
    rm: float          # ohm, motional resistance
    w0: float          # rad/s, the resonator's own resonance
    cft: float         # F, drive to IIN
    cp: float          # F, IIN to VSS
    c_wire_in: float   # F, wire at IIN
    rref: float        # ohm, VMID pin to REF
    cref: float        # F, antiphase drive to REF
    c_wire_ref: float  # F, wire at REF
    c_wire_tia: float  # F, wire at TIA_OUT
    c_wire_o: float    # F, wire at each input-stage output
    c_wire_out: float  # F, wire at OUT
    c_out: float       # F, the load on OUT

    def motional(self, q):
        """Lm and Cm for quality factor q."""
        inductance = q * self.rm / self.w0
        return inductance, 1 / (self.w0 ** 2 * inductance)


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise ModelError(f"unreadable value {text}")
    return float(found.group(1)) * SUFFIX.get(found.group(2) or "", 1.0)


def element(path, name):
    """The value of one element line, or of a .param, in a SPICE file of the project."""
    for line in (ROOT / path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == name.lower() and len(words) >= 4:
            return number(words[3])
        if words[0] == ".param" and len(words) >= 4 and words[1] == name and words[2] == "=":
            return number(words[3])
    raise ModelError(f"no {name} in {path}")


def read():
    return Bench(
        rm=element("benches/resonator.spice", "rm"),
        w0=element("benches/resonator.spice", "w0"),
        cft=element("benches/resonator.spice", "cft"),
        cp=element("benches/resonator.spice", "cp"),
        c_wire_in=element("cells/tia.spice", "cw_in"),
        rref=element("benches/channel_loads.spice", "rref"),
        cref=element("benches/channel_loads.spice", "cref"),
        c_wire_ref=element("cells/channel.spice", "cw_ref"),
        c_wire_tia=element("cells/channel.spice", "cw_tia"),
        c_wire_o=element("cells/ina.spice", "cw_o1"),
        c_wire_out=element("cells/channel.spice", "cw_out"),
        c_out=element("benches/channel_loads.spice", "cout"),
    )
