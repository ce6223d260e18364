"""Waveform measurements for the runsar benches."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value shapes differ ({t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinite samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, direction="both"):
    """Times where v crosses level, linearly interpolated, in time order.

    A sample lying exactly on the level does not count as a crossing by
    itself, because the waveform must go from one side to the other.  Returns an
    empty array when there is no crossing.
    """
    if direction not in ("both", "rise", "fall"):
        raise MeasureError(f"direction must be both, rise or fall, not {direction!r}")
    t, v = _waveform(t, v)
    offset = v - level

    # side of each sample, a sample on the level keeping the side before it
    known = offset != 0
    if not known.any():
        return np.empty(0)
    index = np.where(known, np.arange(offset.size), -1)
    index = np.maximum.accumulate(index)
    index[index < 0] = np.argmax(known)
    above = (offset > 0)[index]

    before = np.nonzero(above[1:] != above[:-1])[0]
    after = before + 1
    rising = above[after]
    times = t[before] + (t[after] - t[before]) * (
        -offset[before] / (offset[after] - offset[before]))

    if direction == "rise":
        return times[rising]
    if direction == "fall":
        return times[~rising]
    return times


def decision_time(t, clock, output, clock_level, output_level, start, stop):
    """Delay from the first rising clock edge in [start, stop) to the last
    output crossing (either way) between that edge and stop."""
    edges = crossings(t, clock, clock_level, "rise")
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size == 0:
        raise MeasureError(f"no rising clock crossing of {clock_level} "
                           f"in [{start:g}, {stop:g})")
    edge = edges[0]

    changes = crossings(t, output, output_level, "both")
    changes = changes[(changes >= edge) & (changes < stop)]
    if changes.size == 0:
        raise MeasureError(f"no output crossing of {output_level} "
                           f"in [{edge:g}, {stop:g})")
    return float(changes[-1] - edge)


def sample_at(t, v, times):
    """Values of v linearly interpolated at times (scalar or array)."""
    t, v = _waveform(t, v)
    times_array = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times_array)):
        raise MeasureError("sample times hold NaN")
    if np.any(times_array < t[0]) or np.any(times_array > t[-1]):
        raise MeasureError(f"sample time outside the waveform "
                           f"[{t[0]:g}, {t[-1]:g}]")
    values = np.interp(times_array, t, v)
    return float(values) if values.ndim == 0 else values


def trip_point(vin, bits):
    """Input at the one decision change of a swept input, taken as the
    midpoint of the two inputs either side of it."""
    vin = np.asarray(vin, dtype=float)
    bits = np.asarray(bits)
    if vin.ndim != 1 or vin.shape != bits.shape or vin.size < 2:
        raise MeasureError("vin and bits must be equal-length sequences of two or more")
    if not np.all(np.isfinite(vin)):
        raise MeasureError("vin holds NaN")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")
    step = np.diff(vin)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("vin is not strictly monotonic")

    bits = bits.astype(bool)
    changes = np.nonzero(bits[1:] != bits[:-1])[0]
    if changes.size == 0:
        raise MeasureError(f"decision stays {int(bits[0])} over the sweep")
    if changes.size > 1:
        places = ", ".join(f"{vin[i]:g}" for i in changes)
        raise MeasureError(f"decision changes {changes.size} times (after {places})")
    index = changes[0]
    return float((vin[index] + vin[index + 1]) / 2)


def worst(values):
    """(name, value) of the largest entry."""
    if not values:
        raise MeasureError("no values to compare")
    for name, value in values.items():
        if value is None or math.isnan(value):
            raise MeasureError(f"value of {name!r} is missing or NaN")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


class Bisection:
    """Trip-point search over a loop of short simulations.

    Simulate at .point, pass the comparator output to .update() and repeat
    until .done, then read .trip.  rising=True is a comparator whose output
    goes from 0 to 1 as the input rises, so a 1 at .point puts the trip
    below it.  check_ends() can be called first with the decisions at low
    and high to confirm the trip lies between them.
    """

    def __init__(self, low, high, resolution, rising=True):
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise MeasureError(f"need low < high, got {low!r} and {high!r}")
        if not (math.isfinite(resolution) and resolution > 0):
            raise MeasureError(f"resolution must be positive, got {resolution!r}")
        self.low = float(low)
        self.high = float(high)
        self.resolution = float(resolution)
        self.rising = rising
        self.steps = 0

    def check_ends(self, low_bit, high_bit):
        expected = (not self.rising, self.rising)
        if (bool(low_bit), bool(high_bit)) != expected:
            raise MeasureError(
                f"decisions {int(bool(low_bit))} at {self.low:g} and "
                f"{int(bool(high_bit))} at {self.high:g} do not bracket a "
                f"{'rising' if self.rising else 'falling'} trip")

    @property
    def done(self):
        return self.high - self.low <= self.resolution

    @property
    def point(self):
        return (self.low + self.high) / 2

    def update(self, bit):
        if self.done:
            raise MeasureError("bisection has already converged")
        if bool(bit) == self.rising:
            self.high = self.point
        else:
            self.low = self.point
        self.steps += 1

    @property
    def trip(self):
        if not self.done:
            raise MeasureError(f"bisection not converged, bracket is "
                               f"[{self.low:g}, {self.high:g}]")
        return self.point


def sndr_db(samples, sample_rate, tone_frequency=None, *, tone_bin=None):
    """SNDR of a coherently sampled sine, in dB.

    The tone is one FFT bin, given as tone_frequency or tone_bin.  Noise and
    distortion are every other bin except DC, up to Nyquist.  No window is
    applied, so the record must hold a whole number of tone cycles.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise MeasureError("samples must be one-dimensional")
    count = samples.size
    if count < 16:
        raise MeasureError(f"record of {count} samples is too short")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("samples hold NaN")

    if (tone_frequency is None) == (tone_bin is None):
        raise MeasureError("give exactly one of tone_frequency and tone_bin")
    if tone_bin is None:
        cycles = tone_frequency * count / sample_rate
    else:
        cycles = tone_bin
    index = round(cycles)
    if abs(cycles - index) > 1e-6:
        raise MeasureError(f"tone at {cycles:.6g} cycles per record is not "
                           "coherent (not a whole bin)")
    if not 0 < index < count / 2:
        raise MeasureError(f"tone bin {index} is not between DC and Nyquist "
                           f"for {count} samples")

    # one-sided power per bin, DC dropped
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:(count + 1) // 2] *= 2
    power[0] = 0.0

    if int(np.argmax(power)) != index:
        raise MeasureError(f"largest bin is {int(np.argmax(power))}, "
                           f"not the tone bin {index}")
    signal = power[index]
    noise = power.sum() - signal
    if noise <= 0:
        raise MeasureError("no noise or distortion in the record")
    return float(10 * np.log10(signal / noise))


def enob(sndr):
    if not math.isfinite(sndr):
        raise MeasureError(f"SNDR {sndr!r} is not finite")
    return (sndr - 1.76) / 6.02
