"""Input-referred offset of the comparator from the ramp of the offset bench."""

import os
import sys
from pathlib import Path

import numpy as np

from runsar import measure, rawfile

# CMP is read this long before the next LATCH edge, after the SR latch has settled
SETTLE = 1e-9


def trip(vectors):
    """Differential input at which the comparator's decision changes, in volts."""
    t = vectors["time"]
    latch = vectors["v(latch)"]
    level = float(np.median(vectors["v(vdda)"])) / 2

    edges = measure.crossings(t, latch, level, "rise")
    if edges.size < 3:
        raise measure.MeasureError(f"only {edges.size} LATCH edges")
    vin = measure.sample_at(t, vectors["v(inp)"] - vectors["v(inn)"], edges)
    reads = np.append(edges[1:] - SETTLE, t[-1])
    bits = (measure.sample_at(t, vectors["v(cmp)"], reads) > level).astype(int)
    return measure.trip_point(vin, bits)


def main():
    raw = Path(os.environ.get("SIGNOFF_DIR", ".")) / "offset.raw"
    try:
        offset = trip(rawfile.read_raw(raw))
    except (rawfile.RawFileError, measure.MeasureError, KeyError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
