"""Behavioural model of runsar.

Every parameter comes from the block simulations in runsar.blocks, made at
the corner and mismatch sample of the bench that runs the model.
"""

import math

import numpy as np

from runsar import measure

BITS = 8
MIDSCALE = 1 << (BITS - 1)
CODES = 1 << BITS
PERIOD = 1 / 24e6
SAMPLE_RATE = 2e6
# The controller tracks the input in c11 to c2 of its frame, four periods
TRACK = 4 * PERIOD


# SAR search

def sar_search(above, test_code=None):
    """One frame of the controller's search.

    above(dac) is the comparator's decision for DAC code dac: True when the
    held input lies above that code's level.  A normal frame tries every bit
    from the MSB and returns (code, trials); a test frame sets the DAC to
    test_code, fires once and returns (None, trials).  trials lists
    (dac, decision) in firing order.
    """
    if test_code is not None:
        return None, [(test_code, bool(above(test_code)))]

    dac = MIDSCALE
    trials = []
    for bit in range(BITS - 1, -1, -1):
        decision = bool(above(dac))
        trials.append((dac, decision))
        if not decision:
            dac &= ~(1 << bit)
        if bit:
            dac |= 1 << (bit - 1)
    return dac, trials


# The converter

class Converter:
    """runsar from its block parameters (a runsar.blocks.Blocks).

    Sampling: bottom plate k holds its input delayed by its own time
    constant at that input, v_k = v(t - tau_k(v)), and the array holds the
    capacitance-weighted mean v of the plates.  The top plates start each
    track with the difference that the last held input h' leaves against
    the new one, and the top switches pull it down through tau_top for the
    track time T, so the array holds

        h = v + r * (h' - v),   r = exp(-T / tau_top)

    plus the top plates' sampled noise.  After power-down the clamps leave
    no difference (h' = 0).  Comparison at DAC code D puts

        v_gate = gain * (v_held - level(D))

    on the comparator, which decides high when v_gate + noise exceeds its
    offset.  A decision whose time t(|v_gate + noise - offset|) is longer
    than half a clock period is metastable, and the SR latch keeps the
    decision it held.
    """

    def __init__(self, blocks, seed=1, noise=True):
        self.blocks = blocks
        self.array = blocks.array
        self.random = np.random.default_rng(seed)
        self.noise = noise
        self.latched = False
        self.metastable = 0

    # sampling

    def plate_weights(self):
        """Capacitance of bottom plates 7 to 0 and the dummy, normalised."""
        units = np.concatenate((self.array.weights[::-1], self.array.weights[:1]))
        return units / units.sum()

    def sample(self, signal, times):
        """Held inputs for the differential input signal(t) sampled at times."""
        times = np.asarray(times, dtype=float)
        sampler = self.blocks.sampler
        if sampler is None:
            held = signal(times)
        else:
            positive = 0.5 + signal(times) / 2
            held = np.zeros_like(times)
            for weight, plate in zip(self.plate_weights(), ["7", "6", "5", "4", "3", "2", "1", "0", "d"]):
                delay_p = np.interp(positive, sampler.inputs, sampler.delay_p[plate])
                delay_n = np.interp(positive, sampler.inputs, sampler.delay_n[plate])
                held += weight * (signal(times - delay_p) + signal(times - delay_n)) / 2
        return self.track(held)

    def track(self, inputs):
        """Held inputs for a sequence of tracked inputs, from power-down."""
        inputs = np.asarray(inputs, dtype=float)
        residue = self.reset_residue()
        noise = self.random.normal(0.0, self.top_noise(), inputs.shape) if self.noise else np.zeros(inputs.shape)
        held = np.empty_like(inputs)
        last = 0.0
        for index, value in enumerate(inputs):
            last = value + residue * (last - value) + noise[index]
            held[index] = last
        return held

    def reset_residue(self):
        """Share of the last held input's difference left on the top plates
        when they are held again."""
        if self.blocks.sampler is None:
            return 0.0
        return math.exp(-TRACK / self.blocks.sampler.top_tau)

    def top_noise(self):
        """The top plates' sampled noise referred to the input."""
        if self.blocks.sampler is None:
            return 0.0
        return self.blocks.sampler.noise / self.array.gain

    # comparison

    def above(self, held, dac):
        gate = self.array.gain * (held - self.array.level(dac))
        if self.noise:
            gate += self.random.normal(0.0, self.blocks.comparator_noise)
        overdrive = gate - self.blocks.comparator_offset
        if self.blocks.regeneration.time(overdrive) > PERIOD / 2:
            self.metastable += 1
            return self.latched
        self.latched = bool(overdrive > 0)
        return self.latched

    def convert(self, held, test_code=None):
        code, _ = sar_search(lambda dac: self.above(held, dac), test_code)
        return code

    def convert_all(self, held):
        return np.array([self.convert(value) for value in held])

    # static transfer

    def transitions(self, resolution=1 / 256):
        """Inputs of the 255 code transitions, noise left out, from a fine ramp."""
        saved, self.noise = self.noise, False
        try:
            lsb = self.lsb()
            ramp = np.arange(-MIDSCALE - 2, MIDSCALE + 2, resolution) * lsb
            codes = self.convert_all(ramp)
        finally:
            self.noise = saved
        levels = []
        for code in range(1, CODES):
            reached = np.flatnonzero(codes >= code)
            if reached.size == 0 or reached[0] == 0:
                raise measure.MeasureError(f"code {code} is not reached inside the ramp")
            levels.append(ramp[reached[0]] - resolution * lsb / 2)
        return np.array(levels)

    def lsb(self):
        return float(np.sum(self.array.weights)) * 2 / (CODES - 1)


# Sine record

def sine_record(converter, count, tone_frequency, amplitude, phase=0.3):
    """Codes of a coherently sampled differential sine."""
    times = np.arange(count) / SAMPLE_RATE

    def signal(t):
        return amplitude * np.sin(2 * math.pi * tone_frequency * t + phase)

    return converter.convert_all(converter.sample(signal, times))
