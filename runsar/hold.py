"""Top-plate drift of the MSB trial of a full-scale input over a search."""

import sys

import numpy as np

from runsar import frames
from runsar.measure import MeasureError, crossings, sample_at

FRAMES = 2

# the plates are read where the MSB decision would fall, and just before
# the drivers let go
FIRST_READ = frames.PERIOD / 2
LAST_READ = 0.5e-9


def figures(vectors):
    _, analog = frames.levels()
    step = frames.lsb()
    t = vectors["time"]
    vcm = float(np.median(vectors["v(vcm)"]))

    held = frames.sampling_instants(vectors, analog)
    if len(held) != FRAMES:
        raise MeasureError(f"{len(held)} sampling instants, expected {FRAMES}")
    drive_on = crossings(t, vectors["v(xcore.drive)"], analog, "rise")
    drive_off = crossings(t, vectors["v(xcore.drive)"], analog, "fall")
    track_off = crossings(t, vectors["v(xcore.trackb)"], analog, "rise")
    gate_off = crossings(t, vectors["v(xcore.gt)"], vcm, "fall")

    difference = vectors["v(xcore.topp)"] - vectors["v(xcore.topn)"]
    vin = vectors["v(vinp_source)"] - vectors["v(vinn_source)"]
    result = {}
    drifts = []
    releases = []
    for index, instant in enumerate(held):
        first = instant + FIRST_READ
        on = drive_on[(drive_on > instant) & (drive_on < first)]
        off = drive_off[drive_off > first]
        if on.size != 1 or off.size == 0:
            raise MeasureError(f"frame {index}: the MSB trial is not driven from {1e9 * first:.1f} ns on")
        last = off[0] - LAST_READ
        if last - instant < 7 * frames.PERIOD:
            raise MeasureError(f"frame {index}: held only {1e9 * (last - instant):.0f} ns")

        # plate gain from the settled trial, with the DAC at mid-scale
        held_input = sample_at(t, vin, instant)
        if abs(held_input) < 120 * step:
            raise MeasureError(f"frame {index}: input {1e3 * held_input:.1f} mV is not full scale")
        start, stop = sample_at(t, difference, [first, last])
        gain = -start / held_input
        if not 0.5 < gain < 1.0:
            raise MeasureError(f"frame {index}: plate gain {gain:.3f} is not that of an MSB trial")

        # positive when the plates' difference shrinks, which reads toward mid-scale
        drift = (abs(start) - abs(stop)) / (gain * step)
        name = "high" if held_input > 0 else "low"
        result[f"hold_drift_{name}_lsb"] = drift
        result[f"plate_gain_{name}"] = gain
        drifts.append(abs(drift))

        # the top switches are off once their gate is below VCM, and must be
        # off before the bottom plates let go
        gate = gate_off[(gate_off > instant - frames.PERIOD) & (gate_off < on[0])]
        track = track_off[(track_off > instant - frames.PERIOD) & (track_off < on[0])]
        if gate.size != 1 or track.size != 1:
            raise MeasureError(f"frame {index}: {gate.size} top-gate falls and {track.size} TRACKB rises")
        releases.append(track[0] - gate[0])

    if set(result) != {"hold_drift_high_lsb", "hold_drift_low_lsb", "plate_gain_high", "plate_gain_low"}:
        raise MeasureError("the frames do not hold one input of each polarity")
    result["hold_drift_lsb"] = max(drifts)
    result["top_release_ns"] = 1e9 * min(releases)

    inside = (t > held[0]) & (t < t[-1])
    result["hold_top_max_v"] = float(np.max(np.maximum(vectors["v(xcore.topp)"], vectors["v(xcore.topn)"])[inside]))
    return result


def main():
    return frames.post("hold", figures)


if __name__ == "__main__":
    sys.exit(main())
