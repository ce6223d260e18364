import numpy as np
import pytest

from runsar.measure import (MeasureError, alias_bin, coherent_tone,
                            crossings, decision_time, enob, linearity,
                            sample_at, sndr_db, spectrum, worst)

VDD = 1.2
DELAY = 1.37e-9
CLOCK_EDGE = 2e-9
RAMP = 100e-12


def time_grid(stop=10e-9, step=10e-12, seed=1):
    # jittered, so that no crossing lands on a sample
    rng = np.random.default_rng(seed)
    grid = np.arange(0, stop, step)
    return np.sort(grid + rng.uniform(0, 0.4 * step, grid.size))


def edge(t, middle, rising=True):
    # linear 0 to VDD ramp of width RAMP centred on middle
    ramp = np.clip((t - middle) / RAMP + 0.5, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def clock(t):
    return edge(t, CLOCK_EDGE) - edge(t, CLOCK_EDGE + 5e-9)


# Crossings

def test_crossings_of_a_sine():
    t = np.linspace(0, 1e-6, 2001)
    v = np.sin(2 * np.pi * 3e6 * t + 0.3)
    zeros_rise = (np.arange(3) + 1 - 0.3 / (2 * np.pi)) / 3e6
    zeros_fall = (np.arange(3) + 0.5 - 0.3 / (2 * np.pi)) / 3e6
    np.testing.assert_allclose(crossings(t, v, 0, "rise"), zeros_rise, atol=1e-12)
    np.testing.assert_allclose(crossings(t, v, 0, "fall"), zeros_fall, atol=1e-12)
    assert len(crossings(t, v, 0)) == 6
    assert len(crossings(t, v, 2.0)) == 0


def test_crossings_sample_on_level():
    t = np.arange(6.0)
    v = np.array([-1.0, 0.0, 0.0, 1.0, 0.0, -1.0])
    np.testing.assert_allclose(crossings(t, v, 0, "rise"), [2.0])
    np.testing.assert_allclose(crossings(t, v, 0, "fall"), [4.0])
    touch = np.array([-1.0, 0.0, -1.0, -1.0, -1.0, -1.0])
    assert len(crossings(t, touch, 0)) == 0


def test_crossings_bad_input():
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, direction="up")


# Decision time

@pytest.mark.parametrize("rising", [True, False])
def test_decision_time_known_delay(rising):
    t = time_grid()
    output = edge(t, CLOCK_EDGE + DELAY, rising)
    delay = decision_time(t, clock(t), output, VDD / 2, VDD / 2, 0, 6e-9)
    assert delay == pytest.approx(DELAY, abs=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_decision_time_glitch_settles(rising):
    t = time_grid()
    settled = edge(t, CLOCK_EDGE + DELAY, rising)
    glitch = edge(t, CLOCK_EDGE + 0.3e-9) - edge(t, CLOCK_EDGE + 0.8e-9)
    output = settled + (glitch if rising else -glitch)
    assert len(crossings(t, output, VDD / 2)) == 3
    delay = decision_time(t, clock(t), output, VDD / 2, VDD / 2, 0, 6e-9)
    assert delay == pytest.approx(DELAY, abs=1e-12)


def test_decision_time_ignores_output_before_clock():
    t = time_grid()
    output = edge(t, 1e-9) - edge(t, CLOCK_EDGE + DELAY)
    delay = decision_time(t, clock(t), output, VDD / 2, VDD / 2, 0, 6e-9)
    assert delay == pytest.approx(DELAY, abs=1e-12)


def test_decision_time_swapped_polarity():
    t = time_grid()
    output = edge(t, CLOCK_EDGE + DELAY)

    # inverted clock rises at the 7 ns falling edge, after the output moved
    with pytest.raises(MeasureError):
        decision_time(t, VDD - clock(t), output, VDD / 2, VDD / 2, 0, 10e-9)

    # clock and output exchanged
    with pytest.raises(MeasureError):
        decision_time(t, output, clock(t), VDD / 2, VDD / 2, 0, 6e-9)
    swapped = decision_time(t, output, clock(t), VDD / 2, VDD / 2, 0, 10e-9)
    assert abs(swapped - DELAY) > 100e-12


def test_decision_time_missing_edges():
    t = time_grid()
    output = edge(t, CLOCK_EDGE + DELAY)
    with pytest.raises(MeasureError, match="clock"):
        decision_time(t, clock(t), output, VDD / 2, VDD / 2, 3e-9, 6e-9)
    with pytest.raises(MeasureError, match="output"):
        decision_time(t, clock(t), output, VDD / 2, VDD / 2, 0, 3e-9)
    with pytest.raises(MeasureError, match="output"):
        decision_time(t, clock(t), np.zeros_like(t), VDD / 2, VDD / 2, 0, 6e-9)


# Sampling

def test_sample_at():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, -1.0])
    assert sample_at(t, v, 0.25e-9) == pytest.approx(0.25)
    np.testing.assert_allclose(sample_at(t, v, [1.5e-9, 2e-9]), [0.0, -1.0], atol=1e-12)
    with pytest.raises(MeasureError):
        sample_at(t, v, 2.1e-9)
    with pytest.raises(MeasureError):
        sample_at(t, v, [-1e-12, 1e-9])


