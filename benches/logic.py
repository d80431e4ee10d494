#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys

BENCH = "benches/trim_sar_tb.sv"
RTL = ["rtl/trim_sar.sv"]
WORK = "build/trim_sar/logic"
SYNTH_WORK = "build/trim_sar/synth"
CONFIG = "flow/trim_sar/config.mk"
NETLIST = "results/sky130hd/trim_sar/base/1_2_yosys.v"
FIGURES = ("cases", "failures")


class BenchError(Exception):
    pass


def parse(text):
    """The bench's cases and failures, each printed exactly once as 'name = integer'."""
    figures = {}
    for line in text.splitlines():
        name = line.split("=")[0].strip()
        if name not in FIGURES:
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\d+)\s*", line)
        if not match:
            raise BenchError(f"unreadable line: {line!r}")
        if name in figures:
            raise BenchError(f"{name} printed twice")
        figures[name] = int(match.group(2))
    for name in FIGURES:
        if name not in figures:
            raise BenchError(f"no '{name} = N' line")
    if figures["cases"] == 0:
        raise BenchError("the bench checked nothing")
    return figures


def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    files = [os.path.join(folder, name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    for path in files:
        if not os.path.isfile(path):
            raise BenchError(f"missing cell model {path}")
    return files


def run(label, sources, defines=()):
    os.makedirs(WORK, exist_ok=True)
    compiled = os.path.join(WORK, f"{label}.vvp")
    if os.path.exists(compiled):
        os.remove(compiled)
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"{label}: missing {path}")

    command = ["iverilog", "-g2012", *[f"-D{define}" for define in defines],
               "-o", compiled, BENCH, *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{label}: iverilog failed\n{result.stdout}{result.stderr}")

    result = subprocess.run(["vvp", "-n", compiled], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"{label}: {line}")
    if result.returncode != 0:
        raise BenchError(f"{label}: vvp exited with {result.returncode}\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    figures = parse(result.stdout)
    for name in FIGURES:
        print(f"{label}_{name} = {figures[name]}")
    return figures


def gate(label, netlist):
    return run(label, [netlist, *cell_models()], ["FUNCTIONAL", "UNIT_DELAY=#1"])


# The flow's own synthesis, in a work folder of this bench's, so that no other bench's results are read.
def synthesise():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BenchError("FLOW_HOME is not set")
    work = os.path.abspath(SYNTH_WORK)
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    with open(os.path.join(work, "make.log"), "w") as log:
        result = subprocess.run(
            ["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.abspath(CONFIG)}",
             f"WORK_HOME={work}", "NUM_CORES=1", "synth"],
            stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"synthesis failed, see {work}/make.log")
    return os.path.join(work, NETLIST)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim_sar testbench on the RTL and on gate-level netlists")
    parser.add_argument("--rtl", action="store_true", help="the RTL alone")
    parser.add_argument("--netlist", help="this gate-level netlist alone, in place of a fresh synthesis")
    parser.add_argument("--label", default="gate", help="prefix of the netlist's figures")
    args = parser.parse_args(argv)

    try:
        if args.netlist:
            gate(args.label, args.netlist)
            return 0
        run("rtl", RTL)
        if not args.rtl:
            gate(args.label, synthesise())
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
