import os
import re
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from runsar import runner, testmode
from runsar.measure import MeasureError
from runsar.trips import TripSearch, search_trip, trip_point

VDD = 1.2
VREF = 1.0
STEP = 2 * VREF / 256
PERIOD = 1 / 24e6
RESOLUTION = 0.05


@pytest.fixture(autouse=True)
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


# Trip point of a sweep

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


# Trip point of a search's judged levels

# the offset bench's 40 mV range after seven halvings
OFFSET_RESOLUTION = 40e-3 / 2 ** 7


@pytest.mark.parametrize("levels, bits", [
    ([0, 10e-3, 5e-3, 2.5e-3, 1.25e-3, 1.875e-3, 2.1875e-3], [0, 1, 1, 1, 0, 0, 0]),
    ([2.1875e-3, 1.875e-3, 1.25e-3, 2.5e-3, 5e-3, 10e-3, 0], [0, 0, 0, 1, 1, 1, 0]),
])
def test_search_trip_in_either_order(levels, bits):
    assert search_trip(levels, bits, OFFSET_RESOLUTION) == pytest.approx(2.34375e-3)


def test_search_trip_falling():
    assert search_trip([0, -1e-3, 1e-3], [0, 1, 0], 1e-3, rising=False) == pytest.approx(-0.5e-3)
    with pytest.raises(MeasureError, match="fall"):
        search_trip([0, -1e-3, 1e-3], [0, 1, 0], 1e-3)


@pytest.mark.parametrize("levels, bits, resolution, error", [
    ([0, 1e-3, 1e-3], [0, 1, 1], 1e-3, "twice"),
    ([0, 1e-3], [0, 1], 0.5e-3, "coarser"),
    ([0, 1e-3], [1, 1], 1e-3, "stays"),
    ([0], [1], 1e-3, "two or more"),
    ([0, 1e-3], [0, 1], 0, "positive"),
])
def test_search_trip_refuses(levels, bits, resolution, error):
    with pytest.raises(MeasureError, match=error):
        search_trip(levels, bits, resolution)


# Placed search on a synthetic judge

def run(search, trip, zero, slope=-0.93):
    # decisions from a known trip, and a measured value that is zero at zero
    proposals = []
    while not search.done:
        points = search.propose()
        proposals.append(points)
        for point in points:
            above = point > trip
            search.record(point, above if search.rising else not above, slope * (point - zero))
    return proposals


def window(**options):
    return TripSearch(-2.0, 2.0, RESOLUTION, start=0.0, **options)


def test_trip_beside_the_start():
    search = window()
    proposals = run(search, trip=-0.012, zero=0.0)
    assert proposals == [[-0.025, 0.025]]
    assert (search.low, search.high, search.runs) == (-0.025, 0.025, 2)
    assert search.trip == pytest.approx(0.0)


@pytest.mark.parametrize("trip, bracket", [(-0.047, (-0.075, -0.025)), (0.047, (0.025, 0.075))])
def test_comparator_offset_of_either_sign(trip, bracket):
    # the measured zero sits at the start, so the first pair misses the trip
    search = window()
    proposals = run(search, trip=trip, zero=0.0)
    assert len(proposals) == 2
    assert search.runs == 3
    assert (search.low, search.high) == pytest.approx(bracket)
    assert search.low < trip < search.high


def test_non_bracketing_pair_moves_to_the_cells_beside_it():
    search = window()
    proposals = run(search, trip=-0.09, zero=0.0)
    assert proposals[1] == pytest.approx([-0.075])
    assert proposals[2] == pytest.approx([-0.175, -0.125])
    assert (search.low, search.high) == pytest.approx((-0.125, -0.075))
    assert search.runs == 5


@pytest.mark.parametrize("zero, trip", [(0.6, 0.62), (-0.8, -0.81)])
def test_second_pair_at_the_measured_zero(zero, trip):
    search = window()
    proposals = run(search, trip=trip, zero=zero)
    assert proposals[1] == pytest.approx([zero - 0.025, zero + 0.025])
    assert search.runs == 4
    assert search.low < trip < search.high


