import numpy as np
import pytest

from runsar import hold
from runsar.measure import MeasureError
from test_posts import PERIOD, STEP, VDD, corner, printed, pulses, pwl, steps, write_raw  # noqa: F401

VCM = 0.7
GAIN = 0.9
FULL_SCALE = 126.5 * STEP
HELD = np.array([61e-9, 561e-9])
TRACK = np.array([55e-9, 167e-9])


def plate_drift(t, held, lsb_per_hold):
    # a linear drift over each hold, in input LSB
    return sum(pwl(t, [(instant, 0.0), (instant + 8 * PERIOD, lsb)])
               for instant, lsb in zip(held, lsb_per_hold))


def tracking(t, held, delay, high):
    # high from each frame's tracking start to delay after its sampling instant
    return sum(pulses(t, [instant - track], track + delay, high) for instant, track in zip(held, TRACK))


def hold_record(drift=(0.0, 0.0), levels=(FULL_SCALE, -FULL_SCALE), release=1e-9):
    t = np.arange(0, 905e-9, 0.2e-9)
    vin = steps(t, [HELD[0] + 100e-9], list(levels))
    holding = pulses(t, HELD, 8 * PERIOD + 3e-9, 1.0)

    # each trial leaves the plates GAIN times the held input apart, and the
    # high plate leaks toward VCM by drift LSB over the hold
    gap = GAIN * steps(t, [HELD[0] + 8 * PERIOD + 10e-9], list(levels))
    shrink = GAIN * STEP * plate_drift(t, HELD, drift) * np.sign(gap)
    difference = holding * (-gap + shrink)
    return {
        "time": t,
        "v(vdda)": np.full_like(t, VDD),
        "v(vcm)": np.full_like(t, VCM),
        "v(vinp_source)": 0.5 + vin / 2,
        "v(vinn_source)": 0.5 - vin / 2,
        "v(xcore.topp)": VCM + difference / 2,
        "v(xcore.topn)": VCM - difference / 2,
        "v(xcore.top)": tracking(t, HELD, 0.0, VDD),
        "v(xcore.gt)": tracking(t, HELD, 0.3e-9, 1.9),
        "v(xcore.trackb)": VDD - tracking(t, HELD, release, VDD),
        "v(xcore.drive)": pulses(t, HELD + 3e-9, 8 * PERIOD - 3e-9, VDD),
    }


def test_clean_hold():
    result = hold.figures(hold_record())
    assert result["hold_drift_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["plate_gain_high"] == pytest.approx(GAIN, rel=1e-6)
    assert result["plate_gain_low"] == pytest.approx(GAIN, rel=1e-6)
    # the gate's 1 ns edge crosses VCM 0.13 ns after its middle
    assert result["top_release_ns"] == pytest.approx(1.0 - 0.3 - 0.13, abs=0.01)


def test_drift_toward_mid_scale():
    result = hold.figures(hold_record(drift=(0.4, 0.1)))
    # read from half a period to the drivers' release, 0.5 ns early
    span = (8 * PERIOD - 0.5e-9 - PERIOD / 2) / (8 * PERIOD)
    # the first frame's drift stays on the plates, and shifts the second's gain a little
    assert result["hold_drift_high_lsb"] == pytest.approx(0.4 * span, rel=1e-3)
    assert result["hold_drift_low_lsb"] == pytest.approx(0.1 * span, rel=1e-2)
    assert result["hold_drift_lsb"] == pytest.approx(0.4 * span, rel=1e-3)


def test_drift_away_counts():
    result = hold.figures(hold_record(drift=(0.0, -0.5)))
    assert result["hold_drift_low_lsb"] < 0
    assert result["hold_drift_lsb"] == pytest.approx(-result["hold_drift_low_lsb"])


def test_bottom_plates_open_first():
    result = hold.figures(hold_record(release=-1e-9))
    assert result["top_release_ns"] < 0


@pytest.mark.parametrize("levels", [(FULL_SCALE, FULL_SCALE), (-FULL_SCALE, -FULL_SCALE)])
def test_one_polarity_refused(levels):
    with pytest.raises(MeasureError, match="polarity"):
        hold.figures(hold_record(levels=levels))


def test_small_input_refused():
    with pytest.raises(MeasureError, match="full scale"):
        hold.figures(hold_record(levels=(FULL_SCALE, -0.5)))


def test_missing_frame_refused():
    vectors = hold_record()
    t = vectors["time"]
    vectors["v(xcore.top)"] = np.where(t > 300e-9, 0.0, vectors["v(xcore.top)"])
    with pytest.raises(MeasureError, match="sampling instants"):
        hold.figures(vectors)


def test_undriven_trial_refused():
    vectors = hold_record()
    vectors["v(xcore.drive)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="not driven"):
        hold.figures(vectors)


def test_post_prints_figures(tmp_path, capsys):
    write_raw(tmp_path / "hold.raw", hold_record(drift=(0.2, 0.0)))
    assert hold.main() == 0
    figures = printed(capsys.readouterr().out)
    assert set(figures) == {"hold_drift_high_lsb", "hold_drift_low_lsb", "plate_gain_high", "plate_gain_low",
                            "hold_drift_lsb", "top_release_ns", "hold_top_max_v"}
    assert 0.15 < figures["hold_drift_lsb"] < 0.2


def test_post_refuses_a_broken_record(tmp_path, capsys):
    vectors = hold_record()
    del vectors["v(xcore.gt)"]
    write_raw(tmp_path / "hold.raw", vectors)
    assert hold.main() == 1
    assert capsys.readouterr().out == ""


def test_post_refuses_a_truncated_file(tmp_path, capsys):
    write_raw(tmp_path / "hold.raw", hold_record())
    data = (tmp_path / "hold.raw").read_bytes()
    (tmp_path / "hold.raw").write_bytes(data[:-100])
    assert hold.main() == 1
    assert capsys.readouterr().out == ""


def test_post_without_record(capsys):
    assert hold.main() == 1
    assert "hold" in capsys.readouterr().err
