"""ngspice runs for the command benches, on decks with the controller co-simulated."""

import os
import re
import subprocess
from pathlib import Path

from runsar.measure import MeasureError
from runsar.rawfile import read_raw

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "runsar_sar.vvp"
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I | re.M)


def inline(text):
    """Write out $ROOT includes, and point d_cosim at a copy of the logic in the run folder.

    ngspice lowers the case of d_cosim's path, so the logic is linked into
    each run folder under a lower-case name.
    """
    def include(match):
        return inline((ROOT / match.group(1)).read_text())

    text = re.sub(r"^\.include \$ROOT/(\S+)\s*$", include, text, flags=re.M)
    return text.replace("$ROOT/build/rtl/runsar_sar.vvp", "runsar_sar.vvp")


def run_ngspice(folder, text):
    """Simulate a deck in folder, and return what ngspice printed.

    ngspice's notes go to stderr and would split printed lines, so they
    are kept apart in run.err. Both are searched for errors.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    link = folder / "runsar_sar.vvp"
    if not link.exists():
        link.symlink_to(VVP)
    # No time-out here: the bench's minutes in the sign-off configuration bound
    # the whole command, and a 1200 s one here stopped extracted-core convert
    # decks that ran 1180 to 1200 s on a machine running eight at once.
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=notes,
                                stdin=subprocess.DEVNULL)
    output = (folder / "run.log").read_text()
    if status.returncode != 0 or ERROR.search(output + (folder / "run.err").read_text()):
        raise MeasureError(f"ngspice failed in {folder}")
    return output


def simulate(folder, text, raw):
    run_ngspice(folder, text)
    return read_raw(folder / raw)


def setting():
    """Run folder, corner header and netlist from signoff, and a built controller."""
    if not VVP.exists():
        raise MeasureError(f"{VVP} is missing; build it with make rtl")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