@pytest.mark.parametrize("slope", [-0.93, 0.5])
def test_measured_zero_is_taken_from_the_line(slope):
    search = window()
    for point in (0.3, 0.5):
        search.record(point, True, slope * (point + 0.4))
    assert search.estimate() == pytest.approx(-0.4)


def test_falling_decisions():
    search = window(rising=False)
    run(search, trip=0.047, zero=0.0)
    assert search.decisions[search.low] is True
    assert search.decisions[search.high] is False
    assert search.low < 0.047 < search.high


@pytest.mark.parametrize("zero", [0.0, "trip", 1.3])
def test_every_trip_in_the_window(zero):
    for trip in np.linspace(-1.999, 1.999, 801):
        search = window()
        run(search, trip=trip, zero=trip + 0.03 if zero == "trip" else zero)
        assert search.low < trip < search.high
        assert search.high - search.low <= RESOLUTION * (1 + 1e-9)
        assert search.decisions[search.low] is False and search.decisions[search.high] is True
        assert search.runs <= testmode.RUNS


# Searches that must fail

def test_no_trip_in_the_window():
    search = window()
    with pytest.raises(MeasureError, match="across the window"):
        run(search, trip=-2.5, zero=0.0)
    assert -2.0 in search.decisions


def test_trip_above_the_window():
    with pytest.raises(MeasureError, match="across the window"):
        run(window(), trip=2.5, zero=0.0)


def test_run_limit():
    with pytest.raises(MeasureError, match="within 6 runs"):
        run(window(max_runs=6), trip=1.0, zero=0.0)


def test_decisions_that_are_not_monotonic():
    search = window()
    search.record(-0.025, True, 0.02)
    search.record(0.025, False, -0.02)
    with pytest.raises(MeasureError, match="not monotonic"):
        search.propose()


def test_trip_before_the_search_converges():
    search = window()
    search.record(-0.025, False, 0.02)
    with pytest.raises(MeasureError):
        search.trip


@pytest.mark.parametrize("point, measured", [(0.1, float("nan")), (0.1, None), (2.5, 0.1)])
def test_record_refuses(point, measured):
    with pytest.raises(MeasureError):
        window().record(point, True, measured)


def test_record_refuses_a_second_run_at_one_input():
    search = window()
    search.record(0.1, True, -0.1)
    with pytest.raises(MeasureError):
        search.record(0.1, True, -0.1)


@pytest.mark.parametrize("low, high, resolution, start", [
    (1.0, -1.0, 0.05, None), (-1.0, 1.0, 0.0, None), (-1.0, 1.0, 0.05, 0.95), (-1.0, 1.0, 0.05, float("nan")),
])
def test_window_refuses(low, high, resolution, start):
    with pytest.raises(MeasureError):
        TripSearch(low, high, resolution, start=start)


# Top-plate difference at the judged LATCH edge

FRAMES = 150e-9 + 500e-9 * np.arange(2)


def plate_record(first=7e-3, second=3e-3, kick=-5e-3):
    t = np.arange(0, 0.75e-6, 0.1e-9)
    top = np.zeros_like(t)
    top[t < FRAMES[0]] = VDD
    top[(t > FRAMES[0] + 100e-9) & (t < FRAMES[1])] = VDD
    edges = FRAMES + 20e-9
    latch = np.zeros_like(t)
    for edge in edges:
        latch[(t >= edge) & (t < edge + PERIOD / 2)] = VDD

    # a different difference in each frame, and a kick once each LATCH edge has passed
    difference = np.where(t < FRAMES[1], first, second)
    for edge in edges:
        difference = np.where((t > edge + 0.2e-9) & (t < edge + 2e-9), difference + kick, difference)
    return {"time": t, "v(xcore.top)": top, "v(xcore.latch)": latch,
            "v(xcore.topp)": 0.7 + difference / 2, "v(xcore.topn)": 0.7 - difference / 2}


@pytest.mark.parametrize("second", [3e-3, -1.5e-3])
def test_plates(second):
    assert testmode.plates(plate_record(second=second)) == pytest.approx(second, abs=1e-9)


