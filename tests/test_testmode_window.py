import numpy as np
import pytest

from runsar import testmode_window
from runsar.measure import MeasureError
from test_posts import PERIOD, STEP, VDD, code_bits, corner, printed, pulses, pwl, steps, write_raw  # noqa: F401

HELD = 150e-9 + 500e-9 * np.arange(2)
TEST, NORMAL = HELD
DONE = NORMAL + 9 * PERIOD
VIN = (126 - 128 + 0.5) * STEP
LOGIC = VDD - 0.05


def window_record(code=126, tc=255, held=HELD, done=(DONE,), cmp=0, low=0.48):
    t = np.arange(0, 1.3e-6, 0.2e-9)
    vectors = {
        "time": t,
        "v(done)": pulses(t, list(done), PERIOD, LOGIC),
        "v(cmp)": steps(t, [TEST + PERIOD], [0.0, LOGIC * cmp]),
        **code_bits(t, [DONE - 2e-9], [0, code], LOGIC),
        "v(xcore.top)": pulses(t, held - 40e-9, 40e-9, VDD),
        "v(vinp_source)": np.full_like(t, 0.5 + VIN / 2),
        "v(vinn_source)": np.full_like(t, 0.5 - VIN / 2),
    }

    # the DAC takes TC at the test frame's sampling instant
    dac = code_bits(t, [TEST + 0.5e-9, NORMAL + 0.5e-9], [0, tc, 128], LOGIC)
    vectors.update({name.replace("code", "dac"): value for name, value in dac.items()})

    # Plates part by 0.95 V in the test frame and spike as the top switches
    # close at 610 ns. The larger swings in the normal frame must not count.
    test_frame = [(TEST, 0.0), (TEST + 2e-9, 1.0), (600e-9, 1.0), (610e-9, 1.3), (612e-9, 0.0)]
    normal_frame = [(NORMAL + 5e-9, 0.0), (NORMAL + 7e-9, 1.0), (NORMAL + 50e-9, 0.0)]
    vectors["v(xcore.topp)"] = 0.7 + 0.47 * pwl(t, test_frame) + 0.8 * pwl(t, normal_frame)
    vectors["v(xcore.topn)"] = 0.7 - low * pwl(t, test_frame) - 0.9 * pwl(t, normal_frame)
    return vectors


def test_window_figures(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TC", "255.0")
    result = testmode_window.figures(window_record())
    assert result["test_code"] == 255
    assert result["test_cmp"] == 0
    assert result["topp_max_v"] == pytest.approx(0.7 + 0.47 * 1.3, abs=1e-6)
    assert result["topp_min_v"] == pytest.approx(0.7, abs=1e-6)
    assert result["topn_max_v"] == pytest.approx(0.7, abs=1e-6)
    assert result["topn_min_v"] == pytest.approx(0.7 - 0.48 * 1.3, abs=1e-6)
    assert result["top_max_v"] == pytest.approx(1.311, abs=1e-6)
    assert result["top_min_v"] == pytest.approx(0.076, abs=1e-6)
    assert result["top_excess_v"] == pytest.approx(1.311 - VDD, abs=1e-6)
    assert result["vin_mv"] == pytest.approx(-11.71875, abs=1e-6)
    assert result["ideal"] == 126


def test_window_below_ground():
    result = testmode_window.figures(window_record(low=0.7))
    assert result["top_min_v"] == pytest.approx(-0.21, abs=1e-6)
    assert result["top_excess_v"] == pytest.approx(0.21, abs=1e-6)


@pytest.mark.parametrize("code, error", [(126, 0), (124, 2), (129, 3), (131, 5)])
def test_window_code_error(code, error):
    result = testmode_window.figures(window_record(code=code))
    assert result["code"] == code
    assert result["code_error_lsb"] == error


def test_window_test_code_and_decision():
    result = testmode_window.figures(window_record(tc=0, cmp=1))
    assert result["test_code"] == 0
    assert result["test_cmp"] == 1


def test_window_main_prints_figures(tmp_path, capsys):
    vectors = window_record()
    write_raw(tmp_path / "testmode_window.raw", vectors)
    assert testmode_window.main() == 0
    assert printed(capsys.readouterr().out) == pytest.approx(testmode_window.figures(vectors), rel=1e-5)


@pytest.mark.parametrize("record", [
    {"held": HELD[:1]},
    {"done": ()},
    {"done": (TEST + 9 * PERIOD,)},
    {"done": (TEST + 9 * PERIOD, DONE)},
    {"done": (DONE, DONE + 3 * PERIOD)},
    {"done": (DONE + 3 * PERIOD,)},
])
def test_window_refuses_frames(record):
    with pytest.raises(MeasureError):
        testmode_window.figures(window_record(**record))


def test_window_refuses_other_test_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TC", "0")
    with pytest.raises(MeasureError):
        testmode_window.figures(window_record(tc=255))


@pytest.mark.parametrize("damage", ["missing", "truncated", "no topn"])
def test_window_refuses_input(tmp_path, capsys, damage):
    path = tmp_path / "testmode_window.raw"
    vectors = window_record()
    if damage == "no topn":
        del vectors["v(xcore.topn)"]
    if damage != "missing":
        write_raw(path, vectors)
    if damage == "truncated":
        content = path.read_bytes()
        path.write_bytes(content[:len(content) // 2])
    assert testmode_window.main() == 1
    assert capsys.readouterr().err.startswith("testmode_window:")
