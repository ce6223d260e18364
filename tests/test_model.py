import math

import numpy as np
import pytest

from runsar import blocks, frames, measure, model, sndr
from runsar.measure import MeasureError

LSB = 2.0 / 256
PLATES = ["7", "6", "5", "4", "3", "2", "1", "0", "d"]


def ideal_blocks(offset=0.0, noise=0.0, delays=None, tau=50e-12, gain=0.9, top_tau=0.5e-9):
    array = blocks.Array(gain=gain, weights=LSB * 2.0 ** np.arange(8), midscale=0.0)
    sampler = None
    if delays is not None:
        inputs = np.linspace(0, 1, 21)
        table = {plate: delays(inputs) for plate in PLATES}
        sampler = blocks.Sampler(inputs=inputs, delay_p=table, delay_n=table, noise=0.0, top_tau=top_tau)
    regeneration = blocks.Regeneration(delay=1e-9, tau=tau, reference=10e-3)
    return blocks.Blocks(array=array, sampler=sampler, comparator_offset=offset,
                         comparator_noise=noise, regeneration=regeneration)


# SAR search

def test_search_gives_the_ideal_code():
    for vin in np.linspace(-1.1, 1.1, 1501):
        code, trials = model.sar_search(lambda dac: vin >= (dac - 128) * LSB)
        assert code == frames.ideal_code(vin, LSB)
        assert len(trials) == 8
        assert trials[0][0] == 128


def test_test_frame_fires_once_at_the_code():
    code, trials = model.sar_search(lambda dac: dac < 40, test_code=37)
    assert code is None
    assert trials == [(37, True)]


# Converter

def test_ideal_converter_matches_the_ideal_code():
    converter = model.Converter(ideal_blocks(), noise=False)
    for vin in np.linspace(-0.99, 0.99, 301):
        assert converter.convert(vin) == frames.ideal_code(vin, LSB)


@pytest.mark.parametrize("offset_lsb", [0.6, -1.4])
def test_offset_moves_the_transitions(offset_lsb):
    gain = 0.9
    converter = model.Converter(ideal_blocks(offset=gain * offset_lsb * LSB, gain=gain), noise=False)
    transitions = converter.transitions()
    ideal = (np.arange(1, 256) - 128) * LSB
    assert np.allclose(transitions - ideal, offset_lsb * LSB, atol=LSB / 64)


def test_wide_bit_shows_in_the_linearity():
    parts = ideal_blocks()
    parts.array.weights[7] *= 1.01
    result = measure.linearity(model.Converter(parts, noise=False).transitions(), LSB)
    # codes under 128 move down by 1.28 LSB, so code 127 is that much wider
    assert result.dnl_worst_code == 127
    assert result.dnl_raw[127] == pytest.approx(1.28, abs=0.05)


def test_metastable_decision_keeps_the_latch():
    # a comparator this slow never decides within half a period
    parts = ideal_blocks()
    parts.regeneration = blocks.Regeneration(delay=30e-9, tau=50e-12, reference=10e-3)
    converter = model.Converter(parts, noise=False)
    converter.latched = True
    assert converter.convert(-0.5) == 255
    assert converter.metastable == 8
    converter.latched = False
    assert converter.convert(0.5) == 0


def test_constant_delay_does_not_distort():
    converter = model.Converter(ideal_blocks(delays=lambda v: np.full_like(v, 2e-9)), noise=False)
    tone = measure.coherent_tone(1e6, model.SAMPLE_RATE, 4096)
    codes = model.sine_record(converter, 4096, tone.frequency, 10 ** (-1 / 20))
    result = measure.spectrum(codes, model.SAMPLE_RATE, tone_bin=tone.bin, count=4096)
    assert result.sndr_db > 48.5


def test_delay_varying_with_input_distorts():
    # an even delay law, longest at mid-range, gives odd harmonics
    def delays(v):
        return 2e-9 + 20e-9 * (1 - (2 * v - 1) ** 2)

    converter = model.Converter(ideal_blocks(delays=delays), noise=False)
    tone = measure.coherent_tone(1e6, model.SAMPLE_RATE, 4096)
    codes = model.sine_record(converter, 4096, tone.frequency, 10 ** (-1 / 20))
    result = measure.spectrum(codes, model.SAMPLE_RATE, tone_bin=tone.bin, count=4096)
    assert result.sndr_db < 40
    assert result.harmonic_order == 3


def test_top_residue_carries_the_last_held_input():
    # a residue of a half: each held input keeps half the difference to the last
    top_tau = model.TRACK / math.log(2)
    converter = model.Converter(ideal_blocks(delays=lambda v: np.zeros_like(v), top_tau=top_tau), noise=False)
    assert converter.reset_residue() == pytest.approx(0.5)
    assert converter.track([0.4, 0.4, -0.2]) == pytest.approx([0.2, 0.3, 0.05])


