import collections
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = {"opamp", "bias", "tia_fb", "ina_res", "vmid_div", "trim_dac", "pulldown", "cal_cmp"}


def subcircuits(text):
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I):
        lines = [line.split("$")[0].strip() for line in match.group(3).splitlines()]
        found[match.group(1).lower()] = (match.group(2).lower().split(),
                                         [line.lower() for line in lines if line and not line.startswith("*")])
    return found


def flatten(library, name, nets, prefix=""):
    """Leaf instances and capacitors of a subcircuit as (kind, nets) with nets named from the top."""
    ports, body = library[name]
    mapping = dict(zip(ports, nets))
    result = collections.Counter()
    for line in body:
        words = line.split()
        if words[0].startswith("x"):
            cell = words[-1]
            inner = [mapping.get(net, prefix + net) for net in words[1:-1]]
            if cell in LEAVES:
                result[(cell, tuple(inner))] += 1
            else:
                result += flatten(library, cell, inner, prefix + words[0] + ".")
        elif words[0].startswith("c"):
            result[("c", tuple(mapping.get(net, prefix + net) for net in words[1:3]), words[3])] += 1
    return result


def shape(counter):
    """Leaves by cell and nets with instance prefixes dropped, since instance names differ between copies."""
    return collections.Counter(
        (key[0], tuple(net.split(".")[-1] for net in key[1])) + tuple(key[2:])
        for key in counter.elements())


def read(*names):
    return "\n".join(open(os.path.join(ROOT, name)).read() for name in names)
