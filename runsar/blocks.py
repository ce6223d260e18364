"""Block simulations that give the behavioural model its parameters."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from runsar import decision, frames, offset, runner
from runsar.measure import MeasureError, crossings, sample_at
from runsar.rawfile import read_raw

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"


def deck(template, header, netlist, params=None):
    """A bench deck with the corner's header and cells, and .param lines replaced."""
    body = runner.inline((BENCHES / template).read_text())
    title, rest = body.split("\n", 1)
    for name, value in (params or {}).items():
        rest, count = re.subn(rf"^\.param {name}=\S+", f".param {name}={value}", rest, flags=re.M)
        if count != 1:
            raise MeasureError(f"{template} has no line '.param {name}=...' to set")
    return "\n".join([title, f".include {header}", f".include {netlist}", rest])


# Capacitor array with its drivers

BIT_STEPS = 8


@dataclass
class Array:
    """The array's levels in input volts.

    gain is the top-plate difference per volt of held input, weights[i]
    the input-referred weight of bit i (bit 0 first), and midscale the
    input at which the top plates balance at code 128 while the comparator
    integrates, with its kick included.
    """
    gain: float
    weights: np.ndarray
    midscale: float

    def level(self, code):
        """Input at which the top plates balance at DAC code (scalar or array)."""
        code = np.asarray(code)
        bits = (code[..., None] >> np.arange(8)) & 1
        delta = bits - (np.arange(8) == 7)
        return self.midscale + delta @ self.weights


# integration window read after LATCH rises, and the read before each step
INTEGRATION = 0.2e-9
BEFORE = 1e-9


def array_levels(vectors, vref):
    t = vectors["time"]
    difference = vectors["v(xcore.topn)"] - vectors["v(xcore.topp)"]
    _, analog = frames.levels()
    held = frames.sampling_instants(vectors, analog)
    if len(held) != 1:
        raise MeasureError(f"{len(held)} sampling instants, expected one")
    latch = crossings(t, vectors["v(xcore.latch)"], analog, "rise")
    latch = latch[latch > held[0]]
    if len(latch) != 1:
        raise MeasureError(f"{len(latch)} LATCH pulses after sampling, expected one")

    # settled reads: 128 before the latch, then 0, then 128 plus each bit below
    ends = [latch[0] - BEFORE] + [held[0] + (step + 2) * frames.PERIOD - BEFORE for step in range(BIT_STEPS)]
    if ends[-1] > t[-1]:
        raise MeasureError("run ends before the last code step")
    settled = sample_at(t, difference, ends)
    steps = np.empty(8)
    steps[7] = settled[1] - settled[0]
    steps[6::-1] = settled[0] - settled[2:]
    if np.any(steps <= 0):
        raise MeasureError(f"top-plate steps not all of one sign: {steps}")

    # the dummy unit samples the input too, so 256 units carry it and 255 the code
    gain = 256 / 255 * steps.sum() / (2 * vref)
    midscale = -sample_at(t, difference, latch[0] + INTEGRATION) / gain
    return Array(gain=gain, weights=steps / gain, midscale=midscale)


def array(folder, header, netlist):
    vectors = runner.simulate(folder, deck("model_array.sp", header, netlist), "model_array.raw")
    return array_levels(vectors, frames.corner_value("VREF"))


# Sampler delay and the top plates' sampled noise

NOISE = re.compile(r"^onoise_total\s*=\s*(\S+)\s*$", re.M)
PLATES = list(frames.BOTTOM_PLATES)
SAMPLER_INPUTS = np.linspace(0.0, 1.0, 21)


@dataclass
class Sampler:
    """Each bottom plate's delay behind its input against the P-side input
    (0 to 1 V; the N side is at 1 V minus it), the sampled noise on the
    top-plate difference in volts rms, and the time constant in seconds
    with which the top switches pull the top-plate difference to zero
    while tracking (infinite when they do not pull it at all)."""
    inputs: np.ndarray
    delay_p: dict
    delay_n: dict
    noise: float
    top_tau: float


