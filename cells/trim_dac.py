"""Types out cells/trim_dac.spice, whose string and tree are too regular to write by hand."""
import pathlib
import sys

BITS = 7
TAPS = 2 ** BITS
RT_UNITS = 25

# DEVICES
SEGMENT = "sky130_fd_pr__res_high_po w=0.69 l=3.125"
RT_UNIT = "sky130_fd_pr__res_high_po w=0.69 l=105.05"
GATE_N = "sky130_fd_pr__nfet_01v8_lvt w=15 l=0.25 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16"
GATE_P = "sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16"
INV_N = "sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
INV_P = "sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
EN_N = "sky130_fd_pr__nfet_01v8 w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74"
EN_P = "sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9"
STRING_TOP_GATE = "EN_b"        # gate of the string's PMOS end


def drive(level):
    """The TRIM pin that switches a level of the tree; level 0 is next to the string."""
    return f"T{level}"


def node(level, index):
    """Tree node: level 0 are the string's taps, level BITS is the output of the tree."""
    if level == 0:
        return f"s{index}"
    if level == BITS:
        return "tap"
    return f"t{level}_{index}"


def inverters():
    lines = ["* GATE DRIVES", "* Each pin drives one side of its level directly and the other through its own inverter,",
             "* 0.5 um long to keep its leakage at ff and 125 C in the nanoamperes."]
    for bit in range(BITS - 1, -1, -1):
        lines.append(f"XMinv_n{bit} T{bit}_b T{bit} VSS VSS {INV_N}")
        lines.append(f"XMinv_p{bit} T{bit}_b T{bit} VDD VDD {INV_P}")
    lines.append("XMinv_nen EN_b EN VSS VSS " + INV_N)
    lines.append("XMinv_pen EN_b EN VDD VDD " + INV_P)
    return lines


def string():
    lines = ["", "* STRING",
             "* 128 segments of 2 kohm, 7 uA at 1.8 V. The middle tap is MID, so code 1000000 injects",
             "* nothing and the string's own supply ripple stays out of IIN at that code. The EN switches",
             "* are 0.35 um long, because at 0.15 um the PMOS leaked 1.8 uA with EN low at ff_hot and 125 C.",
             f"XMen_n s0 EN VSS VSS {EN_N} $ 0.2 kohm at ss_cold, a tenth of a segment",
             f"XMen_p s{TAPS} {STRING_TOP_GATE} VDD VDD {EN_P} $ about the NMOS end's resistance"]
    for segment in range(TAPS):
        top = "MID" if segment + 1 == TAPS // 2 else f"s{segment + 1}"
        bottom = "MID" if segment == TAPS // 2 else f"s{segment}"
        lines.append(f"XRs{segment} {bottom} {top} VSS {SEGMENT}")
    return lines


def tree():
    lines = ["", "* TREE",
             "* Seven transmission gates in series, each 0.8 kohm at ss, 1.62 V, -40 C with the tap",
             "* at mid-supply, so the tree stays under 1% of Rt. Both devices are longer than their minimum",
             "* because an open gate leaks into the selected path, and the string's resistance turns that",
             "* into a step error. An open lvt PMOS whose source sits near VDD leaked 0.24 uA at 0.35 um,",
             "* tt and 125 C, enough to make the transfer fall between codes 1011111 and 1100000. At 1 um it",
             "* leaks 45 nA at ff and 125 C, and a standard-Vt PMOS would leave a gap near 1 V at ss, -40 C."]
    for level in range(BITS):
        for index in range(TAPS >> (level + 1)):
            out = node(level + 1, index)
            for side in (0, 1):
                source = node(level, 2 * index + side)
                if source == f"s{TAPS // 2}":
                    source = "MID"
                on_n = drive(level) if side else drive(level) + "_b"
                on_p = drive(level) + "_b" if side else drive(level)
                name = f"{level}_{2 * index + side}"
                lines.append(f"XMn{name} {out} {on_n} {source} VSS {GATE_N}")
                lines.append(f"XMp{name} {out} {on_p} {source} VDD {GATE_P}")
    return lines


def output_resistor():
    lines = ["", "* RT",
             "* 25 units of 50 kohm, 1.25 Mohm, the same res_high_po as Rf so that Rf/Rt holds over",
             "* temperature and process. Split in units so that only half a unit's body sits on IIN."]
    for unit in range(RT_UNITS):
        start = "tap" if unit == 0 else f"rt{unit}"
        end = "OUT" if unit == RT_UNITS - 1 else f"rt{unit + 1}"
        lines.append(f"XRt{unit} {start} {end} VSS {RT_UNIT}")
    return lines


def dummies():
    return ["", "* ROW ENDS",
            "* A dummy unit at each end of the string's row and of Rt's, every terminal on VSS, so that the",
            "* end units see the same neighbours as the rest.",
            f"XRs_dummy_left VSS VSS VSS {SEGMENT}",
            f"XRs_dummy_right VSS VSS VSS {SEGMENT}",
            f"XRt_dummy_left VSS VSS VSS {RT_UNIT}",
            f"XRt_dummy_right VSS VSS VSS {RT_UNIT}"]


def netlist():
    pins = " ".join(f"T{bit}" for bit in range(BITS - 1, -1, -1))
    lines = ["* Typed out by cells/trim_dac.py. Edit the script and run it again, not this file.",
             f".subckt trim_dac VDD VSS EN {pins} MID OUT", ""]
    lines += inverters() + string() + tree() + output_resistor() + dummies()
    lines += ["", ".ends trim_dac", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).with_suffix(".spice")
    pathlib.Path(target).write_text(netlist())