# Worst case

def test_worst_either_order():
    assert worst({"tt": 1.2e-9, "ss": 2.5e-9}) == ("ss", 2.5e-9)
    assert worst({"ss": 2.5e-9, "tt": 1.2e-9}) == ("ss", 2.5e-9)
    assert worst({"ff": -3.0, "fs": -1.0}) == ("fs", -1.0)


def test_worst_refuses():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"tt": 1.0, "ss": float("nan")})


# SNDR

COUNT = 4096
RATE = 2e6
CYCLES = 127


def sine(amplitude, cycles=CYCLES, phase=0.4):
    n = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * cycles * n / COUNT + phase)


@pytest.mark.parametrize("order", [2, 3])
def test_sndr_with_harmonic(order):
    amplitude = 10 ** (-1 / 20)
    samples = sine(amplitude) + sine(amplitude * 10 ** (-50 / 20), order * CYCLES, 1.1)
    assert sndr_db(samples, RATE, CYCLES * RATE / COUNT) == pytest.approx(50.0, abs=0.1)
    assert sndr_db(samples + 0.3, RATE, tone_bin=CYCLES) == pytest.approx(50.0, abs=0.1)


def test_sndr_with_nyquist_tone():
    # a Nyquist component holds its whole power in one real bin
    alternating = 0.9 * 10 ** (-45 / 20) / np.sqrt(2) * (-1.0) ** np.arange(COUNT)
    samples = sine(0.9) + alternating
    assert sndr_db(samples, RATE, tone_bin=CYCLES) == pytest.approx(45.0, abs=0.1)


def test_sndr_with_white_noise():
    rng = np.random.default_rng(7)
    amplitude = 0.5
    sigma = amplitude / np.sqrt(2) * 10 ** (-40 / 20)
    samples = sine(amplitude) + rng.normal(0, sigma, COUNT)
    assert sndr_db(samples, RATE, tone_bin=CYCLES) == pytest.approx(40.0, abs=0.3)


@pytest.mark.parametrize("bits", [8, 12])
def test_sndr_of_quantised_sine(bits):
    codes = np.round(sine(2 ** (bits - 1) - 0.5))
    sndr = sndr_db(codes, RATE, tone_bin=CYCLES)
    assert sndr == pytest.approx(6.02 * bits + 1.76, abs=0.5)
    assert enob(sndr) == pytest.approx(bits, abs=0.1)


def test_enob():
    assert enob(49.92) == pytest.approx(8.0)
    with pytest.raises(MeasureError):
        enob(float("nan"))


