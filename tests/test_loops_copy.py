from netlist import flatten, read, shape, subcircuits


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

    assert shape(copy) == shape(channel)
    assert len(probes) == 5
