import numpy as np
import pytest

from runsar.measure import (Bisection, MeasureError, crossings, decision_time,
                            enob, sample_at, sndr_db, trip_point, worst)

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


# Trip point

TRIP = -2.35e-3
SWEEP = np.linspace(-10e-3, 10e-3, 201)


@pytest.mark.parametrize("ramp", ["up", "down"])
@pytest.mark.parametrize("output_rises", [True, False])
def test_trip_point(ramp, output_rises):
    vin = SWEEP if ramp == "up" else SWEEP[::-1]
    bits = (vin > TRIP) if output_rises else (vin < TRIP)
    assert trip_point(vin, bits.astype(int)) == pytest.approx(TRIP, abs=1e-9)
    assert trip_point(list(vin), list(bits)) == pytest.approx(TRIP, abs=1e-9)


def test_trip_point_refuses():
    with pytest.raises(MeasureError, match="stays"):
        trip_point(SWEEP, np.ones(SWEEP.size))
    with pytest.raises(MeasureError, match="2 times"):
        trip_point(SWEEP, (np.abs(SWEEP) < 5e-3).astype(int))
    with pytest.raises(MeasureError):
        trip_point(np.r_[SWEEP[:100], SWEEP[:101]], SWEEP.size * [0])
    with pytest.raises(MeasureError):
        trip_point(SWEEP, 2 * (SWEEP > TRIP))


# Bisection

@pytest.mark.parametrize("rising", [True, False])
def test_bisection_converges(rising):
    def compare(vin):
        return (vin > TRIP) if rising else (vin < TRIP)

    search = Bisection(-20e-3, 20e-3, 10e-6, rising=rising)
    search.check_ends(compare(-20e-3), compare(20e-3))
    while not search.done:
        search.update(compare(search.point))
    assert search.trip == pytest.approx(TRIP, abs=10e-6)
    assert search.steps == 12

    with pytest.raises(MeasureError, match="converged"):
        search.update(True)


def test_bisection_refuses_bad_start():
    search = Bisection(-20e-3, 20e-3, 10e-6)
    with pytest.raises(MeasureError):
        search.check_ends(True, True)
    with pytest.raises(MeasureError):
        search.check_ends(False, False)
    with pytest.raises(MeasureError):
        search.check_ends(True, False)
    search.check_ends(False, True)

    with pytest.raises(MeasureError):
        search.trip
    with pytest.raises(MeasureError):
        Bisection(1.0, -1.0, 1e-3)
    with pytest.raises(MeasureError):
        Bisection(-1.0, 1.0, 0.0)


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
