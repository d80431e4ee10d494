import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read(name):
    with open(os.path.join(ROOT, name)) as handle:
        return handle.read()


def body(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s.*?\n(.*?)^\.ends", text, re.M | re.S | re.I)
    assert match, f"no subcircuit {cell}"
    return [line.split("$")[0].split() for line in match.group(1).splitlines()
            if line.strip() and not line.startswith("*")]


def foreach(deck, variable):
    match = re.search(rf"^\s*foreach\s+{variable}\s+(.*)$", deck, re.M)
    assert match, f"no foreach over {variable}"
    return match.group(1).split()


def test_margins_bench_lists_every_mosfet_of_the_op_amp():
    mosfets = [f"{words[0].lower()}.m{words[5].lower()}" for words in body(read("cells/opamp.spice"), "opamp")
               if words[0].lower().startswith("x") and "fet" in words[5].lower()]
    assert len(mosfets) > 15
    assert sorted(foreach(read("benches/margins.sp"), "dev")) == sorted(mosfets)


def test_margins_bench_visits_every_op_amp_of_the_channel():
    cells = {name: read(f"cells/{name}.spice") for name in ("channel", "tia", "ina", "vmid")}
    paths = []
    for words in body(cells["channel"], "channel"):
        if words[0].lower().startswith("x") and words[-1] in ("tia", "ina", "vmid"):
            for inner in body(cells[words[-1]], words[-1]):
                if inner[-1] == "opamp":
                    paths.append(f"{words[0].lower()}.{inner[0].lower()}")
    assert len(paths) == 5
    assert sorted(foreach(read("benches/margins.sp"), "amp")) == sorted(paths)
