import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = os.path.join(ROOT, "cells", "trim_dac.py")
COMMITTED = os.path.join(ROOT, "cells", "trim_dac.spice")


def test_committed_dac_netlist_is_what_its_generator_types(tmp_path):
    typed = tmp_path / "trim_dac.spice"
    subprocess.run([sys.executable, GENERATOR, str(typed)], check=True)
    with open(COMMITTED) as committed:
        assert typed.read_text() == committed.read()
