"""Input-referred offset of the comparator from the trip-point search of the offset bench."""

import math
import os
import re
import sys
from pathlib import Path

from runsar import frames, measure, trips

FIGURES = ("offset_span_mv", "offset_resolution_mv", "offset_steps")
FIGURE = re.compile(r"^(offset_\w+)\s*=\s*(\S+)\s*$", re.M)
STEP = re.compile(r"^search\b.*$", re.M)
RECORD = re.compile(r"search (\S+) level (\S+) earlier (\S+) judged (\S+)")

# CMP must sit this close to a rail, as a fraction of VDDA, to count as decided
MARGIN = 0.1

# ngspice's echo prints six significant digits, so a printed level can be off
# by this fraction of the range's half width
ROUNDING = 5e-6


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{what} is {value}")
    return value


def figures(text):
    """The search's own figures, each printed exactly once."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in FIGURES:
            if name in found:
                raise measure.MeasureError(f"{name} is printed twice")
            found[name] = number(value, name)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise measure.MeasureError(f"no {', '.join(missing)} in the log, the search did not finish")
    return found


def steps(text):
    """(level, earlier CMP, judged CMP) of each search step, in order."""
    records = []
    for line in STEP.findall(text):
        match = RECORD.fullmatch(line.strip())
        if not match:
            raise measure.MeasureError(f"garbled search record {line!r}")
        index, level, earlier, judged = match.groups()
        if number(index, "step number") != len(records) + 1:
            raise measure.MeasureError(f"search record {index} follows record {len(records)}")
        records.append((number(level, f"level of step {index}"),
                        number(earlier, f"earlier CMP of step {index}"),
                        number(judged, f"judged CMP of step {index}")))
    return records


def trip(text):
    """Differential input at which the judged decision changes, in volts, from the bench's log."""
    printed = figures(text)
    records = steps(text)
    if printed["offset_steps"] != len(records):
        raise measure.MeasureError(f"{len(records)} search records, "
                                   f"but the bench counted {printed['offset_steps']:g}")
    if not records:
        raise measure.MeasureError("the search made no step")

    vdd = frames.corner_value("VDD")
    half_span = printed["offset_span_mv"] * 1e-3 / 2
    levels, bits = [], []
    for index, (level, earlier, judged) in enumerate(records, 1):
        if abs(level) > half_span * (1 + ROUNDING):
            raise measure.MeasureError(f"step {index} at {level * 1e3:.4g} mV "
                                       f"is outside the range of ±{half_span * 1e3:g} mV")
        if earlier > MARGIN * vdd:
            raise measure.MeasureError(f"the decision before step {index} is not low "
                                       f"(CMP {earlier:.3g} V)")
        if MARGIN * vdd < judged < (1 - MARGIN) * vdd:
            raise measure.MeasureError(f"step {index} is undecided (CMP {judged:.3g} V)")
        levels.append(level)
        bits.append(int(judged > vdd / 2))
    resolution = printed["offset_resolution_mv"] * 1e-3
    return trips.search_trip(levels, bits, resolution + 2 * ROUNDING * half_span)


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        offset = trip(log.read_text())
    except OSError as error:
        print(f"offset: cannot read {log} ({error.strerror})", file=sys.stderr)
        return 1
    except measure.MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
