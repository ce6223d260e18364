import numpy as np
import pytest

from runsar import driver_settle
from runsar.measure import MeasureError
from test_posts import VDD, corner, printed, steps, write_raw  # noqa: F401

EDGES = (4e-9, 14e-9)
TAU = 0.15e-9


def plate(t, up, tau=TAU, delay=0.1e-9):
    # an exponential step after each code edge, up first when up is True
    level = np.zeros_like(t) if up else np.ones_like(t)
    for edge, target in zip(EDGES, (1.0, 0.0) if up else (0.0, 1.0)):
        after = t > edge + delay
        start = np.interp(edge + delay, t, level)
        level[after] = target + (start - target) * np.exp(-(t[after] - edge - delay) / tau)
    return level


def settle_record(slow=None, tau=3 * TAU):
    t = np.arange(0, 24e-9, 2e-12)
    record = {"time": t, "v(code_src)": steps(t, list(EDGES), [0.0, VDD, 0.0], edge=50e-12), "v(vref)": np.ones_like(t)}
    for name in driver_settle.PLATES:
        if name.endswith("d"):
            record[f"v({name})"] = np.full_like(t, 1.0 if name == "botnd" else 0.0)
        else:
            record[f"v({name})"] = plate(t, name.startswith("botp"), tau if name == slow else TAU)
    return record


def test_settle_is_the_slowest_plate(capsys, tmp_path):
    write_raw(tmp_path / "driver_settle.raw", settle_record(slow="botn3"))
    assert driver_settle.main() == 0
    figures = printed(capsys.readouterr().out)

    # 1 mV of a 1 V step after the delay, from the 50 % point of the edge
    assert figures["settle_ns"] == pytest.approx(0.1 + 3 * TAU * 1e9 * np.log(1000), abs=0.01)
    assert figures["settle_msb_p_ns"] == pytest.approx(0.1 + TAU * 1e9 * np.log(1000), abs=0.01)
    assert figures["transition_ratio"] == pytest.approx(3.0, rel=0.01)


def test_unsettled_window_fails():
    with pytest.raises(MeasureError, match="still moving"):
        driver_settle.figures(settle_record(slow="botp7", tau=2e-9))


def test_dummy_that_moves_fails():
    record = settle_record()
    record["v(botpd)"] = record["v(botp0)"]
    with pytest.raises(MeasureError, match="botpd moved"):
        driver_settle.figures(record)


def test_one_code_edge_fails():
    record = settle_record()
    t = record["time"]
    record["v(code_src)"] = steps(t, [EDGES[0]], [0.0, VDD], edge=50e-12)
    with pytest.raises(MeasureError, match="1 code edges"):
        driver_settle.figures(record)


def test_plates_on_their_rails():
    figures = driver_settle.figures(settle_record())
    assert figures["level_error_v"] < 1e-6


def test_plate_that_follows_the_wrong_code_is_a_level_error():
    # an N plate that takes the P code steps up where it should step down
    record = settle_record()
    record["v(botn6)"] = record["v(botp6)"]
    assert driver_settle.figures(record)["level_error_v"] == pytest.approx(1.0, abs=1e-3)
