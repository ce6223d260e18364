"""Supply current, gate drive and release of the two bootstraps."""

import sys

import numpy as np

from runsar import frames
from runsar.measure import MeasureError, crossings, sample_at

FRAMES = 3

# gate drive is read this long before each sampling instant, while the
# boosted gates still sit on their inputs
BEFORE = 1e-9


def figures(vectors):
    logic, analog = frames.levels()
    t = vectors["time"]
    current = -vectors["i(vboot)"]

    releases = crossings(t, vectors["v(pd)"], logic, "fall")
    if len(releases) != 1:
        raise MeasureError(f"{len(releases)} PD releases, expected one")
    release = releases[0]

    held = frames.sampling_instants(vectors, analog, after=release)
    if len(held) != FRAMES + 1:
        raise MeasureError(f"{len(held)} sampling instants after release, expected {FRAMES + 1}")

    result = {}
    result["bootstrap_current_ua"] = 1e6 * frames.average(t, current, held[0], held[-1])

    # Whole clock periods, so the clock's coupled charge averages out
    stop = release - 10e-9
    result["bootstrap_powerdown_ua"] = 1e6 * frames.average(t, current, stop - 9 * frames.PERIOD, stop)

    drive = []
    for side in "pn":
        gate = sample_at(t, vectors[f"v(xcore.gb{side})"] - vectors[f"v(vin{side})"], held - BEFORE)
        drive.append(np.min(gate))
    result["boost_vgs_v"] = float(min(drive))
    result["boost_release_ns"] = 1e9 * frames.boost_release(vectors, held, analog)
    return result


def main():
    return frames.post("bootstrap", figures)


if __name__ == "__main__":
    sys.exit(main())