def ramp_delays(vectors):
    """Each bottom plate's lag behind its source on the sampler bench's
    ramps, in seconds, at the P-side inputs of SAMPLER_INPUTS.

    The P source falls to 0 V, rises to 1 V and falls back to 0 V at one
    slope, and the N source mirrors it. A plate that follows its source
    through a time constant tau lags it by slope * tau once the ramp has
    run a few tau, so the upper half of the range is read on the rising
    ramp and the lower half on the last falling one, each far from a turn.
    """
    t = vectors["time"]
    source = vectors["v(vinp_source)"]
    low = int(np.argmax(source < 1e-6))
    high = low + int(np.argmax(source[low:]))
    if not (source[low] < 1e-6 and source[high] > 1 - 1e-6 and abs(source[-1]) < 1e-6):
        raise MeasureError("the sampler's source does not ramp from 0 to 1 V and back to 0")
    rise = t[high] - t[low]
    if abs((t[-1] - t[high]) - rise) > 0.01 * rise:
        raise MeasureError("the sampler's two ramps differ in length")
    slope = 1.0 / rise
    instants = np.where(SAMPLER_INPUTS >= 0.5, t[low] + SAMPLER_INPUTS * rise,
                        t[high] + (1 - SAMPLER_INPUTS) * rise)
    direction = np.where(SAMPLER_INPUTS >= 0.5, 1.0, -1.0)

    delays = {"p": {}, "n": {}}
    for side, sign in (("p", 1.0), ("n", -1.0)):
        driven = sample_at(t, vectors[f"v(vin{side}_source)"], instants)
        for plate in PLATES:
            lag = driven - sample_at(t, vectors[f"v(xcore.bot{side}{plate})"], instants)
            values = sign * direction * lag / slope
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise MeasureError(f"plate {side}{plate} has a delay that is not positive")
            delays[side][plate] = values
    return delays


# the ramps' stretches over which the top plates' pull is fitted, clear of the turns
TOP_WINDOWS = ((210e-9, 390e-9), (410e-9, 590e-9))


def top_time_constant(vectors, gain):
    """Time constant of the top-plate difference e while the array tracks.

    Held by the top switches through a time constant tau, e obeys
    de/dt = -gain * dv/dt - e / tau for a differential input v, so over a
    stretch of ramp -(e(t2) - e(t1)) - gain * (v(t2) - v(t1)) equals 1/tau
    times the integral of e. 1/tau is the least-squares fit of that over
    the rising and the falling ramp. With working switches e settles at
    -gain * tau * dv/dt, some millivolts; switches that hold nothing let
    the plates follow the input, and tau is infinite.
    """
    t = vectors["time"]
    source = vectors["v(vinp_source)"] - vectors["v(vinn_source)"]
    difference = vectors["v(xcore.topn)"] - vectors["v(xcore.topp)"]
    pulled, integrals = [], []
    for start, stop in TOP_WINDOWS:
        if not t[0] <= start < stop <= t[-1]:
            raise MeasureError(f"the sampler run does not cover {start:.3g} to {stop:.3g} s")
        inside = (t >= start) & (t <= stop)
        ends = sample_at(t, difference, [start, stop])
        moved = sample_at(t, source, [start, stop])
        pulled.append(-(ends[1] - ends[0]) - gain * (moved[1] - moved[0]))
        integrals.append(np.trapezoid(difference[inside], t[inside]))
    pulled, integrals = np.array(pulled), np.array(integrals)
    if not np.all(np.isfinite(pulled)) or not np.all(np.isfinite(integrals)) or not np.any(integrals):
        raise MeasureError("the top-plate difference does not move on the sampler's ramps")
    rate = float(pulled @ integrals / (integrals @ integrals))
    return 1 / rate if rate > 0 else math.inf


def sampler_figures(log, vectors, gain):
    noise = NOISE.findall(log)
    if len(noise) != 1:
        raise MeasureError(f"{len(noise)} onoise_total lines in the sampler log, expected one")
    delays = ramp_delays(vectors)
    return Sampler(inputs=SAMPLER_INPUTS.copy(), delay_p=delays["p"], delay_n=delays["n"],
                   noise=float(noise[0]), top_tau=top_time_constant(vectors, gain))


def sampler(folder, header, netlist, gain):
    log = runner.run_ngspice(folder, deck("model_sampler.sp", header, netlist))
    return sampler_figures(log, read_raw(folder / "model_sampler.raw"), gain)


# Comparator: offset, decision time against input, noise

def comparator_offset(folder, header, netlist):
    return offset.trip(runner.run_ngspice(folder, deck("offset.sp", header, netlist)))


def decision_run(folder, header, netlist, level, bias=0.0):
    """Decision time at a differential input of level, and the integration
    of that run (decision.integration)."""
    text = deck("decision.sp", header, netlist, {"small": f"{level:.6g}", "bias": f"{bias:.6e}"})
    vectors = runner.simulate(folder, text, "decision.raw")
    return 1e-9 * decision.figures(vectors)["decision_time_ns"], decision.integration(vectors)


