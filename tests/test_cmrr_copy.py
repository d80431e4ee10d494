import collections

from netlist import flatten, read, shape, subcircuits

CELLS = ("cells/tia.spice", "cells/ina.spice", "cells/vmid.spice", "cells/channel.spice")


def channel_and_copy(bench_text=None):
    library = subcircuits(read(*CELLS))
    ports = library["channel"][0]
    channel = flatten(library, "channel", ports)

    library.update(subcircuits(bench_text if bench_text is not None else read("benches/cmrr.sp")))
    # the copy's INA inputs are bench ports; INP is where the channel has REF, and INM is cut from
    # TIA_OUT so that the bench drives it
    copy_ports = dict(zip(library["ina_bench"][0], library["ina_bench"][0]))
    copy_ports["inp"] = "ref"
    copy = flatten(library, "ina_bench", [copy_ports[port] for port in library["ina_bench"][0]])
    return channel, copy


def leaves(counter):
    return collections.Counter({key: count for key, count in shape(counter).items() if key[0] != "c"})


def capacitors(counter):
    return collections.Counter({key: count for key, count in shape(counter).items() if key[0] == "c"})


def rejoined(counter):
    # joining the cut gives the channel's wiring back
    return collections.Counter({(key[0], tuple("tia_out" if net == "inm" else net for net in key[1]))
                                + tuple(key[2:]): count for key, count in counter.items()})


def test_cmrr_copy_has_the_channel_leaves():
    channel, copy = channel_and_copy()
    assert leaves(rejoined(copy)) == leaves(channel)


def test_cmrr_copy_cuts_only_the_ina_input():
    channel, copy = channel_and_copy()
    cut = [key for key in leaves(copy) if "inm" in key[1]]
    assert cut == [("opamp", ("vdd", "vss", "inm", "g1", "o1", "ib1"))]


def test_cmrr_copy_has_the_channel_wire_loads():
    channel, copy = channel_and_copy()
    assert capacitors(rejoined(copy)) == capacitors(channel)


def test_cmrr_copy_check_catches_a_swapped_bias_line():
    text = read("benches/cmrr.sp").replace("IB1 IB2 IB3 ina", "IB2 IB1 IB3 ina")
    assert text != read("benches/cmrr.sp")
    channel, copy = channel_and_copy(text)
    assert leaves(rejoined(copy)) != leaves(channel)