def test_plates_without_a_latch_edge():
    record = plate_record()
    record["v(xcore.latch)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError):
        testmode.plates(record)


def test_plates_of_one_frame():
    record = plate_record()
    record["v(xcore.top)"] = np.where(record["time"] < FRAMES[0], VDD, 0.0)
    with pytest.raises(MeasureError):
        testmode.plates(record)


def test_plates_needs_both_plates():
    record = plate_record()
    del record["v(xcore.topn)"]
    with pytest.raises(KeyError):
        testmode.plates(record)


# The bench's search loop, with a synthetic judge in place of ngspice

def synthetic_bench(monkeypatch, trips, zero=0.0, fail=None):
    """Stand in for simulate, decision and plates, and count the simulations that overlap."""
    state = {"running": 0, "most": 0, "runs": []}
    lock = threading.Lock()

    def simulate(folder, text, raw):
        vin, mode = re.search(r"^\.param vin=(\S+) tm=(\d)", text, re.M).groups()
        with lock:
            state["running"] += 1
            state["most"] = max(state["most"], state["running"])
            state["runs"].append((folder.name, float(vin), mode == "1"))
        time.sleep(0.05)
        with lock:
            state["running"] -= 1
        if fail is not None and float(vin) < fail:
            raise MeasureError("ngspice failed")
        return {"vin": float(vin), "test": mode == "1"}

    monkeypatch.setattr(runner, "simulate", simulate)
    monkeypatch.setattr(testmode, "decision", lambda vectors, test_mode: vectors["vin"] > trips[test_mode])
    monkeypatch.setattr(testmode, "plates", lambda vectors: -0.93 * (vectors["vin"] - zero))
    monkeypatch.setattr(runner, "setting", lambda: (Path(os.environ["SIGNOFF_DIR"]), "header.spice", "cells.spice"))
    return state


@pytest.mark.parametrize("trip, runs", [(-0.1e-3, 2), (-0.37e-3, 3), (0.37e-3, 3)])
def test_search(monkeypatch, tmp_path, trip, runs):
    state = synthetic_bench(monkeypatch, {False: trip, True: trip})
    result = testmode.search(tmp_path, "header.spice", "cells.spice", False)
    assert result.low < trip < result.high
    assert result.width <= RESOLUTION * STEP * (1 + 1e-9)
    assert result.runs == runs
    assert state["most"] <= 2
    table = (tmp_path / "normal" / "search.txt").read_text().splitlines()
    assert table[0].split() == ["run", "vin_mv", "decision", "plates_mv"]
    assert len(table) == runs + 1


def test_testmode_main(monkeypatch, capsys):
    state = synthetic_bench(monkeypatch, {False: -0.37e-3, True: 0.1e-3})
    assert testmode.main() == 0
    result = {name: float(value) for name, value in
              (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert result["trip_normal_mv"] == pytest.approx(-0.05 * STEP * 1e3, abs=1e-4)
    assert result["trip_test_mv"] == pytest.approx(0.0, abs=1e-4)
    assert result["trip_error_lsb"] == pytest.approx(0.05, abs=1e-4)
    assert result["trip_normal_bracket_lsb"] == pytest.approx(0.05, abs=1e-4)
    assert result["trip_test_bracket_lsb"] == pytest.approx(0.05, abs=1e-4)
    assert (result["normal_search_runs"], result["test_search_runs"]) == (3, 2)

    # both modes ran, and never more than two simulations at once
    assert sorted({mode for _, _, mode in state["runs"]}) == [False, True]
    assert state["most"] == 2


def test_testmode_main_fails_with_a_simulation(monkeypatch, capsys):
    synthetic_bench(monkeypatch, {False: 0.0, True: 0.0}, fail=-0.1e-3)
    assert testmode.main() == 1
    assert capsys.readouterr().err.startswith("testmode:")


def test_midscale_fails_when_the_window_holds_no_trip(monkeypatch, capsys):
    from runsar import midscale
    synthetic_bench(monkeypatch, {False: 3 * STEP, True: 0.0})
    assert midscale.main() == 1
    assert "across the window" in capsys.readouterr().err
