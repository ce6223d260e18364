"""Test-mode trip point at code 128 against the normal 127/128 transition.

Each mode is bisected over short whole-core runs. A run holds one DC input
for two frames from power-down release, and only the second frame is judged,
so the SR latch enters the judged decision holding a real earlier one.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from runsar import frames
from runsar.measure import Bisection, MeasureError, sample_at
from runsar.rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "testmode.sp"
VVP = ROOT / "build" / "rtl" / "runsar_sar.vvp"
WINDOW_LSB = 2.0
RESOLUTION_LSB = 0.05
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


PARAMS = ".param vin=0 tm=0 code=128"


def deck(header, netlist, vin, test_mode):
    body = inline(TEMPLATE.read_text())
    title, rest = body.split("\n", 1)
    if PARAMS not in rest:
        raise MeasureError(f"{TEMPLATE} has no line {PARAMS!r} to set the input and mode")
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        rest.replace(PARAMS, f".param vin={vin:.9e} tm={int(test_mode)} code=128"),
    ])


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
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=notes,
                                stdin=subprocess.DEVNULL, timeout=1200)
    output = (folder / "run.log").read_text()
    if status.returncode != 0 or ERROR.search(output + (folder / "run.err").read_text()):
        raise MeasureError(f"ngspice failed in {folder}")
    return output


def simulate(folder, text, raw="testmode.raw"):
    run_ngspice(folder, text)
    return read_raw(folder / raw)


# The judged decision is read 1.5 periods after the second sampling instant,
# after the c4 edge: CMP holds the test comparison, and DAC7 holds the MSB
# that a normal frame registered there, which decides between 127 and 128.
READ = 1.5


def decision(vectors, test_mode):
    """True when the second frame found the input above the code-128 level."""
    logic, analog = frames.levels()
    held = frames.sampling_instants(vectors, analog)
    if len(held) < 2:
        raise MeasureError(f"{len(held)} sampling instants, expected two frames")
    judged = vectors["v(cmp)"] if test_mode else vectors["v(dac7)"]
    return sample_at(vectors["time"], judged, held[1] + READ * frames.PERIOD) > logic


def search(run_dir, header, netlist, test_mode):
    step = frames.lsb()
    name = "test" if test_mode else "normal"

    def judge(label, vin):
        vectors = simulate(run_dir / name / label, deck(header, netlist, vin, test_mode))
        return decision(vectors, test_mode)

    # both ends at once, then one point at a time
    bisection = Bisection(-WINDOW_LSB * step, WINDOW_LSB * step, RESOLUTION_LSB * step)
    with ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.map(judge, ["low", "high"], [bisection.low, bisection.high])
    bisection.check_ends(low, high)
    while not bisection.done:
        bisection.update(judge(f"step{bisection.steps}", bisection.point))
    return bisection.trip


def setting():
    """Run folder, corner header and netlist from signoff, and a built controller."""
    if not VVP.exists():
        raise MeasureError(f"{VVP} is missing; build it with make rtl")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def main():
    try:
        run_dir, header, netlist = setting()
        with ThreadPoolExecutor(max_workers=2) as pool:
            normal, test = pool.map(lambda mode: search(run_dir, header, netlist, mode), [False, True])
    except (KeyError, MeasureError, RawFileError, OSError, subprocess.SubprocessError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1
    print(f"trip_normal_mv = {1e3 * normal:.4f}")
    print(f"trip_test_mv = {1e3 * test:.4f}")
    print(f"trip_error_lsb = {abs(test - normal) / frames.lsb():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
