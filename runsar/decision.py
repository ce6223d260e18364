"""Decision time and regeneration operating point from the decision bench."""

import os
import sys
from pathlib import Path

import numpy as np

from runsar import measure, rawfile

# LATCH cycles in the deck: large negative, +1 mV, large positive, -1 mV
RISE_CYCLE = 1
FALL_CYCLE = 3
CYCLES = 4

# output differences read as a visible decision and as the onset of regeneration
SEPARATION = 0.05
ONSET = 1e-3

# eight decisions a 500 ns frame
DECISION_RATE = 16e6

# gate: drain node and threshold of the bench's replica of one input finger
DEVICES = {
    "inp": ("v(xdut.dp)", "v(@n.xreplicap.nsg13_lv_nmos[vth])"),
    "inn": ("v(xdut.dn)", "v(@n.xreplican.nsg13_lv_nmos[vth])"),
}


def onset(vectors, t, start, stop, separation):
    """First instant in [start, stop) with both input devices on and the
    outputs separation apart.

    Clock coupling can part the outputs by a millivolt before the tail
    falls, so the search starts once both input devices conduct.
    """
    tail = vectors["v(xdut.tail)"]
    overdrive = np.minimum(*(vectors[f"v({gate})"] - tail - vectors[threshold]
                             for gate, (_, threshold) in DEVICES.items()))
    on = np.flatnonzero((t >= start) & (t < stop) & (overdrive > 0))
    if on.size == 0:
        raise measure.MeasureError(f"input pair never on in [{start:g}, {stop:g})")

    difference = np.abs(vectors["v(xdut.outp)"] - vectors["v(xdut.outn)"])
    apart = np.flatnonzero((t >= t[on[0]]) & (t < stop) & (difference >= separation))
    if apart.size == 0:
        raise measure.MeasureError(f"outputs never {separation * 1e3:g} mV apart "
                                   f"in [{start:g}, {stop:g})")
    index = apart[0]
    if index == on[0] or difference[index - 1] >= separation:
        return t[index]
    return measure.crossings(t[index - 1:index + 1], difference[index - 1:index + 1], separation, "rise")[0]


def operating_point(vectors, t, start, stop, separation):
    """Larger V_DS/V_ov of the two input devices when the outputs first
    differ by separation in [start, stop) with both devices on."""
    instant = onset(vectors, t, start, stop, separation)

    def at(name):
        return measure.sample_at(t, vectors[name], instant)

    tail = at("v(xdut.tail)")
    ratios = []
    for gate, (drain, threshold) in DEVICES.items():
        overdrive = at(f"v({gate})") - tail - at(threshold)
        if overdrive <= 0:
            raise measure.MeasureError(f"input device on {gate} is off at {instant:g}")
        ratios.append((at(drain) - tail) / overdrive)
    return max(ratios)


def latch_edges(vectors):
    """Half the supply, and the rising LATCH crossings of it (at least CYCLES)."""
    level = float(np.median(vectors["v(vdda)"])) / 2
    edges = measure.crossings(vectors["time"], vectors["v(latch)"], level, "rise")
    if edges.size < CYCLES:
        raise measure.MeasureError(f"{edges.size} LATCH edges, {CYCLES} expected")
    return level, edges


def integration(vectors):
    """The +1 mV cycle's integration: time from LATCH to the onset of
    regeneration, and the tail and mean drain voltage of the input pair there."""
    t = vectors["time"]
    _, edges = latch_edges(vectors)
    start, stop = edges[RISE_CYCLE], edges[RISE_CYCLE + 1]
    instant = onset(vectors, t, start, stop, ONSET)
    drains = [measure.sample_at(t, vectors[drain], instant) for drain, _ in DEVICES.values()]
    return {
        "time": instant - start,
        "tail": measure.sample_at(t, vectors["v(xdut.tail)"], instant),
        "drain": float(np.mean(drains)),
    }


def figures(vectors):
    """Decision times of both polarities, the input pair's V_DS/V_ov, and
    the comparator's current."""
    t = vectors["time"]
    latch = vectors["v(latch)"]
    cmp = vectors["v(cmp)"]
    level, edges = latch_edges(vectors)
    bounds = list(edges[:CYCLES]) + [t[-1]]

    # each timed cycle must start from the opposite state and end in its own
    before_rise = measure.sample_at(t, cmp, bounds[RISE_CYCLE])
    before_fall = measure.sample_at(t, cmp, bounds[FALL_CYCLE])
    after_rise = measure.sample_at(t, cmp, bounds[RISE_CYCLE + 1])
    after_fall = measure.sample_at(t, cmp, bounds[FALL_CYCLE + 1])
    if not (before_rise < level < after_rise and after_fall < level < before_fall):
        raise measure.MeasureError(
            f"wrong decisions: CMP {before_rise:.3f}, {after_rise:.3f}, "
            f"{before_fall:.3f}, {after_fall:.3f} V at the cycle bounds")

    times = {}
    points = []
    for name, cycle in (("rise", RISE_CYCLE), ("fall", FALL_CYCLE)):
        start, stop = bounds[cycle], bounds[cycle + 1]
        times[name] = measure.decision_time(t, latch, cmp, level, level, start, stop)
        points.append((operating_point(vectors, t, start, stop, SEPARATION),
                       operating_point(vectors, t, start, stop, ONSET)))

    # the +1 mV cycle, evaluation and reset
    window = (t >= bounds[RISE_CYCLE]) & (t <= bounds[RISE_CYCLE + 1])
    charge = -np.trapezoid(vectors["i(vvdd)"][window], t[window])

    _, worst_time = measure.worst(times)
    return {
        "decision_time_ns": worst_time * 1e9,
        "decision_time_rise_ns": times["rise"] * 1e9,
        "decision_time_fall_ns": times["fall"] * 1e9,
        # the least triode device and polarity
        "vds_over_vov": max(p[0] for p in points),
        "vds_over_vov_onset": max(p[1] for p in points),
        "comparator_current_ua": charge * DECISION_RATE * 1e6,
    }


def main():
    raw = Path(os.environ.get("SIGNOFF_DIR", ".")) / "decision.raw"
    try:
        result = figures(rawfile.read_raw(raw))
    except (rawfile.RawFileError, measure.MeasureError, KeyError) as error:
        print(f"decision: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