def test_working_top_switches_leave_no_residue():
    converter = model.Converter(ideal_blocks(delays=lambda v: np.zeros_like(v)), noise=False)
    assert converter.reset_residue() < 1e-100
    assert converter.track([0.4, -0.2]) == pytest.approx([0.4, -0.2])


def test_top_residue_lowers_the_sndr_near_nyquist():
    # the residue is a first-order filter, which loses (1 - r) / (1 + r) of a tone near Nyquist
    tone = measure.coherent_tone(1e6, model.SAMPLE_RATE, 4096)
    figures = []
    for residue in (0.0, 0.35):
        top_tau = model.TRACK / -math.log(residue) if residue else 0.5e-9
        converter = model.Converter(ideal_blocks(delays=lambda v: np.zeros_like(v), top_tau=top_tau), noise=False)
        codes = model.sine_record(converter, 4096, tone.frequency, 10 ** (-1 / 20))
        figures.append(measure.spectrum(codes, model.SAMPLE_RATE, tone_bin=tone.bin, count=4096).sndr_db)
    assert figures[0] > 48.5
    assert figures[1] < figures[0] - 4


def test_noise_lowers_the_sndr():
    tone = measure.coherent_tone(1e6, model.SAMPLE_RATE, 4096)
    figures = []
    for noise in (0.0, 4e-3):
        converter = model.Converter(ideal_blocks(noise=noise), seed=3)
        codes = model.sine_record(converter, 4096, tone.frequency, 10 ** (-1 / 20))
        figures.append(measure.spectrum(codes, model.SAMPLE_RATE, tone_bin=tone.bin, count=4096).sndr_db)
    # 4 mV at the gates is 4.4 mV at the input against 2.26 mV of quantisation
    expected = figures[0] - 10 * math.log10(1 + (4e-3 / 0.9) ** 2 / (LSB ** 2 / 12))
    assert figures[1] == pytest.approx(expected, abs=1.0)


# Block figures

def top_difference(t, source, gain, top_tau):
    """Top-plate difference of plates held through top_tau while the
    differential input 2 * source - 1 moves: de/dt = -gain * dv/dt - e / top_tau,
    stepped exactly for a source linear between samples."""
    difference = np.zeros_like(t)
    for index in range(1, t.size):
        step = t[index] - t[index - 1]
        slope = 2 * (source[index] - source[index - 1]) / step
        if math.isfinite(top_tau):
            settled = -gain * top_tau * slope
            difference[index] = settled + (difference[index - 1] - settled) * math.exp(-step / top_tau)
        else:
            difference[index] = difference[index - 1] - gain * slope * step
    return difference


def sampler_ramps(delay=1.2e-9, end=0.0, lead=None, gain=0.93, top_tau=0.5e-9):
    """The sampler bench's ramps, each plate following its source delay late,
    and the top plates held through top_tau."""
    t = np.linspace(0, 600e-9, 3001)
    corners = ([0, 100e-9, 200e-9, 400e-9, 600e-9], [0.5, 0.5, 0.0, 1.0, end])
    source = np.interp(t, *corners)
    difference = top_difference(t, source, gain, top_tau)
    vectors = {"time": t, "v(vinp_source)": source, "v(vinn_source)": 1 - source,
               "v(xcore.topn)": 0.7 + difference / 2, "v(xcore.topp)": 0.7 - difference / 2}
    for side in "pn":
        for plate in PLATES:
            late = -delay if (side + plate) == lead else delay
            follow = np.interp(t - late, *corners)
            vectors[f"v(xcore.bot{side}{plate})"] = follow if side == "p" else 1 - follow
    return vectors


def test_sampler_figures_read_every_plate():
    result = blocks.sampler_figures("onoise_total = 1.5e-04", sampler_ramps(), 0.93)
    assert list(result.inputs) == pytest.approx(np.linspace(0, 1, 21))
    for side in (result.delay_p, result.delay_n):
        for plate in PLATES:
            assert side[plate] == pytest.approx(np.full(21, 1.2e-9), rel=1e-3)
    assert result.noise == pytest.approx(1.5e-4)
    assert result.top_tau == pytest.approx(0.5e-9, rel=0.02)


@pytest.mark.parametrize("top_tau", [0.5e-9, 5e-9, 150e-9])
def test_top_time_constant(top_tau):
    vectors = sampler_ramps(top_tau=top_tau)
    assert blocks.top_time_constant(vectors, 0.93) == pytest.approx(top_tau, rel=0.02)


def test_top_plates_that_follow_the_input_hold_nothing():
    # rounding leaves a time constant of hours or an infinite one
    vectors = sampler_ramps(top_tau=math.inf)
    assert blocks.top_time_constant(vectors, 0.93) > 1.0


