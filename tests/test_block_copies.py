import pytest

from netlist import read, subcircuits

# Each block bench holds part of the channel's top level. Its instances of the wiring cells must
# be the channel's own, but for the nets that the bench names on purpose: a bias output that feeds
# a block not present goes to VSS, and the INA's inputs are cut from TIA_OUT and REF.
BLOCKS = {
    "benches/tia.sp": ("tia_block", {}),
    "benches/ina.sp": ("ina_block", {"inm": "tia_out", "inp": "ref"}),
    "benches/vmid.sp": ("vmid_block", {}),
}


def instances(body):
    return {words[-1]: words[1:-1] for words in (line.split() for line in body) if words[0].startswith("x")}


def differences(text, name, cuts):
    """Cells of the block wired otherwise than in the channel."""
    channel = instances(subcircuits(read("cells/channel.spice"))["channel"][1])
    block = instances(subcircuits(text)[name][1])
    shared = set(block) & {"tia", "ina", "vmid", "bias"}
    assert {"bias", "vmid"} <= shared
    found = []
    for cell in sorted(shared):
        nets = [cuts.get(net, net) for net in block[cell]]
        if any(mine != theirs for mine, theirs in zip(nets, channel[cell])
               if not (cell == "bias" and mine == "vss")):
            found.append(cell)
    return found


@pytest.mark.parametrize("bench", sorted(BLOCKS))
def test_block_bench_wires_its_cells_as_the_channel(bench):
    assert differences(read(bench), *BLOCKS[bench]) == []


def test_block_check_catches_a_swapped_bias_line():
    text = read("benches/ina.sp").replace("IB1 IB2 IB3 ina", "IB2 IB1 IB3 ina")
    assert differences(text, *BLOCKS["benches/ina.sp"]) == ["ina"]


def test_block_check_catches_the_tia_on_another_bias_line():
    text = read("benches/tia.sp").replace("xtia VDD VSS IIN VMID TIA_OUT IB0 tia", "xtia VDD VSS IIN VMID TIA_OUT IB1 tia")
    assert differences(text, *BLOCKS["benches/tia.sp"]) == ["tia"]
