from pathlib import Path

import numpy as np
import pytest

from runsar import boost_step, bootstrap, frames
from runsar.measure import MeasureError
from test_posts import PERIOD, STEP, VDD, code_bits, corner, printed, pulses, pwl, steps, write_raw  # noqa: F401

BENCHES = Path(__file__).resolve().parents[1] / "benches"
LOGIC = VDD - 0.05
FULL_SCALE = 127.5 * STEP


def boosted(t, vectors, held, inputs):
    """Every node that boosted_stress reads, with the gates 1 V over their
    inputs while tracking and off 1.4 ns after each sampling instant. The
    plates and each capacitor follow the input, so the charging PMOS sets the
    stress at VDDA while the gates are off."""
    for name in frames.boosted_saves().split()[1:]:
        vectors.setdefault(name, np.full_like(t, 0.5))
    vectors["v(vdda)"] = np.full_like(t, VDD)
    tracking = pulses(t, held - 167e-9, 168.4e-9, 1.0)
    vectors["v(xcore.boost)"] = VDD * tracking
    for side, vin in inputs.items():
        gate = (vin + 1.0) * tracking
        vectors[f"v(vin{side})"] = vin
        vectors[f"v(xcore.gb{side})"] = gate
        vectors[f"v(xcore.xbs{side}.top)"] = vectors[f"v(xcore.xbs{side}.pg)"] = gate
        vectors[f"v(xcore.xbs{side}.bot)"] = vin
        for plate in ("7", "6", "5", "4", "3", "2", "1", "0", "d"):
            vectors[f"v(xcore.bot{side}{plate})"] = vin
    return vectors


def saved(deck):
    names = set()
    for line in (BENCHES / deck).read_text().splitlines():
        if line.startswith("save "):
            names.update(line.split()[1:])
    return names


class Reads(dict):
    """A record that notes which vectors a post reads."""

    def __init__(self, vectors):
        super().__init__(vectors)
        self.read = set()

    def __getitem__(self, name):
        self.read.add(name)
        return super().__getitem__(name)


# Stiff-source step

HELD = 376e-9 + 500e-9 * np.arange(3)
DONE = HELD + 8 * PERIOD
CODES = [0, 255, 0]


def step_record(outputs=CODES, levels=(-FULL_SCALE, FULL_SCALE, -FULL_SCALE)):
    t = np.arange(0, 1.76e-6, 0.2e-9)
    vin = steps(t, HELD[:-1] + 160e-9, list(levels))
    vectors = {
        "time": t,
        "v(done)": pulses(t, list(DONE), PERIOD, LOGIC),
        **code_bits(t, DONE - 2e-9, [0] + list(outputs), LOGIC),
        "v(xcore.top)": pulses(t, HELD - 167e-9, 167e-9, VDD),
        "v(vinp_source)": 0.5 + vin / 2,
        "v(vinn_source)": 0.5 - vin / 2,
    }
    return boosted(t, vectors, HELD, {"p": 0.5 + vin / 2, "n": 0.5 - vin / 2})


def test_step_figures(tmp_path, capsys):
    vectors = step_record()
    write_raw(tmp_path / "boost_step.raw", vectors)
    assert boost_step.main() == 0
    result = printed(capsys.readouterr().out)
    assert [result[f"code_{index}"] for index in range(3)] == CODES
    assert [result[f"ideal_{index}"] for index in range(3)] == CODES
    assert result["code_error_lsb"] == 0

    # the charging PMOS holds VDDA between gate and drain while held
    assert result["boost_gd_bootstrap_charge_v"] == pytest.approx(VDD)
    assert result["boost_stress_v"] == pytest.approx(VDD)


def test_step_stress_at_tracking_start():
    vectors = step_record()
    t = vectors["time"]

    # the P gate leads its MSB plate by 2.1 V for a nanosecond as the second
    # frame's tracking starts
    start = HELD[1] - 167e-9
    bump = pwl(t, [(start, 0), (start + 0.5e-9, 1), (start + 1.5e-9, 1), (start + 2e-9, 0)])
    vectors["v(xcore.botp7)"] = vectors["v(xcore.botp7)"] - 0.9 * bump
    vectors["v(xcore.gbp)"] = vectors["v(xcore.gbp)"] + 0.2 * bump
    result = boost_step.figures(vectors)
    assert result["boost_gd_sampler7_v"] == pytest.approx(2.1, abs=1e-6)
    assert result["boost_gs_sampler7_v"] == pytest.approx(1.2, abs=1e-6)
    assert result["boost_stress_v"] == result["boost_gd_sampler7_v"]
    assert result["code_error_lsb"] == 0


def test_step_code_error_is_a_figure(tmp_path, capsys):
    write_raw(tmp_path / "boost_step.raw", step_record(outputs=[1, 254, 0]))
    assert boost_step.main() == 0
    result = printed(capsys.readouterr().out)
    assert result["code_error_lsb"] == 1
    assert result["code_0"] == 1
    assert "boost_stress_v" in result


