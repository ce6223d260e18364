import math

import numpy as np
import pytest

from runsar import frames, runner, transitions
from runsar.measure import MeasureError
from runsar.rawfile import read_raw
from test_posts import code_bits, pulses, pwl, write_raw

VDD = 1.2
VREF = 1.0
STEP = 2 * VREF / 256
PERIOD = frames.PERIOD


@pytest.fixture(autouse=True)
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_1p20V_27C")


def instants(count):
    return [transitions.RELEASE + (transitions.FIRST_SAMPLE + transitions.FRAME * index) * PERIOD
            for index in range(count)]


def ideal_search(vin, offset):
    """Codes and top-plate differences of an ideal SAR whose every level sits offset high."""
    code, plates = 0, []
    for bit in range(7, -1, -1):
        trial = code | (1 << bit)
        difference = 0.9 * (vin - offset - (trial - 128) * STEP)
        plates.append(difference)
        if difference > 0:
            code = trial
    return code, plates


def sequence_record(inputs, offset=0.0, latches=8, dones=None, shift=0.0):
    """A run's vectors for the given inputs, from an ideal converter offset by offset volts."""
    count = len(inputs)
    t = np.arange(0.0, transitions.stop_time(count), 0.25e-9)
    held = instants(count)
    done = [instant + 8 * PERIOD for instant in held]
    high_logic = VDD - 0.05

    # top switch phase, high while tracking
    points = [(0.0, VDD)]
    for instant in held:
        points += [(instant - 0.5e-9, VDD), (instant + 0.5e-9, 0.0),
                   (instant + 8.5 * PERIOD - 0.5e-9, 0.0), (instant + 8.5 * PERIOD + 0.5e-9, VDD)]
    top = pwl(t, points)

    # comparisons and codes
    latch_rises, plate_points, codes = [], [(0.0, 0.0)], [0]
    for instant, vin in zip(held, inputs):
        code, plates = ideal_search(vin, offset)
        codes.append(code)
        for index, difference in enumerate(plates):
            change = instant + index * PERIOD
            plate_points += [(change, plate_points[-1][1]), (change + 0.1e-9, difference)]
            if index < latches:
                latch_rises.append(instant + (index + 0.5) * PERIOD)
    vectors = {"time": t}
    vectors.update(code_bits(t, done[:len(codes) - 1], codes, high_logic))
    vectors["v(done)"] = pulses(t, done if dones is None else dones, PERIOD, high_logic)
    vectors["v(xcore.top)"] = top
    vectors["v(xcore.latch)"] = pulses(t, latch_rises, PERIOD / 2, VDD)
    difference = pwl(t, plate_points)
    vectors["v(xcore.topp)"] = 0.7 + difference / 2
    vectors["v(xcore.topn)"] = 0.7 - difference / 2

    # the input as the deck's PWL sources step it
    levels = [(0.0, inputs[0])]
    for index, (before, after) in enumerate(zip(inputs, inputs[1:])):
        change = transitions.RELEASE + transitions.STEP_DELAY + index * transitions.FRAME * PERIOD + shift
        levels += [(change, before), (change + transitions.EDGE, after)]
    source = pwl(t, levels)
    vectors["v(vinp_source)"] = 0.5 + source / 2
    vectors["v(vinn_source)"] = 0.5 - source / 2
    return vectors


def through_raw(tmp_path, vectors, name="record"):
    path = tmp_path / f"{name}.raw"
    write_raw(path, vectors)
    return read_raw(path)


# Transition set

@pytest.mark.parametrize("lower, comparison", [(127, 0), (63, 1), (191, 1), (31, 2), (223, 2),
                                               (95, 2), (159, 2), (1, 6), (64, 7), (254, 7)])
def test_deciding_comparison(lower, comparison):
    assert transitions.deciding_comparison(lower) == comparison


def test_carries_after_both_outcomes():
    # bits 6, 5 and 0 decide a transition once after a 0 and once after a 1 in the bit above
    deciding = {(transitions.deciding_comparison(lower), lower >> (8 - transitions.deciding_comparison(lower)) & 1)
                for lower in transitions.ORDER if transitions.deciding_comparison(lower) > 0}
    assert {comparison for comparison, _ in deciding} >= {1, 2, 6, 7}
    assert all((comparison, bit) in deciding for comparison in (1, 2, 7) for bit in (0, 1))


def test_ideal_levels():
    assert transitions.ideal(127, STEP) == 0.0
    assert transitions.ideal(63, STEP) == pytest.approx(-64 * STEP)
    assert transitions.ideal(254, STEP) == pytest.approx(127 * STEP)


# Deck

def test_deck_steps_the_input_once_a_frame():
    inputs = [0.1, -0.2, 0.3]
    text = transitions.deck("header.spice", "cells.spice", inputs)
    assert text.startswith("runsar transitions")
    assert ".include header.spice\n.include cells.spice" in text
    assert "{0.5+vin/2}" not in text and "{0.5-vin/2}" not in text
    assert text.count("VINP vinp_source 0 pwl(") == 1 and text.count("VINN vinn_source 0 pwl(") == 1
    assert f"tran 0.5n {transitions.stop_time(3):.6e}" in text
    assert "5.500000000e-01" in text and "4.500000000e-01" in text


