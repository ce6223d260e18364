"""Icarus builds and runs of the controller's own testbenches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "runsar_sar.sv"
TIMEOUT_S = 300


class BenchError(Exception):
    pass


def run_folder(name):
    """The signoff run folder, or build/NAME when run by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def build(top, sources, folder):
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / f"{top}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed on {top}:\n{result.stderr.strip()}")
    return image


def simulate(image, arguments, folder):
    command = ["vvp", "-N", str(image)] + list(arguments)
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=TIMEOUT_S)
    (folder / f"{image.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {image.name}:\n{result.stderr.strip()}")
    return result.stdout


def summary(text, tag, names):
    """The integers on the bench's one line "TAG name=value ...".

    Missing, repeated or garbled lines raise, so that a bench which stopped
    early never reads as clean.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip().split(" ", 1)[0] == tag]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} summary lines starting with {tag!r}, expected one")

    pairs = lines[0].split()[1:]
    values = {}
    for pair in pairs:
        match = re.fullmatch(r"([a-z_]+)=(\d+)", pair)
        if not match or match.group(1) in values:
            raise BenchError(f"garbled summary line: {lines[0]!r}")
        values[match.group(1)] = int(match.group(2))
    if sorted(values) != sorted(names):
        raise BenchError(f"summary line {lines[0]!r} does not hold exactly {', '.join(names)}")
    return values
