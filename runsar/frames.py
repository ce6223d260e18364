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


BOTTOM_PLATES = ("7", "6", "5", "4", "3", "2", "1", "0", "d")

# Devices that carry a boosted node, as (gate, source, drain) in each
# bootstrap (nodes under xcore.xbsp, xcore.xbsn and xcore.xbst) or the core;
# the switches that each bootstrap drives are added per plate below.
BOOSTED = {
    "bootstrap_charge": ("gate", "top", "vdda"),
    "bootstrap_discharge": ("vdda", "off", "gate"),
    "bootstrap_connect": ("pg", "top", "gate"),
    "bootstrap_input": ("gate", "vin", "bot"),
    "bootstrap_follow": ("gate", "bot", "pg"),
    "bootstrap_start": ("boost", "bot", "pg"),
    "bootstrap_release": ("gate", "top", "pg"),
    "bootstrap_bottom": ("liftb", "vss", "bot"),
}
CORE_NODES = {"vdda": "v(vdda)"}

# Bootstraps: the bottom plates' two sides, and the top plates' on VCM
BOOTSTRAPS = "pnt"
TOP_PLATES = ("p", "n")


def switches(side):
    """The switches that one bootstrap drives, each with its plate's raw-file name."""
    if side == "t":
        return {f"top_switch_{plate}": f"v(xcore.top{plate})" for plate in TOP_PLATES}
    return {f"sampler{plate}": f"v(xcore.bot{side}{plate})" for plate in BOTTOM_PLATES}


def boosted_nodes(side):
    """Raw-file names of one bootstrap's nodes and of the plates it switches."""
    nodes = dict(CORE_NODES)
    nodes.update({name: f"v(xcore.xbs{side}.{name})" for name in ("top", "bot", "pg", "off")})
    if side == "t":
        nodes.update(boost="v(xcore.top)", liftb="v(xcore.topliftb)", gate="v(xcore.gt)", vin="v(vcm)")
    else:
        nodes.update(boost="v(xcore.boost)", liftb="v(xcore.liftb)", gate=f"v(xcore.gb{side})",
                     vin=f"v(vin{side})")
    nodes.update(switches(side))
    return nodes


def boosted_stress(vectors):
    """Largest gate-to-source and gate-to-drain voltage of every device that
    carries a boosted node, over the whole run and every bootstrap, in volts."""
    t = vectors["time"]
    result = {}
    for side in BOOTSTRAPS:
        devices = dict(BOOSTED)
        devices.update({switch: ("gate", "vin", switch) for switch in switches(side)})
        waves = {name: vectors[vector] for name, vector in boosted_nodes(side).items()}
        waves["vss"] = np.zeros_like(t)
        for device, (gate, source, drain) in devices.items():
            for kind, terminal in (("gs", source), ("gd", drain)):
                name = f"boost_{kind}_{device}_v"
                worst = float(np.max(np.abs(waves[gate] - waves[terminal])))
                result[name] = max(result.get(name, 0.0), worst)
    result["boost_stress_v"] = max(result.values())
    return result


# a boosted gate this far above VSS, against VDDA, leaves its NMOS halves off
# wherever a driver puts their plate
GATE_OFF = 0.1


def boost_release(vectors, instants, threshold):
    """Least time, over the sampling instants and both sides, from a boosted
    gate falling to GATE_OFF of VDDA to the drivers turning on."""
    t = vectors["time"]
    drive = crossings(t, vectors["v(xcore.drive)"], threshold, "rise")
    off = GATE_OFF * corner_value("VDD")
    gate_falls = {side: crossings(t, vectors[f"v(xcore.gb{side})"], off, "fall") for side in "pn"}
    margins = []
    for instant in instants:
        later = drive[drive > instant]
        if later.size == 0:
            raise MeasureError(f"no DRIVE edge after the sampling instant at {instant:.4e} s")
        for side, falls in gate_falls.items():
            falls = falls[(falls > instant - PERIOD) & (falls < later[0] + PERIOD)]
            if falls.size != 1:
                raise MeasureError(f"{falls.size} falls of gate {side} around the sampling instant at {instant:.4e} s")
            margins.append(later[0] - falls[0])
    return min(margins)


def boosted_saves():
    """The save line of every node that boosted_stress reads."""
    names = set()
    for side in BOOTSTRAPS:
        names.update(boosted_nodes(side).values())
    return "save " + " ".join(sorted(names))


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
