import os
import re
from pathlib import Path

import numpy as np

from model import spice
from model.spice import ModelError

BIAS_CELLS = 8    # each feeds four op-amps from IB0 to IB3, 32 samples
SEED = 1


def mismatch_header(text, seed):
    """The run's header with the kit's mismatch switched on and a fixed seed."""
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    text, seeded = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.MULTILINE)
    if switched != 1 or seeded != 1:
        raise ModelError("the run's header has no mismatch switch or seed to set")
    return text


def deck(cells=BIAS_CELLS):
    """Followers into 10 kohm and 10 pF; a short regular netlist typed out here."""
    lines = ["model block: op-amp offsets under mismatch, followers on their own bias cells",
             ".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST", "",
             "vsup vdd 0 {vdd}", "vmid mid 0 {vdd/2}", "ven en_drv 0 {vdd}", "ren en_drv en 1k"]
    probes = []
    for cell in range(cells):
        lines.append(f"xbias{cell} vdd 0 en ib{cell}_0 ib{cell}_1 ib{cell}_2 ib{cell}_3 0 0 bias")
        for output in range(4):
            name = f"{cell}_{output}"
            lines += [f"xamp{name} vdd 0 mid out{name} out{name} ib{name} opamp",
                      f"rload{name} out{name} mid 10k",
                      f"cload{name} out{name} 0 10p"]
            probes.append(name)

    # the references from nets, each a copy of XRS held at the voltage of its top node
    for cell in range(cells):
        lines += [f"ereference{cell} reference{cell} 0 xbias{cell}.source 0 1",
                  f"vreference{cell} reference{cell} reference{cell}_body 0",
                  f"xreference{cell} reference{cell}_body 0 0 sky130_fd_pr__res_high_po w=1.41 l=107"]
    lines += ["", ".control", "op"]
    for cell in range(cells):
        lines.append(f"let ib{cell}_ua = 2 * i(vreference{cell}) * 1e6")
    lines.append("print " + " ".join(f"ib{cell}_ua" for cell in range(cells)))
    for name in probes:
        lines.append(f"let vos{name} = v(out{name}) - v(mid)")
    lines.append("print " + " ".join(f"vos{name}" for name in probes))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), probes


def simulate(folder, seed=SEED):
    text, probes = deck()
    header = Path(folder) / "header_mismatch.spice"
    header.write_text(mismatch_header(Path(os.environ["SIGNOFF_HEADER"]).read_text(), seed))
    output = spice.simulate(folder, "mismatch", spice.render(text, header=header))
    for cell in range(BIAS_CELLS):
        if not spice.printed(output, f"ib{cell}_ua") >= 1:
            raise ModelError(f"bias cell {cell} of the mismatch run sits in its zero state")
    return np.array([spice.printed(output, f"vos{name}") for name in probes])


def input_offset(offsets, diff_gain=2.0, input_gain=5.0):
    """Systematic part and 3 sigma of the channel's offset at the INA input.

    vos_in = vos2 - vos1 - vos0 + (1 + diff_gain) / (input_gain diff_gain) vos3, the four draws independent.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2:
        raise ModelError("the offset needs two samples or more")
    share = (1 + diff_gain) / (input_gain * diff_gain)
    mean = float(np.mean(offsets))
    sigma = float(np.std(offsets, ddof=1))
    systematic = mean * (1 - 1 - 1 + share)
    sigma_in = sigma * np.sqrt(3 + share ** 2)
    return systematic, sigma_in
