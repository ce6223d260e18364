import re
from pathlib import Path

import pytest

from runsar import blocks, offset
from runsar.measure import MeasureError

VDD = 1.2
SPAN = 40e-3
STEPS = 7
RESOLUTION = SPAN / 2 ** STEPS
BENCH = Path(__file__).resolve().parents[1] / "benches" / "offset.sp"

# what ngspice prints around the search's own lines
OPERATING_POINT = """
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
inp                                       0.68
cmp                                6.74421e-08
"""


@pytest.fixture(autouse=True)
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def search(trip, span=SPAN, steps=STEPS):
    """Levels and CMP readings of the bench's search against a comparator tripping at trip."""
    low, high = -span / 2, span / 2
    judged_low = judged_high = False
    records = []
    while True:
        if len(records) < steps:
            level = (low + high) / 2
        elif not judged_low:
            level = low
        elif not judged_high:
            level = high
        else:
            return records
        above = level > trip
        records.append((level, 2e-8, VDD - 1e-5 if above else 3e-8))
        if (level, above) in ((-span / 2, True), (span / 2, False)):
            return records
        if above:
            high, judged_high = level, True
        else:
            low, judged_low = level, True


def search_log(records, span=SPAN, resolution=RESOLUTION, count=None):
    # six significant digits, as ngspice's echo prints them
    lines = [f"offset_span_mv = {span * 1e3:.6G}", f"offset_resolution_mv = {resolution * 1e3:.6G}"]
    for index, (level, earlier, judged) in enumerate(records, 1):
        lines += [OPERATING_POINT, "No. of Data Rows : 1653",
                  f"search {index} level {level:.6G} earlier {earlier:.6G} judged {judged:.6G}"]
    lines.append(f"offset_steps = {len(records) if count is None else count}")
    return "\n".join(lines) + "\n"


# Search record

# lines of a nominal run at typical, as ngspice 45 prints them
NOMINAL = """offset_span_mv = 40
offset_resolution_mv = 0.3125
search 1 level 0 earlier 6.70754E-08 judged 6.69328E-08
search 2 level 0.01 earlier 6.70754E-08 judged 1.2
search 3 level 0.005 earlier 6.70754E-08 judged 1.2
search 4 level 0.0025 earlier 6.70754E-08 judged 1.2
search 5 level 0.00125 earlier 6.70754E-08 judged 1.2
search 6 level 0.000625 earlier 6.70754E-08 judged 1.2
search 7 level 0.0003125 earlier 6.70754E-08 judged 1.2
offset_steps = 7
"""


def test_trip_from_ngspice_lines():
    assert offset.trip(NOMINAL) == pytest.approx(0.15625e-3, abs=1e-12)

@pytest.mark.parametrize("trip", [2.2e-3, -7.93e-3, 0.05e-3, 19.9e-3, -19.95e-3])
def test_trip(trip):
    found = offset.trip(search_log(search(trip)))
    # midpoint of a bracket of 0.3125 mV
    assert found == pytest.approx(trip, abs=RESOLUTION / 2)


def test_trip_of_a_finer_search():
    # levels of eleven halvings need more digits than ngspice prints
    found = offset.trip(search_log(search(-19.6e-3, steps=11), resolution=SPAN / 2 ** 11))
    assert found == pytest.approx(-19.6e-3, abs=SPAN / 2 ** 12 + 1e-7)


def test_trip_in_an_end_bracket_judges_that_end():
    records = search(19.9e-3)
    assert len(records) == STEPS + 1
    assert records[-1][0] == SPAN / 2


@pytest.mark.parametrize("trip", [-25e-3, 25e-3])
def test_trip_outside_the_range(trip):
    with pytest.raises(MeasureError, match="decision stays"):
        offset.trip(search_log(search(trip)))


def test_truncated_log():
    text = search_log(search(2.2e-3))
    with pytest.raises(MeasureError, match="offset_steps"):
        offset.trip(text[:text.index("search 5 ")])


def test_record_missing_from_the_count():
    with pytest.raises(MeasureError, match="6 search records"):
        offset.trip(search_log(search(2.2e-3)[:6], count=STEPS))


def test_records_out_of_order():
    records = search(2.2e-3)
    text = search_log(records).replace("search 3 ", "search 4 ", 1)
    with pytest.raises(MeasureError, match="follows"):
        offset.trip(text)


@pytest.mark.parametrize("ending", ["judged 1.2x", "judged nan", "judged", ""])
def test_garbled_record(ending):
    text = search_log(search(2.2e-3))
    line = re.search(r"^search 3 .*$", text, re.M).group(0)
    with pytest.raises(MeasureError):
        offset.trip(text.replace(line, line.split(" judged ")[0] + " " + ending))


def test_figure_printed_twice():
    text = search_log(search(2.2e-3))
    with pytest.raises(MeasureError, match="twice"):
        offset.trip(text + "offset_steps = 7\n")


def test_undecided_step():
    records = search(2.2e-3)
    records[4] = (records[4][0], records[4][1], VDD / 2)
    with pytest.raises(MeasureError, match="undecided"):
        offset.trip(search_log(records))


def test_earlier_decision_high():
    records = search(2.2e-3)
    records[2] = (records[2][0], VDD, records[2][2])
    with pytest.raises(MeasureError, match="not low"):
        offset.trip(search_log(records))


def test_inconsistent_decisions():
    # a 1 below a 0 gives two changes over the sorted levels
    records = search(2.2e-3)
    records[0] = (records[0][0], records[0][1], VDD)
    with pytest.raises(MeasureError, match="changes 2 times|falls"):
        offset.trip(search_log(records))


def test_level_outside_the_range():
    records = search(2.2e-3) + [(-30e-3, 2e-8, 3e-8)]
    with pytest.raises(MeasureError, match="outside the range"):
        offset.trip(search_log(records))


def test_search_stopped_short_of_its_resolution():
    with pytest.raises(MeasureError, match="coarser"):
        offset.trip(search_log(search(2.2e-3, steps=5)))


def test_needs_the_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        offset.trip(search_log(search(2.2e-3)))


# Post

def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


@pytest.mark.parametrize("trip", [-2.35e-3, 6.1e-3])
def test_offset(tmp_path, capsys, trip):
    (tmp_path / "run.log").write_text(search_log(search(trip)))
    assert offset.main() == 0
    assert float(printed(capsys.readouterr().out)["offset_mv"]) == pytest.approx(trip * 1e3, abs=0.16)


def test_offset_without_transition(tmp_path, capsys):
    (tmp_path / "run.log").write_text(search_log(search(50e-3)))
    assert offset.main() == 1
    assert capsys.readouterr().err.startswith("offset:")


def test_offset_without_log(capsys):
    assert offset.main() == 1
    assert "cannot read" in capsys.readouterr().err


# Bench

def bench_params():
    return {name: value for name, value in re.findall(r"^\.param (\w+)=(\S+)", BENCH.read_text(), re.M)}


def test_bench_range_and_resolution():
    params = bench_params()
    span = float(params["span"].rstrip("m")) * 1e-3
    steps = int(params["steps"])
    assert span / 2 >= 20e-3
    assert span / 2 ** steps <= 0.4e-3


def test_bench_deck_for_the_model():
    text = blocks.deck("offset.sp", "header.sp", "cells.sp")
    lines = text.splitlines()
    assert lines[0] == "runsar comparator input-referred offset"
    assert lines[1:3] == [".include header.sp", ".include cells.sp"]
    assert "alterparam level = $&point" in text