def test_deck_saves_more_on_request():
    text = transitions.deck("header.spice", "cells.spice", [0.0, 0.0], saves=["v(xcore.drive)"])
    assert "save v(xcore.drive)\ntran " in text


def test_deck_without_its_sources(tmp_path, monkeypatch):
    template = tmp_path / "transitions.sp"
    template.write_text("title\nVINP vinp_source 0 0.5\ntran 0.5n 1u\n")
    monkeypatch.setattr(transitions, "TEMPLATE", template)
    with pytest.raises(MeasureError, match="input sources"):
        transitions.deck("header", "netlist", [0.0])


# Frames of a record

def test_frame_results(tmp_path):
    inputs = [0.3, (63.5 - 128) * STEP, (200.2 - 128) * STEP, -0.9]
    results = transitions.frame_results(through_raw(tmp_path, sequence_record(inputs)), inputs)
    assert [code for code, _, _ in results] == [frames.ideal_code(vin, STEP) for vin in inputs]
    assert [held for _, held, _ in results] == pytest.approx(inputs, abs=1e-9)
    assert all(plates.size == 8 for _, _, plates in results)
    assert results[1][2][0] == pytest.approx(0.9 * (inputs[1] - 0.0), abs=1e-6)


@pytest.mark.parametrize("damage, error", [
    (dict(latches=7), "LATCH edges"),
    (dict(dones=[]), "DONE pulses"),
    (dict(shift=-250e-9), "while tracking"),
])
def test_frame_results_refuse(tmp_path, damage, error):
    inputs = [0.3, -0.2, 0.1]
    if "dones" in damage:
        damage = dict(dones=[instant + 8 * PERIOD for instant in instants(3)][:2])
    with pytest.raises(MeasureError, match=error):
        transitions.frame_results(through_raw(tmp_path, sequence_record(inputs, **damage)), inputs)


def test_frame_results_need_every_frame(tmp_path):
    inputs = [0.3, -0.2, 0.1]
    with pytest.raises(MeasureError, match="sampling instants"):
        transitions.frame_results(sequence_record(inputs), inputs + [0.0])


def test_frame_results_need_the_plates(tmp_path):
    vectors = sequence_record([0.3, -0.2])
    del vectors["v(xcore.topp)"]
    with pytest.raises(KeyError):
        transitions.frame_results(vectors, [0.3, -0.2])


# Search over synthetic runs

def fake_runs(monkeypatch, tmp_path, offset, calls):
    def deck(header, netlist, inputs, saves=()):
        return list(inputs)

    def simulate(folder, inputs, raw):
        calls.append(len(inputs))
        return through_raw(tmp_path, sequence_record(inputs, offset=offset), folder.name)

    monkeypatch.setattr(transitions, "deck", deck)
    monkeypatch.setattr(runner, "simulate", simulate)


@pytest.mark.parametrize("offset_lsb", [0.0, 0.3, -0.47, 1.2])
def test_search_finds_every_transition(monkeypatch, tmp_path, offset_lsb):
    calls = []
    fake_runs(monkeypatch, tmp_path, offset_lsb * STEP, calls)
    found, simulations = transitions.search(tmp_path, "header", "netlist")
    assert simulations == len(calls)
    assert max(calls) <= 1 + 2 * math.ceil(len(transitions.ORDER) / 2)
    for transition in found:
        assert transition.error == pytest.approx(offset_lsb, abs=0.5 * transitions.RESOLUTION_LSB + 1e-9)
        assert transition.search.high - transition.search.low <= transitions.RESOLUTION_LSB * STEP * (1 + 1e-9)
    assert (tmp_path / "search.txt").read_text().count("\n") == 1 + sum(t.search.runs for t in found)


def test_search_fails_outside_the_window(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, 2.5 * STEP, [])
    with pytest.raises(MeasureError, match="across the window"):
        transitions.search(tmp_path, "header", "netlist", order=(63,))
    assert (tmp_path / "search.txt").exists()


def test_search_fails_with_a_broken_run(monkeypatch, tmp_path):
    def simulate(folder, inputs, raw):
        raise MeasureError(f"ngspice failed in {folder}")

    monkeypatch.setattr(transitions, "deck", lambda header, netlist, inputs, saves=(): inputs)
    monkeypatch.setattr(runner, "simulate", simulate)
    with pytest.raises(MeasureError, match="ngspice failed"):
        transitions.search(tmp_path, "header", "netlist", order=(1, 254))


def test_main_prints_figures_and_table(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, 0.3 * STEP, [])
    monkeypatch.setattr(runner, "setting", lambda: (tmp_path, "header", "netlist"))
    assert transitions.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["transition_error_lsb"]) == pytest.approx(0.3, abs=0.026)
    assert float(printed["error_63_64_lsb"]) == pytest.approx(0.3, abs=0.026)
    assert float(printed["search_runs"]) >= 2
    table = (tmp_path / "transitions.md").read_text()
    assert "tt_1p20V_27C" in table and "| 63/64 |" in table


def test_main_fails_with_its_search(monkeypatch, tmp_path, capsys):
    def broken(*args):
        raise MeasureError("ngspice failed in run0")

    monkeypatch.setattr(runner, "setting", lambda: (tmp_path, "header", "netlist"))
    monkeypatch.setattr(transitions, "search", broken)
    assert transitions.main() == 1
    assert capsys.readouterr().out == ""