@dataclass
class Regeneration:
    """Decision time t(v) = delay + tau * ln(reference / |v|) of the
    comparator for a differential input v at its gates."""
    delay: float
    tau: float
    reference: float

    def time(self, v):
        v = np.maximum(np.abs(v), 1e-300)
        return self.delay + self.tau * np.log(self.reference / v)


def regeneration(points):
    """Fit of (input, time) pairs at two or more levels."""
    levels = np.array([level for level, _ in points])
    times = np.array([time for _, time in points])
    if levels.size < 2 or np.any(levels <= 0) or np.unique(levels).size != levels.size:
        raise MeasureError("need decision times at two or more distinct positive levels")
    slope, intercept = np.polyfit(np.log(levels.max() / levels), times, 1)
    if slope <= 0:
        raise MeasureError(f"decision time does not grow as the input falls (slope {slope:.3g} s)")
    return Regeneration(delay=float(intercept), tau=float(slope), reference=float(levels.max()))


def comparator_noise(folder, header, netlist, balance, bias):
    """Input-referred noise of the comparator in volts rms, an estimate.

    ngspice has no periodic noise analysis, so the input pair is taken at
    its bias at the onset of regeneration (bias from decision.integration),
    and its .noise spectrum at the gates is integrated from the frame rate
    to 1/(2 T), T being the time from LATCH to that onset.
    """
    params = {"vbalance": f"{balance:.6e}", "vtail": f"{bias['tail']:.6g}", "vdrain": f"{bias['drain']:.6g}"}
    output = runner.run_ngspice(folder, deck("model_noise.sp", header, netlist, params))
    currents = [float(value) for value in re.findall(r"^i\(vsense[pn]\)\s*=\s*(\S+)", output, re.M)]
    if len(currents) != 2 or min(currents) <= 0:
        raise MeasureError(f"the input pair does not conduct at its onset bias: {currents}")
    try:
        spectrum = np.loadtxt(folder / "model_noise.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"no noise spectrum: {error}") from error
    if spectrum.shape[1] != 2 or spectrum.shape[0] < 10:
        raise MeasureError("the noise spectrum is not two columns of ten or more rows")
    frequency, density = spectrum[:, 0], spectrum[:, 1]
    low, high = FRAME_RATE, 1 / (2 * bias["time"])
    band = (frequency >= low) & (frequency <= high)
    if frequency[0] > low or frequency[-1] < high or band.sum() < 3:
        raise MeasureError(f"the noise spectrum does not cover {low:.3g} to {high:.3g} Hz")
    return float(math.sqrt(np.trapezoid(density[band] ** 2, frequency[band])))


FRAME_RATE = 2e6

# decision time is fitted between these differential inputs at the gates
DECISION_LEVELS = (10e-3, 1e-3)


@dataclass
class Blocks:
    array: Array
    sampler: "Sampler | None"
    comparator_offset: float
    comparator_noise: float
    regeneration: Regeneration
    integration: dict = None


def simulate_blocks(run_dir, header, netlist, with_sampler=True):
    """Every block simulation of the model at this run's corner and sample.

    The array and sampler runs go beside the comparator's, which need its
    offset first.
    """
    def comparator():
        offset_value = comparator_offset(run_dir / "offset", header, netlist)
        runs = [decision_run(run_dir / f"decision_{index}", header, netlist, level, offset_value)
                for index, level in enumerate(DECISION_LEVELS)]
        fit = regeneration([(level, time) for level, (time, _) in zip(DECISION_LEVELS, runs)])
        bias = runs[-1][1]
        noise = comparator_noise(run_dir / "noise", header, netlist, offset_value, bias)
        return offset_value, noise, fit, bias

    def passives():
        levels = array(run_dir / "array", header, netlist)
        delays = sampler(run_dir / "sampler", header, netlist, levels.gain) if with_sampler else None
        return levels, delays

    with ThreadPoolExecutor(max_workers=2) as pool:
        comparator_job = pool.submit(comparator)
        passive_job = pool.submit(passives)
        offset_value, noise, fit, bias = comparator_job.result()
        levels, delays = passive_job.result()
    return Blocks(array=levels, sampler=delays, comparator_offset=offset_value,
                  comparator_noise=noise, regeneration=fit, integration=bias)