def test_sndr_refuses():
    samples = sine(0.9) + sine(1e-3, 2 * CYCLES)
    with pytest.raises(MeasureError, match="coherent"):
        sndr_db(samples, RATE, (CYCLES + 0.5) * RATE / COUNT)
    with pytest.raises(MeasureError, match="short"):
        sndr_db(samples[:8], RATE, tone_bin=1)
    with pytest.raises(MeasureError, match="tone bin"):
        sndr_db(samples, RATE, 2 * CYCLES * RATE / COUNT)
    with pytest.raises(MeasureError):
        sndr_db(samples, RATE, tone_bin=COUNT // 2)
    with pytest.raises(MeasureError):
        sndr_db(samples, RATE)
    with pytest.raises(MeasureError):
        sndr_db(sine(0.9), RATE, tone_bin=CYCLES)


# Spectrum

FULL_SCALE = 128
TONE = CYCLES * RATE / COUNT


def quantise(level):
    # ideal 8-bit converter, input in LSB
    return np.clip(np.floor(level) + 128, 0, 255)


def quantisation_sndr(amplitude):
    return 10 * np.log10((amplitude ** 2 / 2) / (1 / 12))


def test_spectrum_of_quantised_sine():
    amplitude = FULL_SCALE * 10 ** (-1 / 20)
    expected = quantisation_sndr(amplitude)
    assert expected == pytest.approx(48.92, abs=0.01)

    codes = quantise(sine(amplitude))
    result = spectrum(codes, RATE, TONE, count=COUNT, full_scale=FULL_SCALE)
    assert result.tone_bin == CYCLES
    assert result.sndr_db == pytest.approx(expected, abs=0.5)
    assert result.enob == pytest.approx(enob(expected), abs=0.1)
    assert result.sndr_db == sndr_db(codes, RATE, TONE)
    assert result.signal_dbfs == pytest.approx(-1.0, abs=0.01)
    assert result.sfdr_db > result.sndr_db

    assert result.frequency.size == result.power_dbc.size == COUNT // 2 + 1
    assert result.frequency[CYCLES] == pytest.approx(TONE)
    assert result.frequency[-1] == pytest.approx(RATE / 2)
    assert result.power_dbc[CYCLES] == 0
    assert result.power_dbfs[CYCLES] == pytest.approx(-1.0, abs=0.01)


def test_spectrum_of_quantised_sine_near_nyquist():
    tone = coherent_tone(RATE / 2, RATE, COUNT)
    amplitude = FULL_SCALE * 10 ** (-0.5 / 20)
    codes = quantise(sine(amplitude, tone.bin))
    result = spectrum(codes, RATE, tone.frequency, count=COUNT)
    assert result.sndr_db == pytest.approx(quantisation_sndr(amplitude), abs=0.5)
    assert result.power_dbfs is None and result.signal_dbfs is None


def test_spectrum_levels_are_power_ratios():
    # spur at a tenth of the carrier amplitude is 20 dB down, never 10 or 40
    result = spectrum(sine(FULL_SCALE) + sine(FULL_SCALE / 10, 3 * CYCLES),
                      RATE, tone_bin=CYCLES, count=COUNT, full_scale=FULL_SCALE)
    assert result.sfdr_db == pytest.approx(20.0, abs=0.01)
    assert result.harmonic_dbc == pytest.approx(-20.0, abs=0.01)
    assert result.signal_dbfs == pytest.approx(0.0, abs=0.01)
    half = spectrum(sine(FULL_SCALE / 2) + sine(FULL_SCALE / 20, 3 * CYCLES),
                    RATE, tone_bin=CYCLES, count=COUNT, full_scale=FULL_SCALE)
    assert half.signal_dbfs == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("order", [2, 3, 5, 9])
def test_spectrum_harmonic_spur(order):
    samples = sine(0.9) + sine(0.9 * 10 ** (-62.5 / 20), order * CYCLES, 1.1)
    result = spectrum(samples, RATE, TONE, count=COUNT)
    assert result.sfdr_db == pytest.approx(62.5, abs=0.01)
    assert result.spur_bin == order * CYCLES
    assert result.spur_order == order
    assert result.harmonic_order == order
    assert result.harmonic_dbc == pytest.approx(-62.5, abs=0.01)
    assert result.thd_db == pytest.approx(-62.5, abs=0.01)
    assert result.sndr_db == pytest.approx(62.5, abs=0.01)
    assert sorted(result.harmonics) == list(range(2, 10))


@pytest.mark.parametrize("order, folded", [(2, 2), (3, 2045)])
def test_spectrum_folded_harmonic(order, folded):
    tone = coherent_tone(RATE / 2, RATE, COUNT)
    assert tone.bin == 2047
    samples = sine(0.9, tone.bin) + sine(0.9 * 10 ** (-57 / 20), order * tone.bin, 0.2)
    result = spectrum(samples, RATE, tone.frequency, count=COUNT)
    assert result.harmonic_bins[order] == folded == alias_bin(order * tone.bin, COUNT)
    assert result.spur_bin == folded
    assert result.harmonic_order == order
    assert result.harmonic_dbc == pytest.approx(-57.0, abs=0.01)
    assert result.sfdr_db == pytest.approx(57.0, abs=0.01)


@pytest.mark.parametrize("spur_dbc, harmonic_dbc", [(-55.0, -68.0), (-68.0, -55.0)])
def test_spectrum_spur_off_the_harmonics(spur_dbc, harmonic_dbc):
    spur_bin = 1000
    samples = (sine(0.9) + sine(0.9 * 10 ** (spur_dbc / 20), spur_bin, 2.0)
               + sine(0.9 * 10 ** (harmonic_dbc / 20), 2 * CYCLES, 0.7))
    result = spectrum(samples, RATE, TONE, count=COUNT)
    assert spur_bin not in result.harmonic_bins.values()
    assert result.sfdr_db == pytest.approx(55.0, abs=0.01)
    if spur_dbc > harmonic_dbc:
        assert result.spur_bin == spur_bin
        assert result.spur_order is None
    else:
        assert result.spur_bin == 2 * CYCLES
        assert result.spur_order == 2
    assert result.harmonic_order == 2
    assert result.harmonic_dbc == pytest.approx(harmonic_dbc, abs=0.01)
    assert result.thd_db == pytest.approx(harmonic_dbc, abs=0.01)
    assert result.snr_db == pytest.approx(-spur_dbc, abs=0.01)
    total = -10 * np.log10(10 ** (spur_dbc / 10) + 10 ** (harmonic_dbc / 10))
    assert result.sndr_db == pytest.approx(total, abs=0.01)


@pytest.mark.parametrize("second, third", [(-60.0, -70.0), (-70.0, -60.0)])
def test_spectrum_picks_largest_harmonic(second, third):
    samples = (sine(0.9) + sine(0.9 * 10 ** (second / 20), 2 * CYCLES, 0.3)
               + sine(0.9 * 10 ** (third / 20), 3 * CYCLES, 1.9))
    result = spectrum(samples, RATE, TONE, count=COUNT)
    assert result.harmonic_order == (2 if second > third else 3)
    assert result.spur_order == result.harmonic_order
    assert result.harmonic_dbc == pytest.approx(-60.0, abs=0.01)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.01)
    assert result.harmonics[2] == pytest.approx(second, abs=0.01)
    assert result.harmonics[3] == pytest.approx(third, abs=0.01)
    thd = 10 * np.log10(10 ** (second / 10) + 10 ** (third / 10))
    assert result.thd_db == pytest.approx(thd, abs=0.01)


