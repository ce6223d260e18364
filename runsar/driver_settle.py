"""Plate settling of the reference drivers after each code edge."""

import sys

import numpy as np

from runsar import frames
from runsar.measure import MeasureError, crossings

BAND = 1e-3           # the plate has settled once it stays this close to its final level
FINAL = 0.5e-9        # the final level is the mean over the last part of each window
# A window ends this long before the next code edge, whose first 25 ps already
# kick the small plates by a few tenths of a millivolt.
MARGIN = 0.1e-9
PLATES = [f"bot{side}{bit}" for side in "pn" for bit in "76543210d"]


def expected_high(plate, code_high):
    """Whether the code puts the plate on VREF: P bits take the code, N bits its
    complement, the P dummy sits on VSS and the N dummy on VREF."""
    if plate.endswith("d"):
        return plate == "botnd"
    return code_high == plate.startswith("botp")


def settle_time(t, v, start, stop):
    """Time from start until v stays within BAND of its level at stop, and that level."""
    window = (t >= start) & (t <= stop)
    tw, vw = t[window], v[window]
    final = float(np.mean(vw[tw >= stop - FINAL]))
    if np.max(np.abs(vw[tw >= stop - 4 * FINAL] - final)) > BAND / 2:
        raise MeasureError(f"still moving {1e9 * (stop - start):.1f} ns after the edge")
    outside = np.nonzero(np.abs(vw - final) > BAND)[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    edge = crossings(tw[last:], np.abs(vw[last:] - final), BAND)
    return (edge[0] if edge.size else tw[last]) - start, final


def transition_time(t, v, start, stop, initial, final):
    """10 to 90 % time of the step from initial to final after start."""
    window = (t >= start) & (t <= stop)
    tw, vw = t[window], v[window]
    ten = crossings(tw, vw, initial + 0.1 * (final - initial))
    ninety = crossings(tw, vw, initial + 0.9 * (final - initial))
    if ten.size == 0 or ninety.size == 0:
        raise MeasureError("the step does not cross its 10 and 90 % levels")
    return ninety[0] - ten[0]


def figures(vectors):
    t = vectors["time"]
    code = vectors["v(code_src)"]
    edges = crossings(t, code, float(np.max(code)) / 2)
    if edges.size != 2:
        raise MeasureError(f"{edges.size} code edges, expected 2")
    windows = [(edges[0], edges[1] - MARGIN), (edges[1], t[-1])]

    vref = float(np.mean(vectors["v(vref)"][t >= t[-1] - FINAL]))

    settle, transitions, level_error = {}, {}, 0.0
    for plate in PLATES:
        v = vectors[f"v({plate})"]
        initial = float(np.interp(windows[0][0], t, v))
        for (start, stop), code_high in zip(windows, (True, False)):
            time, final = settle_time(t, v, start, stop)
            target = vref if expected_high(plate, code_high) else 0.0
            level_error = max(level_error, abs(final - target))
            settle[plate] = max(settle.get(plate, 0.0), time)
            stepped = abs(final - initial) > 0.5
            if stepped != (not plate.endswith("d")):
                raise MeasureError(f"{plate} moved {final - initial:+.3f} V at the edge at {1e9 * start:.2f} ns")
            if stepped:
                time = transition_time(t, v, start, stop, initial, final)
                transitions[plate] = max(transitions.get(plate, 0.0), time)
            initial = final

    return {
        "settle_ns": 1e9 * max(settle.values()),
        "settle_msb_p_ns": 1e9 * settle["botp7"],
        "settle_msb_n_ns": 1e9 * settle["botn7"],
        "transition_ratio": max(transitions.values()) / min(transitions.values()),
        "level_error_v": level_error,
    }


def main():
    return frames.post("driver_settle", figures)


if __name__ == "__main__":
    sys.exit(main())
