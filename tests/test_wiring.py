import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import wiring  # noqa: E402

CHANNEL = """* channel, extracted by the project
.subckt channel IIN REF OUT VSS
X0 a b c VSS sky130_fd_pr__nfet_01v8 w=1 l=1
C0 IIN VSS 30f
C1 IIN OUT 2e-15
C2 TIA_OUT VSS 50f
C3 REF VSS 38f
C4 OUT VSS 100f
C5 IIN IIN 7f
.ends
"""

# Each leaf puts 4 fF on each pin that the table names.
LEAF = """* leaf, extracted by Magic
C0 INN VSS 4f
C1 INP VSS 4f
C2 OUT VSS 4f
C3 IN VSS 4f
C4 TIA_OUT VSS 4f
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def leaves(tmp_path):
    found = wiring.capacitors(write(tmp_path, "leaf.spice", LEAF))
    return {leaf: found for leaf in ("opamp", "tia_fb", "trim_dac", "pulldown", "ina_res", "cal_cmp")}


def test_a_net_counts_every_capacitor_on_it_once_and_no_self_loop(tmp_path):
    found = wiring.capacitors(write(tmp_path, "channel.spice", CHANNEL))
    assert wiring.on_net(found, "IIN") == pytest.approx(32e-15)
    assert wiring.on_net(found, "OUT") == pytest.approx(102e-15)


def test_leaves_own_share_is_taken_off(tmp_path):
    channel = wiring.capacitors(write(tmp_path, "channel.spice", CHANNEL))
    found = wiring.figures(channel, leaves(tmp_path))
    assert found["IIN"] == pytest.approx(32 - 3 * 4)
    assert found["TIA_OUT"] == pytest.approx(50 - 4 * 4)
    assert found["REF"] == pytest.approx(38 - 4)
    assert found["OUT"] == pytest.approx(102 - 4 * 4)


@pytest.mark.parametrize("tia, ref", [(50, 38), (30, 58)])
def test_the_pair_difference_is_a_size_in_either_order(tmp_path, tia, ref):
    text = CHANNEL.replace("C2 TIA_OUT VSS 50f", f"C2 TIA_OUT VSS {tia}f").replace("C3 REF VSS 38f", f"C3 REF VSS {ref}f")
    found = wiring.figures(wiring.capacitors(write(tmp_path, "channel.spice", text)), leaves(tmp_path))
    assert found["ina_pair_difference"] == pytest.approx(abs((tia - 16) - (ref - 4)))


def test_units_are_read_with_their_prefixes():
    assert wiring.value("2.5e-14") == pytest.approx(25e-15)
    assert wiring.value("1.2p") == pytest.approx(1.2e-12)
    assert wiring.value("5fF") == pytest.approx(5e-15)


def test_a_missing_net_fails(tmp_path):
    channel = wiring.capacitors(write(tmp_path, "channel.spice", CHANNEL.replace("REF VSS", "RFE VSS")))
    with pytest.raises(ValueError, match="REF"):
        wiring.figures(channel, leaves(tmp_path))


@pytest.mark.parametrize("line", ["C9 IIN VSS", "C9 IIN VSS lots", "+ 3f"])
def test_a_garbled_line_fails(tmp_path, line):
    with pytest.raises(ValueError):
        wiring.capacitors(write(tmp_path, "channel.spice", CHANNEL.replace(".ends", line + "\n.ends")))


def test_an_empty_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no capacitor"):
        wiring.capacitors(write(tmp_path, "channel.spice", "* nothing\n"))


def test_inner_nets_written_in_lower_case_are_found(tmp_path):
    text = CHANNEL.replace("C2 TIA_OUT VSS 50f", "C2 tia_out VSS 50f")
    found = wiring.figures(wiring.capacitors(write(tmp_path, "channel.spice", text)), leaves(tmp_path))
    assert found["TIA_OUT"] == pytest.approx(50 - 4 * 4)
