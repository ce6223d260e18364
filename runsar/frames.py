"""Frame decoding shared by the whole-core benches."""

import os
import sys
from pathlib import Path

import numpy as np

from runsar.measure import MeasureError, crossings, sample_at
from runsar.rawfile import RawFileError, read_raw

PERIOD = 1 / 24e6
CODE_BITS = [f"v(code{bit})" for bit in range(7, -1, -1)]
DAC_BITS = [f"v(dac{bit})" for bit in range(7, -1, -1)]


def corner_value(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name} is not set")
    return float(value)


def levels():
    """Logic threshold on VDDD and analog threshold on VDDA."""
    vdd = corner_value("VDD")
    return (vdd - 0.05) / 2, vdd / 2


def lsb():
    return 2 * corner_value("VREF") / 256


def ideal_code(vin, step):
    return int(np.clip(np.floor(vin / step) + 128, 0, 255))


def code_at(vectors, time, threshold, bits=CODE_BITS):
    t = vectors["time"]
    code = 0
    for name in bits:
        code = 2 * code + int(sample_at(t, vectors[name], time) > threshold)
    return code


def done_edges(vectors, threshold, after=0.0):
    edges = crossings(vectors["time"], vectors["v(done)"], threshold, "rise")
    return edges[edges > after]


def sampling_instants(vectors, threshold, after=0.0):
    """Falling edges of the top-plate switch phase: the instants the input is held."""
    edges = crossings(vectors["time"], vectors["v(xcore.top)"], threshold, "fall")
    return edges[edges > after]


def average(t, v, start, stop):
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([sample_at(t, v, start)], v[inside], [sample_at(t, v, stop)]))
    return float(np.trapezoid(values, times) / (stop - start))


PLATES = {"topp": "v(xcore.topp)", "topn": "v(xcore.topn)"}


def plate_extremes(vectors, start, stop):
    """Each top plate's extremes over [start, stop], and how far the plates
    go past VDDA or VSS (top_excess_v, negative while they stay inside)."""
    t = vectors["time"]
    result = {}
    for plate, name in PLATES.items():
        inside = vectors[name][(t > start) & (t < stop)]
        values = np.concatenate((sample_at(t, vectors[name], [start, stop]), inside))
        result[f"{plate}_max_v"], result[f"{plate}_min_v"] = float(values.max()), float(values.min())
    result["top_max_v"] = max(result["topp_max_v"], result["topn_max_v"])
    result["top_min_v"] = min(result["topp_min_v"], result["topn_min_v"])
    result["top_excess_v"] = max(result["top_max_v"] - corner_value("VDD"), -result["top_min_v"])
    return result


def post(bench, figures):
    """Print the figures of BENCH.raw in the run folder, and return the exit status."""
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(read_raw(run_dir / f"{bench}.raw"))
    except (MeasureError, RawFileError, KeyError, IndexError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