def test_spectrum_swapped_inputs():
    samples = sine(0.9) + sine(1e-3, 2 * CYCLES)
    with pytest.raises(MeasureError, match="coherent"):
        spectrum(samples, TONE, RATE, count=COUNT)
    with pytest.raises(MeasureError, match="largest bin"):
        spectrum(samples, RATE, tone_bin=CYCLES + 2, count=COUNT)
    with pytest.raises(MeasureError, match="largest bin"):
        spectrum(samples, RATE, tone_bin=2 * CYCLES, count=COUNT)


def test_spectrum_truncated_record():
    # the first half of a record of two tone periods is coherent by itself
    n = np.arange(2 * COUNT)
    record = 0.9 * np.sin(2 * np.pi * 2 * CYCLES * n / (2 * COUNT)) + 1e-3 * (-1.0) ** n
    assert sndr_db(record[:COUNT], RATE, TONE) == pytest.approx(sndr_db(record, RATE, TONE))
    with pytest.raises(MeasureError, match="expected 8192"):
        spectrum(record[:COUNT], RATE, TONE, count=2 * COUNT)
    with pytest.raises(MeasureError, match="expected 8192"):
        sndr_db(record[:COUNT], RATE, TONE, count=2 * COUNT)
    with pytest.raises(MeasureError, match="expected 8192"):
        spectrum(record[:-1], RATE, TONE, count=2 * COUNT)
    assert spectrum(record, RATE, TONE, count=2 * COUNT).tone_bin == 2 * CYCLES


