import collections
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = {"opamp", "bias", "tia_fb", "ina_res", "vmid_div"}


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


def read(*names):
    return "\n".join(open(os.path.join(ROOT, name)).read() for name in names)


def test_loops_copy_matches_the_channel():
    library = subcircuits(read("cells/tia.spice", "cells/ina.spice", "cells/vmid.spice", "cells/channel.spice"))
    ports = library["channel"][0]
    channel = flatten(library, "channel", ports)

    loops = subcircuits(read("benches/loops.sp"))
    copy_ports, body = loops["channel_loops"]
    # each probe's driver node is its load net once the zero-volt source is shorted
    probes = {}
    for line in body:
        words = line.split()
        if words[0].startswith("vp_"):
            probes[words[2]] = words[1]
    body = [line for line in body if not line.split()[0].startswith(("vp_", "ip_"))]
    body = [" ".join(probes.get(word, word) for word in line.split()) for line in body]
    copy = flatten({"channel_loops": (copy_ports, body)}, "channel_loops", ports)

    def shape(counter):
        # instance names differ between the two; compare leaves by cell and nets with prefixes dropped
        return collections.Counter(
            (key[0], tuple(net.split(".")[-1] for net in key[1])) + tuple(key[2:])
            for key in counter.elements())

    assert shape(copy) == shape(channel)
    assert len(probes) == 5
