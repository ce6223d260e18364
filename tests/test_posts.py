from pathlib import Path

import numpy as np
import pytest

from runsar import convert, decision, frames, runner, testmode
from runsar.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2
VREF = 1.0
STEP = 2 * VREF / 256
PERIOD = 1 / 24e6


@pytest.fixture(autouse=True)
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def pwl(t, points):
    # held flat outside the points, as a SPICE PWL source is
    times, values = zip(*points)
    return np.interp(t, times, values)


def pulses(t, rises, width, high, edge=1e-9):
    # trapezoids whose edges cross high/2 at rise and rise + width
    points = [(0.0, 0.0)]
    for rise in sorted(rises):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high),
                   (rise + width - edge / 2, high), (rise + width + edge / 2, 0.0)]
    return pwl(t, points)


def steps(t, changes, values, edge=1e-9):
    # values[0] before the first change, values[k] after changes[k - 1]
    points = [(0.0, values[0])]
    for change, before, after in zip(changes, values, values[1:]):
        points += [(change - edge / 2, before), (change + edge / 2, after)]
    return pwl(t, points)


def code_bits(t, changes, codes, high):
    return {f"v(code{bit})": steps(t, changes, [high * ((code >> bit) & 1) for code in codes])
            for bit in range(8)}


def write_raw(path, vectors):
    names = list(vectors)
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    lines = ["Title: synthetic record", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(vectors['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds[name[0]]}" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines + ["Binary:"]) + "\n").encode() + data.tobytes())


def printed(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


# Frames

def test_corner_levels(monkeypatch):
    assert frames.levels() == pytest.approx(((VDD - 0.05) / 2, VDD / 2))
    assert frames.lsb() == pytest.approx(7.8125e-3)
    monkeypatch.delenv("SIGNOFF_VREF")
    with pytest.raises(MeasureError):
        frames.lsb()


@pytest.mark.parametrize("vin, code", [
    (0.0, 128), (-1e-6, 127), (-1.0, 0), (1.0, 255), (-1.5, 0), (1.5, 255),
    ((83 - 128 + 0.5) * STEP, 83), ((200 - 128 + 0.5) * STEP, 200),
    ((200 - 128) * STEP - 1e-6, 199),
])
def test_ideal_code(vin, code):
    assert frames.ideal_code(vin, STEP) == code


def test_code_at():
    t = np.linspace(0, 100e-9, 1001)
    vectors = {"time": t, **code_bits(t, [50e-9], [0b10110010, 0b00000111], VDD)}
    assert frames.code_at(vectors, 30e-9, VDD / 2) == 178
    assert frames.code_at(vectors, 70e-9, VDD / 2) == 7


def test_average_of_constant_and_sine():
    t = np.linspace(0, 1e-6, 20001)
    v = 3e-6 + 50e-6 * np.sin(2 * np.pi * t / PERIOD + 0.7)
    start = 123e-9
    assert frames.average(t, v, start, start + 9 * PERIOD) == pytest.approx(3e-6, abs=1e-9)


@pytest.mark.parametrize("start, stop", [(-10e-9, 200e-9), (800e-9, 1.1e-6), (300e-9, 300e-9)])
def test_average_window_outside(start, stop):
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        frames.average(t, np.ones_like(t), start, stop)


def test_sampling_instants_and_done_edges():
    t = np.arange(0, 1e-6, 0.1e-9)
    rises = np.array([100e-9, 400e-9, 700e-9])
    vectors = {"time": t,
               "v(xcore.top)": pulses(t, rises, 40e-9, VDD),
               "v(done)": pulses(t, rises + 200e-9, 30e-9, VDD - 0.05)}
    logic, analog = VDD / 2 - 0.025, VDD / 2
    np.testing.assert_allclose(frames.sampling_instants(vectors, analog), rises + 40e-9, atol=1e-13)
    np.testing.assert_allclose(frames.sampling_instants(vectors, analog, after=200e-9),
                               rises[1:] + 40e-9, atol=1e-13)
    np.testing.assert_allclose(frames.done_edges(vectors, logic), rises + 200e-9, atol=1e-13)
    np.testing.assert_allclose(frames.done_edges(vectors, logic, after=350e-9),
                               rises[1:] + 200e-9, atol=1e-13)


# Convert

RELEASE = 600e-9
HELD = RELEASE + 50e-9 + 500e-9 * np.arange(8)
DONE = HELD + 9 * PERIOD
FIRE = HELD + PERIOD
CODES = [170, 1, 254, 83, 128, 40, 213, 127]
DRIFT = [1e-3, 1e-3, 1e-3, 3e-3, 1e-3, 1e-3, 1e-3, 1e-3]

# converting and power-down current of each supply, delivered
CURRENTS = {"vdda": (180e-6, 0.5e-6), "vref": (40e-6, 0.2e-6), "vddd": (300e-6, 1.5e-6)}


def convert_record(outputs=CODES, conversions=8, flipped=None):
    t = np.arange(0, 4.85e-6, 0.2e-9)
    vin = [(code - 128 + 0.5) * STEP for code in CODES]
    inputs = steps(t, HELD[:-1] + 100e-9, vin)
    cmp = [code & 1 for code in outputs]
    if flipped is not None:
        cmp[flipped] ^= 1
    vectors = {
        "time": t,
        "v(done)": pulses(t, DONE[:conversions], PERIOD, VDD - 0.05),
        "v(cmp)": steps(t, DONE - 2e-9, [0] + [(VDD - 0.05) * bit for bit in cmp]),
        **code_bits(t, DONE - 2e-9, [0] + list(outputs), VDD - 0.05),
        "v(xcore.top)": pulses(t, HELD - 40e-9, 40e-9, VDD),
        "v(xcore.latch)": pulses(t, [fire + bit * PERIOD for fire in FIRE for bit in range(8)],
                                 PERIOD / 2, VDD),
        "v(vinp_source)": 0.5 + inputs / 2,
        "v(vinn_source)": 0.5 - inputs / 2,
        "v(xcore.topn)": np.full_like(t, 0.7),
        "v(pd)": steps(t, [RELEASE], [VDD - 0.05, 0]),
    }

    # top plate ramps for 5 ns up to each first LATCH edge, drift counted over 2 ns
    ramps = [(fire - 5e-9, fire, 2.5 * drift) for fire, drift in zip(FIRE, DRIFT)]
    vectors["v(xcore.topp)"] = 0.7 + sum(pwl(t, [(start, 0), (stop, rise)]) for start, stop, rise in ramps)

    # boosted gates 1 V above their inputs while tracking, off 1.4 ns after
    # each sampling instant, and the drivers on at 3 ns
    for name in frames.boosted_saves().split()[1:]:
        vectors.setdefault(name, np.full_like(t, 0.5))
    vectors["v(vdda)"] = np.full_like(t, VDD)
    for side in "pn":
        vectors[f"v(xcore.gb{side})"] = pulses(t, HELD - 167e-9, 168e-9, 1.5)
    vectors["v(xcore.drive)"] = pulses(t, HELD + 3e-9, 300e-9, VDD)

    # supply currents with clock-rate ripple, negative while delivering
    for phase, (name, (converting, powerdown)) in enumerate(CURRENTS.items()):
        level = steps(t, [RELEASE + 20e-9], [powerdown, converting])
        ripple = 20e-6 * np.sin(2 * np.pi * t / PERIOD + phase)
        vectors[f"i({name})"] = -(level + ripple)
    return vectors


def test_convert_clean_record():
    result = convert.figures(convert_record())
    for index, code in enumerate(CODES):
        assert result[f"code_{index}"] == code
        assert result[f"ideal_{index}"] == code
    assert result["code_error_lsb"] == 0
    assert result["cmp_mismatches"] == 0
    assert result["msb_drift_mv"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("first, last", [(-2, 1), (1, -2), (2, -1), (-1, 2)])
def test_convert_code_error(first, last):
    outputs = list(CODES)
    outputs[3] += first
    outputs[6] += last
    result = convert.figures(convert_record(outputs))
    assert result["code_error_lsb"] == 2
    assert result["code_3"] == CODES[3] + first
    assert result["ideal_3"] == CODES[3]


def test_convert_currents():
    result = convert.figures(convert_record())
    assert result["vdda_current_ua"] == pytest.approx(180, abs=1e-3)
    assert result["vref_current_ua"] == pytest.approx(40, abs=1e-3)
    assert result["supply_current_ua"] == pytest.approx(220, abs=1e-3)
    assert result["powerdown_vdda_ua"] == pytest.approx(0.5, abs=1e-3)
    assert result["powerdown_vref_ua"] == pytest.approx(0.2, abs=1e-3)
    assert result["powerdown_vddd_ua"] == pytest.approx(1.5, abs=1e-3)
    assert result["powerdown_current_ua"] == pytest.approx(2.2, abs=1e-3)


def test_convert_boosted_stress():
    vectors = convert_record()
    t = vectors["time"]
    result = convert.figures(vectors)
    assert result["boost_gs_sampler7_v"] == pytest.approx(1.0)
    assert result["boost_gd_bootstrap_input_v"] == pytest.approx(1.0)
    # the charging PMOS holds VDDA between gate and drain while held
    assert result["boost_gd_bootstrap_charge_v"] == pytest.approx(VDD)
    assert result["boost_stress_v"] == pytest.approx(VDD)
    assert result["boost_release_ns"] == pytest.approx(1.58, abs=0.03)

    # for a nanosecond while tracking the N gate rises 1.9 V over its input
    # and 2.4 V over the dummy plate
    vectors["v(xcore.gbn)"] = vectors["v(xcore.gbn)"] + pwl(t, [(1.1e-6, 0), (1.1005e-6, 0.9), (1.1015e-6, 0.9), (1.102e-6, 0)])
    vectors["v(xcore.botnd)"] = vectors["v(xcore.botnd)"] - pwl(t, [(1.1e-6, 0), (1.1005e-6, 0.5), (1.1015e-6, 0.5), (1.102e-6, 0)])
    result = convert.figures(vectors)
    assert result["boost_gd_samplerd_v"] == pytest.approx(2.4)
    assert result["boost_gs_samplerd_v"] == pytest.approx(1.9)
    assert result["boost_gd_sampler7_v"] == pytest.approx(1.9)
    assert result["boost_stress_v"] == pytest.approx(2.4)


def test_convert_top_switch_stress():
    vectors = convert_record()
    t = vectors["time"]
    # the top switches' gate at 1.9 V while tracking, and the P plate kicked
    # 0.6 V down for a nanosecond there (it sits a few millivolts over VCM)
    vectors["v(vcm)"] = np.full_like(t, 0.7)
    vectors["v(xcore.gt)"] = pulses(t, HELD - 167e-9, 167e-9, 1.9)
    vectors["v(xcore.topp)"] = vectors["v(xcore.topp)"] - pwl(t, [(1.0e-6, 0), (1.0005e-6, 0.6), (1.0015e-6, 0.6), (1.002e-6, 0)])
    result = convert.figures(vectors)
    assert result["boost_gs_top_switch_p_v"] == pytest.approx(1.2)
    assert result["boost_gd_top_switch_p_v"] == pytest.approx(1.8, abs=0.01)
    assert result["boost_gd_top_switch_n_v"] == pytest.approx(1.2)
    assert result["boost_stress_v"] == pytest.approx(1.8, abs=0.01)


def test_convert_boost_release_after_drive():
    vectors = convert_record()
    t = vectors["time"]
    # the P gate of the fourth conversion falls through 0.12 V at 3.92 ns,
    # after the drivers
    vectors["v(xcore.gbp)"] = vectors["v(xcore.gbp)"] + pwl(t, [(HELD[3], 0), (HELD[3] + 1e-9, 1.5), (HELD[3] + 3e-9, 1.5), (HELD[3] + 4e-9, 0)])
    assert convert.figures(vectors)["boost_release_ns"] == pytest.approx(-0.92, abs=0.01)


def test_convert_deck_saves_the_boosted_nodes():
    saved = set()
    for line in (ROOT / "benches" / "convert.sp").read_text().splitlines():
        if line.startswith("save "):
            saved.update(line.split()[1:])
    assert set(frames.boosted_saves().split()[1:]) <= saved


@pytest.mark.parametrize("high, low, excess", [(1.35, 0.2, 0.15), (1.25, -0.1, 0.1)])
def test_convert_plate_excursions(high, low, excess):
    vectors = convert_record()
    t = vectors["time"]

    # spikes on TOPN in two frames, and one on TOPP before PD release
    spike = pulses(t, [HELD[3] + 20e-9], 1e-9, 1.0, edge=0.2e-9)
    vectors["v(xcore.topn)"] = vectors["v(xcore.topn)"] + (high - 0.7) * spike
    vectors["v(xcore.topn)"] = vectors["v(xcore.topn)"] + (low - 0.7) * pulses(t, [HELD[5] + 20e-9], 1e-9, 1.0, edge=0.2e-9)
    vectors["v(xcore.topp)"] = vectors["v(xcore.topp)"] + pulses(t, [RELEASE - 100e-9], 1e-9, 1.0, edge=0.2e-9)

    result = convert.figures(vectors)
    assert result["topn_max_v"] == pytest.approx(high, abs=1e-6)
    assert result["topn_min_v"] == pytest.approx(low, abs=1e-6)
    assert result["topp_max_v"] < 0.75
    assert result["top_max_v"] == pytest.approx(high, abs=1e-6)
    assert result["top_min_v"] == pytest.approx(low, abs=1e-6)
    assert result["top_excess_v"] == pytest.approx(excess, abs=1e-6)


def test_convert_full_scale_excess():
    vectors = convert_record()
    t = vectors["time"]

    # TOPP high in the +FS frame, TOPN low in the -FS frame, a larger spike in a mid-range frame
    vectors["v(xcore.topp)"] = vectors["v(xcore.topp)"] + 0.62 * pulses(t, [HELD[2] + 20e-9], 1e-9, 1.0, edge=0.2e-9)
    vectors["v(xcore.topn)"] = vectors["v(xcore.topn)"] - 0.78 * pulses(t, [HELD[1] + 20e-9], 1e-9, 1.0, edge=0.2e-9)
    vectors["v(xcore.topp)"] = vectors["v(xcore.topp)"] + 0.9 * pulses(t, [HELD[3] + 20e-9], 1e-9, 1.0, edge=0.2e-9)

    # TOPP steps up 2.5 mV at each frame's first LATCH edge
    result = convert.figures(vectors)
    assert result["topp_excess_positive_v"] == pytest.approx(0.705 + 0.62 - VDD, abs=1e-6)
    assert result["topn_excess_negative_v"] == pytest.approx(0.08, abs=1e-6)
    assert result["topp_excess_negative_v"] == pytest.approx(0.705 - VDD, abs=1e-6)
    assert result["topn_excess_positive_v"] == pytest.approx(0.7 - VDD, abs=1e-6)
    assert result["top_excess_v"] == pytest.approx(0.7075 + 0.9 - VDD, abs=1e-6)


def test_convert_refuses_inputs_short_of_full_scale():
    vectors = convert_record()
    for name in ("v(vinp_source)", "v(vinn_source)"):
        vectors[name] = 0.5 + 0.9 * (vectors[name] - 0.5)
    with pytest.raises(MeasureError):
        convert.figures(vectors)


@pytest.mark.parametrize("flipped", [0, 5])
def test_convert_cmp_mismatch(flipped):
    assert convert.figures(convert_record(flipped=flipped))["cmp_mismatches"] == 1


def without(vectors, name):
    return {key: value for key, value in vectors.items() if key != name}


@pytest.mark.parametrize("damage, error", [
    (lambda: convert_record(conversions=7), MeasureError),
    (lambda: without(convert_record(), "i(vref)"), KeyError),
    (lambda: {**convert_record(), "v(pd)": np.zeros_like(convert_record()["time"])}, MeasureError),
    (lambda: without(convert_record(), "v(xcore.latch)"), KeyError),
])
def test_convert_refuses(damage, error):
    with pytest.raises(error):
        convert.figures(damage())


# Decision

LATCH = 20.5e-9 + 41.667e-9 * np.arange(4)
SIGNS = [-1, 1, 1, -1]


def decision_record(rise, fall, stop=170e-9, decided=True):
    t = np.arange(0, stop, 10e-12)
    changes = [LATCH[0] + 1.2e-9, LATCH[1] + rise, LATCH[3] + fall] if decided else [LATCH[0] + 1.2e-9]
    levels = [VDD, 0.0, VDD, 0.0][:len(changes) + 1]

    # outputs part over 1 ns after each LATCH edge and reset 20 ns later
    separation = pwl(t, [point for edge in LATCH for point in
                         [(edge + 0.1e-9, 0), (edge + 1.1e-9, VDD), (edge + 19e-9, VDD), (edge + 20e-9, 0)]])
    sign = steps(t, LATCH[1:] - 5e-9, SIGNS)
    return {
        "time": t,
        "i(vvdd)": np.full_like(t, -50e-6),
        "v(vdda)": np.full_like(t, VDD),
        "v(latch)": pulses(t, LATCH[LATCH < stop], 20e-9, VDD),
        "v(cmp)": steps(t, changes, levels, edge=0.2e-9),
        "v(inp)": np.full_like(t, 0.7),
        "v(inn)": np.full_like(t, 0.7),
        "v(xdut.outp)": VDD - separation * (sign < 0),
        "v(xdut.outn)": VDD - separation * (sign > 0),
        "v(xdut.dp)": np.full_like(t, 0.3),
        "v(xdut.dn)": 0.4 - 0.24 * separation / VDD,
        "v(xdut.tail)": np.full_like(t, 0.1),
        "v(@n.xreplicap.nsg13_lv_nmos[vth])": np.full_like(t, 0.35),
        "v(@n.xreplican.nsg13_lv_nmos[vth])": np.full_like(t, 0.35),
    }


@pytest.mark.parametrize("rise, fall", [(1.10e-9, 1.35e-9), (1.35e-9, 1.10e-9)])
def test_decision_times(tmp_path, capsys, rise, fall):
    write_raw(tmp_path / "decision.raw", decision_record(rise, fall))
    assert decision.main() == 0
    result = printed(capsys.readouterr().out)
    assert result["decision_time_rise_ns"] == pytest.approx(rise * 1e9, abs=2e-4)
    assert result["decision_time_fall_ns"] == pytest.approx(fall * 1e9, abs=2e-4)
    assert result["decision_time_ns"] == pytest.approx(1.35, abs=2e-4)

    # the inn drain falls as the outputs part, so the ratio is 1.1992 at 1 mV and 1.16 at 50 mV
    assert result["vds_over_vov"] == pytest.approx(1.16, abs=2e-4)
    assert result["vds_over_vov_onset"] == pytest.approx(1.1992, abs=2e-4)
    assert result["comparator_current_ua"] == pytest.approx(50 * 41.667e-9 * 16e6, rel=1e-3)


def test_decision_skips_coupling_before_the_tail_falls(tmp_path, capsys):
    record = decision_record(1.1e-9, 1.35e-9)
    t = record["time"]

    # the tail sits at its reset level until 80 ps after each LATCH edge, while
    # clock coupling parts the outputs by 2 mV and lets them meet again
    record["v(xdut.tail)"] = 0.1 + 0.54 * pulses(t, LATCH - 1e-9, 1.08e-9, 1.0, edge=10e-12)
    record["v(xdut.outp)"] = record["v(xdut.outp)"] - pwl(t, [point for edge in LATCH for point in
                                                              [(edge + 0.02e-9, 0), (edge + 0.04e-9, 2e-3), (edge + 0.06e-9, 0)]])
    write_raw(tmp_path / "decision.raw", record)
    assert decision.main() == 0
    result = printed(capsys.readouterr().out)
    assert result["vds_over_vov_onset"] == pytest.approx(1.1992, abs=2e-4)
    assert result["vds_over_vov"] == pytest.approx(1.16, abs=2e-4)


def test_decision_needs_the_pair_on(tmp_path, capsys):
    record = decision_record(1.1e-9, 1.35e-9)
    record["v(xdut.tail)"] = np.full_like(record["time"], 0.64)
    write_raw(tmp_path / "decision.raw", record)
    assert decision.main() == 1
    assert "never on" in capsys.readouterr().err


@pytest.mark.parametrize("record", [
    {"decided": False},
    {"stop": 140e-9},
])
def test_decision_refuses(tmp_path, capsys, record):
    write_raw(tmp_path / "decision.raw", decision_record(1.1e-9, 1.35e-9, **record))
    assert decision.main() == 1
    assert capsys.readouterr().err.startswith("decision:")


# Test mode

FRAMES = 150e-9 + 500e-9 * np.arange(2)


def two_frames(above=True, held=FRAMES):
    t = np.arange(0, 0.96e-6, 0.2e-9)

    # CMP holds the judged level only from one to two periods after the second sampling instant
    cmp = pulses(t, [FRAMES[1] + PERIOD], PERIOD, VDD - 0.05)
    return {
        "time": t,
        "v(cmp)": cmp if above else VDD - 0.05 - cmp,
        "v(xcore.top)": pulses(t, held - 40e-9, 40e-9, VDD),
    }


def msb_frames(kept, held=FRAMES):
    # DAC7 rises with each MSB trial and falls at the c4 edge where the trial is dropped
    record = two_frames(held=held)
    t = record["time"]
    points = [(0.0, 0.0)]
    for index, instant in enumerate(held):
        keep = kept if index == len(held) - 1 else not kept
        points += [(instant + 1e-9, 0.0), (instant + 2e-9, VDD - 0.05)]
        if not keep:
            points += [(instant + PERIOD + 1e-9, VDD - 0.05), (instant + PERIOD + 2e-9, 0.0)]
        points += [(instant + 9 * PERIOD, VDD - 0.05 if keep else 0.0), (instant + 9 * PERIOD + 1e-9, 0.0)]
    record["v(dac7)"] = pwl(t, points)
    return record


@pytest.mark.parametrize("kept", [True, False])
def test_testmode_normal_decision(kept):
    assert testmode.decision(msb_frames(kept), False) is kept


@pytest.mark.parametrize("above", [True, False])
def test_testmode_test_decision(above):
    assert testmode.decision(two_frames(above=above), True) is above


@pytest.mark.parametrize("test_mode", [False, True])
def test_testmode_one_sampling_instant(test_mode):
    with pytest.raises(MeasureError):
        testmode.decision(msb_frames(True, held=FRAMES[:1]), test_mode)


@pytest.mark.parametrize("test_mode", [False, True])
def test_testmode_run_cut_before_the_judged_edge(test_mode):
    record = msb_frames(True)
    keep = record["time"] < FRAMES[1] + 1.2 * PERIOD
    with pytest.raises(MeasureError):
        testmode.decision({name: values[keep] for name, values in record.items()}, test_mode)


@pytest.mark.parametrize("vin, test_mode, line", [
    (-0.5 * STEP, True, ".param vin=-3.906250000e-03 tm=1 code=128"),
    (0.0, False, ".param vin=0.000000000e+00 tm=0 code=128"),
])
def test_deck(vin, test_mode, line):
    lines = testmode.deck("run/params.spice", "run/runsar_core.spice", vin, test_mode).splitlines()
    assert lines[0] == testmode.TEMPLATE.read_text().splitlines()[0]
    assert lines[1:3] == [".include run/params.spice", ".include run/runsar_core.spice"]
    assert [text for text in lines if text.startswith(".param vin")] == [line]
    assert not any("$ROOT" in text for text in lines)
    assert ".subckt runsar_core VINP VINN VCM VREF CLK PD SAMPLE FIRE" in lines


def test_deck_without_its_param_line(tmp_path, monkeypatch):
    template = tmp_path / "testmode.sp"
    template.write_text("title\n.param tm=0 vin=0 code=128\n.end\n")
    monkeypatch.setattr(testmode, "TEMPLATE", template)
    with pytest.raises(MeasureError):
        testmode.deck("run/params.spice", "run/runsar_core.spice", 0.0, True)


# midscale: the search's bracket centre, printed signed and as a size in LSB

def midscale_figures(monkeypatch, capsys, trip):
    from runsar import midscale
    monkeypatch.setattr(runner, "setting", lambda: ("run", "header", "netlist"))
    monkeypatch.setattr(testmode, "search", lambda run_dir, header, netlist, test_mode: trip)
    assert midscale.main() == 0
    return dict((name, float(value)) for name, value in
                (line.split(" = ") for line in capsys.readouterr().out.splitlines()))


@pytest.mark.parametrize("low, high, runs", [(1.2 * STEP, 1.24 * STEP, 6), (-0.325 * STEP, -0.275 * STEP, 2)])
def test_midscale_figures(monkeypatch, capsys, low, high, runs):
    result = midscale_figures(monkeypatch, capsys, testmode.Trip(low, high, runs))
    trip = (low + high) / 2
    assert result["trip_normal_mv"] == pytest.approx(1e3 * trip, abs=1e-4)
    assert result["midscale_offset_lsb"] == pytest.approx(trip / STEP, abs=1e-4)
    assert result["midscale_error_lsb"] == pytest.approx(abs(trip) / STEP, abs=1e-4)
    assert result["trip_bracket_lsb"] == pytest.approx((high - low) / STEP, abs=1e-4)
    assert result["search_runs"] == runs


def test_midscale_searches_normal_frames(monkeypatch, capsys):
    from runsar import midscale
    modes = []
    monkeypatch.setattr(runner, "setting", lambda: ("run", "header", "netlist"))
    monkeypatch.setattr(testmode, "search", lambda *args: modes.append(args[3]) or testmode.Trip(0.0, 0.01, 2))
    assert midscale.main() == 0
    assert modes == [False]


def test_midscale_fails_with_its_search(monkeypatch, capsys):
    from runsar import midscale

    def broken(*args):
        raise MeasureError("both ends decide alike")

    monkeypatch.setattr(runner, "setting", lambda: ("run", "header", "netlist"))
    monkeypatch.setattr(testmode, "search", broken)
    assert midscale.main() == 1
    assert capsys.readouterr().err.startswith("midscale:")


def test_testmode_prints_the_midscale_figures_of_its_normal_search(monkeypatch, capsys):
    trips = {False: testmode.Trip(-0.325 * STEP, -0.275 * STEP, 3), True: testmode.Trip(0.1 * STEP, 0.15 * STEP, 4)}
    monkeypatch.setattr(runner, "setting", lambda: ("run", "header", "netlist"))
    monkeypatch.setattr(testmode, "search", lambda run_dir, header, netlist, test_mode, pool: trips[test_mode])
    assert testmode.main() == 0
    result = dict((name, float(value)) for name, value in
                  (line.split(" = ") for line in capsys.readouterr().out.splitlines()))
    assert result["midscale_offset_lsb"] == pytest.approx(-0.3, abs=1e-4)
    assert result["midscale_error_lsb"] == pytest.approx(0.3, abs=1e-4)
    assert result["trip_error_lsb"] == pytest.approx(0.425, abs=1e-4)


def test_midscale_needs_the_controller_image(monkeypatch, tmp_path, capsys):
    from runsar import midscale
    monkeypatch.setattr(runner, "VVP", tmp_path / "missing.vvp")
    assert midscale.main() == 1
    assert "missing" in capsys.readouterr().err


def test_decision_integration():
    # outputs part at VDD per ns from 0.1 ns after LATCH crosses VDD/2
    result = decision.integration(decision_record(1.1e-9, 1.35e-9))
    # the 10 ps grid blurs the knee of the sampled edge by up to a step
    assert result["time"] == pytest.approx(0.1e-9 + 1e-3 / VDD * 1e-9, abs=10e-12)
    assert result["tail"] == pytest.approx(0.1)
    assert result["drain"] == pytest.approx((0.3 + 0.4 - 0.24 * 1e-3 / VDD) / 2, abs=1e-6)


def test_decision_integration_needs_the_outputs_apart():
    record = decision_record(1.1e-9, 1.35e-9)
    record["v(xdut.outp)"] = record["v(xdut.outn)"] = np.full_like(record["time"], VDD)
    with pytest.raises(MeasureError):
        decision.integration(record)