def test_top_plates_that_drift_against_the_pull_hold_nothing():
    vectors = sampler_ramps(top_tau=math.inf)
    vectors["v(xcore.topn)"] = vectors["v(xcore.topn)"] * 1.01 - 0.007
    assert blocks.top_time_constant(vectors, 0.93) == math.inf


def test_top_time_constant_refuses_a_short_run():
    vectors = sampler_ramps()
    keep = vectors["time"] < 500e-9
    with pytest.raises(MeasureError):
        blocks.top_time_constant({name: values[keep] for name, values in vectors.items()}, 0.93)


@pytest.mark.parametrize("log, vectors", [
    ("", sampler_ramps()),
    ("onoise_total = 1e-4\nonoise_total = 2e-4", sampler_ramps()),
    ("onoise_total = 1e-4", sampler_ramps(end=0.2)),
    ("onoise_total = 1e-4", sampler_ramps(lead="n3")),
])
def test_sampler_figures_refuse(log, vectors):
    with pytest.raises(MeasureError):
        blocks.sampler_figures(log, vectors, 0.93)


def test_regeneration_fit():
    tau, delay = 60e-12, 0.9e-9
    points = [(level, delay + tau * math.log(10e-3 / level)) for level in (10e-3, 1e-3)]
    fit = blocks.regeneration(points)
    assert fit.tau == pytest.approx(tau)
    assert fit.time(1e-4) == pytest.approx(delay + tau * math.log(100))


@pytest.mark.parametrize("points", [[(1e-3, 1e-9)], [(1e-3, 1e-9), (1e-3, 2e-9)],
                                    [(10e-3, 2e-9), (1e-3, 1e-9)]])
def test_regeneration_refuses(points):
    with pytest.raises(MeasureError):
        blocks.regeneration(points)


def array_record(steps, midscale_top=0.0, kick=0.0):
    """Top-plate difference of the array bench: held at 250 ns, LATCH at 271 ns."""
    period = 1 / 24e6
    held, latch = 250e-9, 271e-9
    t = np.arange(0, held + 10 * period, 0.25e-9)
    base = 0.7
    difference = np.full_like(t, 0.0)
    after = t > held
    difference[after] = -midscale_top
    levels = [steps[7]] + [-steps[bit] for bit in range(6, -1, -1)]
    for step, level in enumerate(levels):
        inside = t > held + (step + 1) * period
        difference[inside] = -midscale_top + level
    integrate = (t > latch) & (t < held + period)
    difference[integrate] -= kick
    vdd = 1.2
    top = np.where(t < held, vdd, 0.0)
    latch_wave = np.where((t > latch) & (t < held + period), vdd, 0.0)
    return {"time": t, "v(xcore.topn)": base + difference / 2, "v(xcore.topp)": base - difference / 2,
            "v(xcore.top)": top, "v(xcore.latch)": latch_wave}


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")


def test_array_levels(corner):
    gain = 0.93
    steps = gain * LSB * 2.0 ** np.arange(8) * np.array([1, 1, 1, 1, 1.01, 1, 1, 0.99])
    result = blocks.array_levels(array_record(steps, midscale_top=0.5e-3, kick=0.2e-3), 1.0)
    assert result.gain == pytest.approx(256 / 255 * steps.sum() / 2)
    assert result.weights * result.gain == pytest.approx(steps)
    assert result.midscale == pytest.approx(0.7e-3 / result.gain)


def test_array_levels_refuse_a_swapped_plate(corner):
    record = array_record(LSB * 2.0 ** np.arange(8))
    record["v(xcore.topn)"], record["v(xcore.topp)"] = record["v(xcore.topp)"], record["v(xcore.topn)"]
    with pytest.raises(MeasureError):
        blocks.array_levels(record, 1.0)


def test_array_levels_refuse_a_short_run(corner):
    record = array_record(LSB * 2.0 ** np.arange(8))
    keep = record["time"] < 500e-9
    with pytest.raises(MeasureError):
        blocks.array_levels({name: values[keep] for name, values in record.items()}, 1.0)


def test_sampler_parameters(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    # every plate 1 ns behind at the rails and 2 ns at mid-scale
    parts = ideal_blocks(delays=lambda v: 1e-9 + 4e-9 * v * (1 - v))
    parts.integration = {"time": 0.5e-9}
    figures = sndr.parameters(parts)
    assert figures["sampler_delta_tau_ns"] == pytest.approx(1.0)
    assert figures["sampler_tau_msb_ns"] == pytest.approx(1e9 * np.mean(1e-9 + 4e-9 * np.linspace(0, 1, 21) * (1 - np.linspace(0, 1, 21))))
    assert figures["sampler_delay_ns"] == pytest.approx(figures["sampler_tau_msb_ns"])
