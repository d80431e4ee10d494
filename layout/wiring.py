import os
import sys

from merge_fingers import number

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = os.path.join(ROOT, "build", "extracted", "{}.spice")

# The pins that each measured net meets in the leaves. What the leaves' own extractions put on
# those pins is taken off the channel's figure, which leaves the top cell's straps and what they
# couple to.
PINS = {
    "IIN": [("opamp", "INN"), ("tia_fb", "IN"), ("trim_dac", "OUT")],
    "TIA_OUT": [("opamp", "OUT"), ("opamp", "INP"), ("tia_fb", "OUT"), ("pulldown", "TIA_OUT")],
    "REF": [("opamp", "INP")],
    "OUT": [("opamp", "OUT"), ("ina_res", "OUT"), ("pulldown", "OUT"), ("cal_cmp", "IN")],
}


def value(text):
    """Farads from a SPICE value, with or without the unit (5f, 5fF, 1.2p, 2.5e-14)."""
    text = text.lower()
    if len(text) > 1 and text[-1] == "f" and text[-2] in "tgkmunpf":
        text = text[:-1]
    return number(text)


def capacitors(path):
    """Every C element of a netlist as (node, node, farads). Continuation lines are refused."""
    found = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0][0] in "*.":
                continue
            if words[0][0] == "+":
                raise ValueError(f"{path}: a continued line, which this reader does not join: {line.strip()}")
            if words[0][0] in "Cc":
                if len(words) < 4:
                    raise ValueError(f"{path}: a capacitor without a value: {line.strip()}")
                found.append((words[1], words[2], value(words[3])))
    if not found:
        raise ValueError(f"{path}: no capacitor")
    return found


def on_net(elements, net):
    """Farads from a net to every other node, each capacitor once. Extraction writes the
    channel's inner nets in lower case, so names are compared without case."""
    key = net.lower()
    touching = [(a.lower(), b.lower(), farads) for a, b, farads in elements if key in (a.lower(), b.lower())]
    if not touching:
        raise ValueError(f"no capacitor on {net}")
    return sum(farads for a, b, farads in touching if a != b)


def figures(channel, leaves):
    """The top cell's wiring on each measured net, in fF, and the INA inputs' difference."""
    found = {}
    for net, pins in PINS.items():
        total = on_net(channel, net)
        for leaf, port in pins:
            total -= on_net(leaves[leaf], port)
        found[net] = total * 1e15
    found["ina_pair_difference"] = abs(found["TIA_OUT"] - found["REF"])
    return found


def main(netlist=None):
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("usage: wiring.py CHANNEL_NETLIST (or SIGNOFF_NETLIST set)")
    leaves = {leaf: capacitors(LEAVES.format(leaf)) for leaf in {leaf for pins in PINS.values() for leaf, _ in pins}}
    found = figures(capacitors(netlist), leaves)
    for net, femtofarads in found.items():
        print(f"{net.lower()}_wiring_ff = {femtofarads:.2f}" if net in PINS else f"{net}_ff = {femtofarads:.2f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