def test_spectrum_refuses():
    samples = sine(0.9) + sine(1e-3, 2 * CYCLES)
    with pytest.raises(MeasureError, match="coherent"):
        spectrum(samples, RATE, (CYCLES + 0.5) * RATE / COUNT, count=COUNT)
    with pytest.raises(MeasureError, match="short"):
        spectrum(samples[:8], RATE, tone_bin=1, count=8)
    with pytest.raises(MeasureError, match="NaN"):
        spectrum(np.where(np.arange(COUNT) == 9, np.nan, samples), RATE, TONE, count=COUNT)
    with pytest.raises(MeasureError, match="no noise"):
        spectrum(sine(0.9), RATE, TONE, count=COUNT)
    with pytest.raises(MeasureError, match="folds"):
        spectrum(sine(0.9, 1024) + sine(1e-3, 3), RATE, tone_bin=1024, count=COUNT)
    with pytest.raises(MeasureError):
        spectrum(samples, -RATE, TONE, count=COUNT)
    with pytest.raises(TypeError):
        spectrum(samples, RATE, TONE)


def test_alias_bin():
    assert alias_bin(3 * 127, 4096) == 381
    assert alias_bin(3 * 2047, 4096) == 2045
    assert alias_bin(2 * 2047, 4096) == 2
    assert alias_bin(4096 + 10, 4096) == 10


def test_coherent_tone():
    tone = coherent_tone(RATE / 2, RATE, COUNT)
    assert tone == (2047, 2047 * RATE / COUNT)
    assert coherent_tone(100e3, RATE, COUNT).bin == 205
    assert coherent_tone(204 * RATE / COUNT, RATE, COUNT).bin == 203
    assert coherent_tone(1.0, RATE, COUNT).bin == 1
    assert coherent_tone(300 * RATE / 1000, RATE, 1000).bin == 299

    # every sample at its own phase, so a full-scale sine visits every code
    n = np.arange(COUNT)
    assert np.unique(tone.bin * n % COUNT).size == COUNT
    codes = quantise(sine(FULL_SCALE, tone.bin))
    assert np.array_equal(np.unique(codes), np.arange(256))


def test_coherent_tone_refuses():
    with pytest.raises(MeasureError):
        coherent_tone(0.0, RATE, COUNT)
    with pytest.raises(MeasureError):
        coherent_tone(1.1e6, RATE, COUNT)
    with pytest.raises(MeasureError):
        coherent_tone(100e3, RATE, 8)
    with pytest.raises(MeasureError):
        coherent_tone(100e3, float("nan"), COUNT)


# Linearity

LSB = 7.8125e-3


def ladder(widths):
    # transitions from code widths in LSB, the first on its ideal level
    widths = np.ones(256) if widths is None else widths
    return -127 + np.r_[0.0, np.cumsum(widths[1:255])]


def widths_with(deviations):
    widths = np.ones(256)
    for code, deviation in deviations.items():
        widths[code] += deviation
    return widths


def test_linearity_ideal():
    result = linearity((np.arange(1, 256) - 128) * LSB, LSB)
    for values in (result.inl, result.dnl, result.inl_raw, result.dnl_raw):
        assert values.size == 256
        np.testing.assert_allclose(values[np.isfinite(values)], 0, atol=1e-9)
    assert np.isnan(result.inl[0]) and np.isnan(result.dnl[0]) and np.isnan(result.dnl[255])
    assert np.isfinite(result.inl[255])
    assert result.offset_error == pytest.approx(0, abs=1e-9)
    assert result.gain_error == pytest.approx(0, abs=1e-9)


