import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402  the benches' readers, so that model and transistors are read alike

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such vector|is not available or has zero length|Undefined parameter|Unable to open|"
                   r"measure.*failed!",
                   re.MULTILINE)


class ModelError(Exception):
    pass


def run_folder():
    """The bench's own folder and the two files that signoff writes there."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set: the model runs as a signoff command bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in names[1:]:
        if not Path(os.environ[name]).is_file():
            raise ModelError(f"{name} names a file that is not there: {os.environ[name]}")
    return folder


def render(text, header=None):
    """A deck with the run's header, netlist and the project's root filled in."""
    return (text.replace("$SIGNOFF_HEADER", str(header or os.environ["SIGNOFF_HEADER"]))
                .replace("$SIGNOFF_NETLIST", os.environ["SIGNOFF_NETLIST"])
                .replace("$ROOT", str(ROOT)))


def simulate(folder, name, text):
    """Write NAME.sp into folder, run ngspice on it there and fail on any error in its log."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    # ngspice looks for .spiceinit beside the deck first, and signoff's start-up file must win
    if (Path(folder) / ".spiceinit").exists():
        raise ModelError(f"a .spiceinit in {folder} would replace signoff's start-up file")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    found = ERROR.search(output)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise ModelError(f"{name}: ngspice failed ({reason}), see {log}")
    return output


def block(folder, name):
    """Run one of the model's block decks from model/decks."""
    return simulate(folder, name, render((DECKS / f"{name}.sp").read_text()))


def table(folder, filename):
    try:
        return measure.read_table(str(Path(folder) / filename))
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def column(data, name):
    try:
        return measure.column(data, name)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def printed(output, name):
    """A value that a deck printed as 'name = number'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    if not found:
        raise ModelError(f"the deck printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise ModelError(f"{name} = {found[-1]} is not a number") from None
