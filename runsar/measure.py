"""Waveform measurements for the runsar benches."""

import math
from dataclasses import dataclass
from typing import Dict, NamedTuple, Optional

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


def worst(values):
    """(name, value) of the largest entry."""
    if not values:
        raise MeasureError("no values to compare")
    for name, value in values.items():
        if value is None or math.isnan(value):
            raise MeasureError(f"value of {name!r} is missing or NaN")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def _tone_power(samples, sample_rate, tone_frequency, tone_bin, count):
    """One-sided power per bin (mean square, DC kept) and the tone bin."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise MeasureError("samples must be one-dimensional")
    if count is not None and samples.size != count:
        raise MeasureError(f"record holds {samples.size} samples, "
                           f"expected {count}")
    count = samples.size
    if count < 16:
        raise MeasureError(f"record of {count} samples is too short")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("samples hold NaN")

    if (tone_frequency is None) == (tone_bin is None):
        raise MeasureError("give exactly one of tone_frequency and tone_bin")
    if tone_bin is None:
        if not (math.isfinite(sample_rate) and sample_rate > 0):
            raise MeasureError(f"sample rate {sample_rate!r} is not positive")
        if not math.isfinite(tone_frequency):
            raise MeasureError(f"tone frequency {tone_frequency!r} is not finite")
        cycles = tone_frequency * count / sample_rate
    else:
        cycles = tone_bin
    if not math.isfinite(cycles):
        raise MeasureError(f"tone at {cycles!r} cycles per record")
    index = round(cycles)
    if abs(cycles - index) > 1e-6:
        raise MeasureError(f"tone at {cycles:.6g} cycles per record is not "
                           "coherent (not a whole bin)")
    if not 0 < index < count / 2:
        raise MeasureError(f"tone bin {index} is not between DC and Nyquist "
                           f"for {count} samples")

    # a Nyquist bin holds its whole power, every other bin half of it
    power = np.abs(np.fft.rfft(samples) / count) ** 2
    power[1:(count + 1) // 2] *= 2

    largest = int(np.argmax(power[1:])) + 1
    if largest != index:
        raise MeasureError(f"largest bin is {largest}, "
                           f"not the tone bin {index}")

    # Sum the other bins rather than subtracting the tone from the total,
    # which cancels to zero or below for a clean record. Anything under
    # -200 dBc is a float sine that was never quantised.
    noise = np.delete(power[1:], index - 1).sum()
    if noise <= power[index] * 1e-20:
        raise MeasureError("no noise or distortion in the record")
    return power, index, noise


def sndr_db(samples, sample_rate, tone_frequency=None, *, tone_bin=None,
            count=None):
    """SNDR of a coherently sampled sine, in dB.

    The tone is one FFT bin, given as tone_frequency or tone_bin.  Noise and
    distortion are every other bin except DC, up to Nyquist.  No window is
    applied, so the record must hold a whole number of tone cycles.  When
    count is given, a record of any other length is refused.
    """
    power, index, noise = _tone_power(samples, sample_rate, tone_frequency,
                                      tone_bin, count)
    return float(10 * np.log10(power[index] / noise))


def enob(sndr):
    if not math.isfinite(sndr):
        raise MeasureError(f"SNDR {sndr!r} is not finite")
    return (sndr - 1.76) / 6.02


@dataclass(frozen=True)
class Spectrum:
    """Result of spectrum().  Levels in dBc are negative below the carrier.

    frequency and power_dbc are the one-sided spectrum for plotting, bin 0
    being DC as recorded.  power_dbfs and signal_dbfs are None unless a full
    scale was given.  spur_order is None for a spur that is no harmonic.
    """
    tone_bin: int
    sndr_db: float
    snr_db: float
    enob: float
    sfdr_db: float
    spur_bin: int
    spur_order: Optional[int]
    thd_db: float
    harmonic_order: int
    harmonic_dbc: float
    harmonics: Dict[int, float]
    harmonic_bins: Dict[int, int]
    frequency: np.ndarray
    power_dbc: np.ndarray
    power_dbfs: Optional[np.ndarray]
    signal_dbfs: Optional[float]


def alias_bin(frequency_bin, count):
    """Bin in the first Nyquist zone that a component at frequency_bin
    folds into for a record of count samples."""
    folded = frequency_bin % count
    return int(min(folded, count - folded))


def spectrum(samples, sample_rate, tone_frequency=None, *, tone_bin=None,
             count, full_scale=None, harmonics=9):
    """SNDR, SFDR and harmonics of a coherently sampled sine.

    samples are codes or volts, count is the record length the caller
    expects and full_scale the peak of a full-scale sine in the same unit
    (128 for 8-bit codes).  The tone is one bin, as in sndr_db().  SFDR is
    the carrier over the largest bin other than DC and the tone.  Harmonics
    2 to harmonics are folded into the first Nyquist zone, and THD sums
    their bins, each bin once.
    """
    if not (int(harmonics) == harmonics and harmonics >= 2):
        raise MeasureError(f"harmonics must be an integer of 2 or more, "
                           f"got {harmonics!r}")
    if full_scale is not None and not (math.isfinite(full_scale)
                                       and full_scale > 0):
        raise MeasureError(f"full scale {full_scale!r} is not positive")
    if not (math.isfinite(sample_rate) and sample_rate > 0):
        raise MeasureError(f"sample rate {sample_rate!r} is not positive")

    power, index, noise = _tone_power(samples, sample_rate, tone_frequency,
                                      tone_bin, count)
    signal = power[index]
    floor = signal * 1e-30

    def dbc(value):
        return float(10 * np.log10(max(value, floor) / signal))

    # harmonic bins
    bins = {}
    for order in range(2, int(harmonics) + 1):
        place = alias_bin(order * index, count)
        if place in (0, index):
            raise MeasureError(f"harmonic {order} of bin {index} folds onto "
                               f"{'DC' if place == 0 else 'the tone'} for "
                               f"{count} samples, choose a bin coprime with "
                               "the count")
        bins[order] = place
    levels = {order: dbc(power[place]) for order, place in bins.items()}
    harmonic_places = sorted(set(bins.values()))
    distortion = power[harmonic_places].sum()
    random = np.delete(power, [0, index] + harmonic_places).sum()
    largest = max(levels, key=lambda order: (levels[order], -order))

    # largest spur
    spurs = power.copy()
    spurs[[0, index]] = -1.0
    spur = int(np.argmax(spurs))
    spur_order = next((order for order, place in bins.items()
                       if place == spur), None)

    plotted = np.maximum(power, floor)
    power_dbfs = signal_dbfs = None
    if full_scale is not None:
        reference = full_scale ** 2 / 2
        power_dbfs = 10 * np.log10(plotted / reference)
        signal_dbfs = float(10 * np.log10(signal / reference))

    sndr = float(10 * np.log10(signal / noise))
    snr = -dbc(random)
    return Spectrum(
        tone_bin=index,
        sndr_db=sndr,
        snr_db=snr,
        enob=enob(sndr),
        sfdr_db=-dbc(power[spur]),
        spur_bin=spur,
        spur_order=spur_order,
        thd_db=dbc(distortion),
        harmonic_order=largest,
        harmonic_dbc=levels[largest],
        harmonics=levels,
        harmonic_bins=bins,
        frequency=np.arange(power.size) * sample_rate / count,
        power_dbc=10 * np.log10(plotted / signal),
        power_dbfs=power_dbfs,
        signal_dbfs=signal_dbfs)


class Tone(NamedTuple):
    bin: int
    frequency: float


def coherent_tone(frequency_target, sample_rate, count):
    """Coherent test tone nearest frequency_target.

    The bin is coprime with count (odd for a power-of-two count), so the
    record samples count distinct phases of the sine and a quantised record
    visits every code its amplitude reaches.  Of two bins equally near, the
    lower is taken.
    """
    if not (isinstance(count, (int, np.integer)) and count >= 16):
        raise MeasureError(f"count must be an integer of 16 or more, got {count!r}")
    if not (math.isfinite(sample_rate) and sample_rate > 0):
        raise MeasureError(f"sample rate {sample_rate!r} is not positive")
    if not (math.isfinite(frequency_target)
            and 0 < frequency_target <= sample_rate / 2):
        raise MeasureError(f"target {frequency_target!r} Hz is not between DC "
                           f"and Nyquist ({sample_rate / 2:g} Hz)")

    # widen the search until a coprime bin turns up
    target = frequency_target * count / sample_rate
    limit = (count + 1) // 2
    reach = 8
    while True:
        candidates = [place for place in range(max(1, math.floor(target) - reach),
                                               min(limit, math.ceil(target) + reach + 1))
                      if math.gcd(place, count) == 1]
        if candidates:
            break
        reach *= 2
    best = min(candidates, key=lambda place: (abs(place - target), place))
    return Tone(best, best * sample_rate / count)


@dataclass(frozen=True)
class Linearity:
    """Result of linearity(), in LSB.

    Arrays are indexed by code.  inl[k] is at the transition from code k-1
    to k, and dnl[k] is the width of code k less one LSB.  Entries that do
    not exist (inl[0], dnl[0] and dnl[-1], the open-ended codes) are NaN.
    inl and dnl use the end-point LSB, inl_raw and dnl_raw the nominal LSB
    and ideal transition levels.  The worst values are the signed entries of
    largest magnitude of inl and dnl.
    """
    inl: np.ndarray
    dnl: np.ndarray
    inl_raw: np.ndarray
    dnl_raw: np.ndarray
    inl_worst: float
    inl_worst_code: int
    dnl_worst: float
    dnl_worst_code: int
    offset_error: float
    gain_error: float


def linearity(transitions, lsb=1.0, *, bits=8):
    """INL and DNL from the 2**bits - 1 transition levels of a converter.

    transitions[i] is the input where the output goes from code i to i+1,
    in volts with lsb in volts, or in LSB with lsb=1.  The ideal level of
    the transition into code k is (k - 2**(bits-1)) LSB.  The end-point fit
    puts the line through the first and last transitions, so the end-point
    INL is zero there.  Offset error is the first transition's offset from
    ideal and gain error the span's excess over ideal, both in nominal LSB.
    """
    if not (isinstance(bits, int) and bits >= 2):
        raise MeasureError(f"bits must be an integer of 2 or more, got {bits!r}")
    if not (math.isfinite(lsb) and lsb > 0):
        raise MeasureError(f"LSB {lsb!r} is not positive")
    levels = np.asarray(transitions, dtype=float)
    codes = 2 ** bits
    if levels.shape != (codes - 1,):
        raise MeasureError(f"need {codes - 1} transition levels for {bits} "
                           f"bits, got {levels.size}")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("transition levels hold NaN")
    steps = np.diff(levels)
    if np.any(steps < 0):
        code = int(np.nonzero(steps < 0)[0][0]) + 2
        raise MeasureError(f"transition levels are not monotonic (the level "
                           f"into code {code} is below the one before it)")
    if levels[-1] <= levels[0]:
        raise MeasureError("first and last transitions coincide")

    # raw, against ideal
    measured = levels / lsb
    ideal = np.arange(1, codes) - codes // 2
    inl_raw = np.full(codes, np.nan)
    inl_raw[1:] = measured - ideal
    dnl_raw = np.full(codes, np.nan)
    dnl_raw[1:-1] = np.diff(measured) - 1

    # end-point fit
    step = (measured[-1] - measured[0]) / (codes - 2)
    inl = np.full(codes, np.nan)
    inl[1:] = (measured - measured[0]) / step - np.arange(codes - 1)
    dnl = np.full(codes, np.nan)
    dnl[1:-1] = np.diff(measured) / step - 1

    inl_code = int(np.nanargmax(np.abs(inl)))
    dnl_code = int(np.nanargmax(np.abs(dnl)))
    return Linearity(
        inl=inl,
        dnl=dnl,
        inl_raw=inl_raw,
        dnl_raw=dnl_raw,
        inl_worst=float(inl[inl_code]),
        inl_worst_code=inl_code,
        dnl_worst=float(dnl[dnl_code]),
        dnl_worst_code=dnl_code,
        offset_error=float(inl_raw[1]),
        gain_error=float(measured[-1] - measured[0] - (codes - 2)))