def test_linearity_wide_and_narrow_code():
    result = linearity(ladder(widths_with({100: 0.5, 150: -0.5})))
    expected_dnl = np.zeros(256)
    expected_dnl[[100, 150]] = [0.5, -0.5]
    expected_inl = np.zeros(256)
    expected_inl[101:151] = 0.5
    for dnl in (result.dnl, result.dnl_raw):
        np.testing.assert_allclose(dnl[1:255], expected_dnl[1:255], atol=1e-12)
    for inl in (result.inl, result.inl_raw):
        np.testing.assert_allclose(inl[1:], expected_inl[1:], atol=1e-12)
    assert result.dnl_worst == pytest.approx(0.5) and result.dnl_worst_code == 100
    assert result.inl_worst == pytest.approx(0.5) and result.inl_worst_code == 101


def test_linearity_one_wide_code():
    result = linearity(ladder(widths_with({100: 0.5})) * LSB, LSB)
    assert result.dnl_raw[100] == pytest.approx(0.5, abs=1e-12)
    assert result.inl_raw[101] == pytest.approx(0.5, abs=1e-12)
    assert result.inl_raw[100] == pytest.approx(0.0, abs=1e-12)
    assert result.gain_error == pytest.approx(0.5, abs=1e-12)

    # end-point LSB is 254.5 / 254 of nominal
    step = 254.5 / 254
    assert result.dnl[100] == pytest.approx(1.5 / step - 1, abs=1e-12)
    assert result.dnl[99] == pytest.approx(1 / step - 1, abs=1e-12)
    assert result.inl[101] == pytest.approx(100.5 / step - 100, abs=1e-12)
    assert result.inl[1] == result.inl[255] == 0


def test_linearity_missing_code():
    result = linearity(ladder(widths_with({60: -1.0, 61: 1.0})))
    assert result.dnl[60] == pytest.approx(-1.0, abs=1e-12)
    assert result.dnl[61] == pytest.approx(1.0, abs=1e-12)
    assert result.inl[61] == pytest.approx(-1.0, abs=1e-12)
    assert result.inl[62] == pytest.approx(0.0, abs=1e-12)
    assert result.dnl_worst == pytest.approx(-1.0) and result.dnl_worst_code == 60


@pytest.mark.parametrize("deviations, dnl_code, inl, inl_code", [
    ({40: 0.7, 120: -0.4, 200: -0.3}, 40, 0.7, 41),
    ({40: -0.3, 120: -0.4, 200: 0.7}, 200, -0.7, 121),
])
def test_linearity_picks_worst(deviations, dnl_code, inl, inl_code):
    result = linearity(ladder(widths_with(deviations)))
    assert result.dnl_worst == pytest.approx(0.7, abs=1e-12)
    assert result.dnl_worst_code == dnl_code
    assert result.inl_worst == pytest.approx(inl, abs=1e-12)
    assert result.inl_worst_code == inl_code


def test_linearity_offset_and_gain():
    ideal = np.arange(1, 256) - 128.0
    shifted = linearity((ideal + 2.5) * LSB, LSB)
    np.testing.assert_allclose(shifted.inl_raw[1:], 2.5, atol=1e-9)
    np.testing.assert_allclose(shifted.inl[1:], 0, atol=1e-9)
    assert shifted.offset_error == pytest.approx(2.5)

    stretched = linearity(ideal * 1.01)
    assert stretched.gain_error == pytest.approx(2.54)
    assert stretched.offset_error == pytest.approx(-1.27)
    np.testing.assert_allclose(stretched.dnl_raw[1:255], 0.01, atol=1e-9)
    np.testing.assert_allclose(stretched.dnl[1:255], 0, atol=1e-9)


def test_linearity_refuses():
    levels = ladder(None)
    with pytest.raises(MeasureError, match="monotonic"):
        linearity(np.r_[levels[:50], levels[51], levels[50], levels[52:]])
    with pytest.raises(MeasureError, match="255"):
        linearity(levels[:-1])
    with pytest.raises(MeasureError, match="255"):
        linearity(np.r_[levels, 128.0])
    with pytest.raises(MeasureError, match="NaN"):
        linearity(np.where(np.arange(255) == 7, np.nan, levels))
    with pytest.raises(MeasureError):
        linearity(np.zeros(255))
    with pytest.raises(MeasureError):
        linearity(levels, 0.0)
    assert linearity(levels[:15], bits=4).inl.size == 16
