import glob
import os
import re
import sys

from netlist import ROOT, read, subcircuits

sys.path.insert(0, ROOT)
from model import offset  # noqa: E402

REPLICA = re.compile(r"^x\S*reference\S* \S+ 0 0 (sky130_fd_pr__res_\S+) w=(\S+) l=(\S+)$", re.M | re.I)
SENSE = re.compile(r"^e\S*reference\S* \S+ 0 (\S+) 0 1$", re.M | re.I)


def bias_devices():
    _, body = subcircuits(read("cells/bias.spice"))["bias"]
    return {words[0]: words for words in (line.split() for line in body)}


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def deck_texts():
    paths = glob.glob(os.path.join(ROOT, "benches", "*.sp")) + glob.glob(os.path.join(ROOT, "benches", "*.spice"))
    paths.append(os.path.join(ROOT, "model", "decks", "opamp.sp"))
    texts = {os.path.relpath(path, ROOT): open(path).read() for path in paths}
    texts["model/offset.py deck"] = offset.deck()[0]
    return texts


def replica_decks():
    return {name: text for name, text in deck_texts().items() if SENSE.search(text)}


def test_every_replica_is_the_bias_cell_resistor():
    resistor = bias_devices()["xrs"]
    model = resistor[4]
    size = params(resistor)
    decks = replica_decks()
    assert {"benches/reference.spice", "benches/bias.sp", "benches/tail_margin.sp", "model/decks/opamp.sp",
            "model/offset.py deck"} <= set(decks)
    for name, text in decks.items():
        replicas = REPLICA.findall(text)
        assert replicas and len(replicas) == len(SENSE.findall(text)), name
        for found in replicas:
            assert found == (model, size["w"], size["l"]), name
        for net in SENSE.findall(text):
            assert net.lower().endswith("xbias.source") or re.fullmatch(r"xbias\d+\.source", net), name


def test_mirror_ratio_of_the_guard_is_the_cell_own():
    devices = bias_devices()
    output, diode = params(devices["xmout0"]), params(devices["xmp4"])
    assert output["l"] == diode["l"]
    ratio = float(output["w"]) / float(diode["w"])
    guard = open(os.path.join(ROOT, "benches", "guards.ngs")).read()
    assert re.search(r"^let guard_iref = (\S+) \* i\(vreference\)$", guard, re.M).group(1) == f"{ratio:g}"


def test_no_channel_deck_reads_a_bias_device():
    # the bias bench alone keeps its output devices' probes, and runs on the schematic only
    for name, text in deck_texts().items():
        if name == "benches/bias.sp":
            continue
        assert not re.search(r"@m\.\S*xbias", text, re.I), name


def test_decks_that_save_keep_the_reference():
    saving = {name: text for name, text in deck_texts().items()
              if re.search(r"^\.save ", text, re.M) and "guards.ngs" in text}
    assert "benches/startup.sp" in saving
    for name, text in saving.items():
        assert re.search(r"^\.save .*i\(vreference\)", text, re.M), name


def test_the_sensed_net_is_labelled_in_the_drawn_cell():
    text = open(os.path.join(ROOT, "layout", "bias.py")).read()
    probed = re.search(r"^PROBED = \(([^)]*)\)", text, re.M).group(1)
    labelled = re.findall(r'"(\w+)"', probed)
    for deck in replica_decks().values():
        for net in SENSE.findall(deck):
            assert net.split(".")[-1] in labelled