def test_step_needs_full_scale_inputs():
    # a deck whose input never stepped converts -FS three times
    with pytest.raises(MeasureError, match="not 255"):
        boost_step.figures(step_record(levels=(-FULL_SCALE, -FULL_SCALE, -FULL_SCALE)))


@pytest.mark.parametrize("damage", [
    lambda vectors: {**vectors, "v(done)": pulses(vectors["time"], DONE[:2], PERIOD, LOGIC)},
    lambda vectors: {name: value for name, value in vectors.items() if name != "v(xcore.xbsn.pg)"},
    lambda vectors: {name: value[vectors["time"] < 1.2e-6] for name, value in vectors.items()},
])
def test_step_refuses_a_broken_record(tmp_path, capsys, damage):
    write_raw(tmp_path / "boost_step.raw", damage(step_record()))
    assert boost_step.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("boost_step:")


def test_step_deck_saves_what_the_post_reads():
    record = Reads(step_record())
    boost_step.figures(record)
    assert record.read - {"time"} <= saved("boost_step.sp")


# Bootstrap bench

RELEASE = 600e-9
INSTANTS = 876.5e-9 + 500e-9 * np.arange(4)
VIN = 126.5 * STEP

# both sides' VDDA current in power-down and while converting, and the charge
# that each tracking phase draws
POWERDOWN = 20e-9
CONVERTING = 0.1e-6
CHARGE = 0.2e-12


def bootstrap_record(instants=INSTANTS, release=True, drive=3e-9):
    t = np.arange(0, 2.41e-6, 0.2e-9)
    vectors = {
        "time": t,
        "v(pd)": steps(t, [RELEASE], [LOGIC, 0.0]) if release else np.full_like(t, LOGIC),
        "v(xcore.top)": pulses(t, instants - 167e-9, 167e-9, VDD),
        "v(xcore.drive)": pulses(t, instants + drive, 300e-9, VDD),
    }
    boosted(t, vectors, instants, {"p": np.full_like(t, 0.5 + VIN / 2), "n": np.full_like(t, 0.5 - VIN / 2)})

    # the P side's gate sags by 30 mV in the third frame
    third = pulses(t, [instants[2] - 100e-9], 100e-9, 0.03)
    vectors["v(xcore.gbp)"] = vectors["v(xcore.gbp)"] - third

    # charge drawn over 2 ns as each tracking phase starts, on a level that
    # steps up at release and ripples at the clock rate, negative while delivering
    level = steps(t, [RELEASE + 20e-9], [POWERDOWN, CONVERTING])
    spikes = pulses(t, instants + 8 * PERIOD + 1e-9, 2e-9, CHARGE / 2e-9)
    ripple = 5e-6 * np.sin(2 * np.pi * t / PERIOD + 0.3)
    vectors["i(vboot)"] = -(level + spikes + ripple)
    return vectors


def test_bootstrap_figures(tmp_path, capsys):
    vectors = bootstrap_record()
    write_raw(tmp_path / "bootstrap.raw", vectors)
    assert bootstrap.main() == 0
    result = printed(capsys.readouterr().out)
    assert result == pytest.approx(bootstrap.figures(vectors), rel=1e-5)

    # one spike a frame over three whole frames
    assert result["bootstrap_current_ua"] == pytest.approx(1e6 * (CONVERTING + CHARGE / 500e-9), abs=1e-3)
    assert result["bootstrap_powerdown_ua"] == pytest.approx(1e6 * POWERDOWN, abs=1e-4)
    assert result["boost_vgs_v"] == pytest.approx(0.97, abs=1e-6)

    # the P gate falls from 2 V and crosses a tenth of VDDA 60 ps before its
    # fall ends at 1.9 ns
    assert result["boost_release_ns"] == pytest.approx(3 - 1.9 + 0.06, abs=0.003)


def test_bootstrap_release_after_drive():
    result = bootstrap.figures(bootstrap_record(drive=1e-9))
    assert result["boost_release_ns"] == pytest.approx(1 - 1.9 + 0.06, abs=0.003)


@pytest.mark.parametrize("damage", [
    lambda: bootstrap_record(instants=INSTANTS[:3]),
    lambda: bootstrap_record(release=False),
    lambda: {name: value for name, value in bootstrap_record().items() if name != "i(vboot)"},
])
def test_bootstrap_refuses_a_broken_record(tmp_path, capsys, damage):
    write_raw(tmp_path / "bootstrap.raw", damage())
    assert bootstrap.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("bootstrap:")


def test_bootstrap_truncated_raw(tmp_path, capsys):
    path = tmp_path / "bootstrap.raw"
    write_raw(path, bootstrap_record())
    content = path.read_bytes()
    path.write_bytes(content[:len(content) // 2])
    assert bootstrap.main() == 1
    assert "truncated" in capsys.readouterr().err


def test_bootstrap_deck_saves_what_the_post_reads():
    record = Reads(bootstrap_record())
    bootstrap.figures(record)
    assert record.read - {"time"} <= saved("bootstrap.sp")
