import shutil

import pytest

from runsar import icarus, logic, reset, vectors
from runsar.icarus import BenchError
from runsar.model import MIDSCALE


# Vector generator

@pytest.mark.parametrize("level, code", [
    (0, 128), (-1, 127), (15, 128), (16, 129), (-16, 127), (-17, 126),
    (-2048, 0), (-2033, 0), (-2032, 1), (-9999, 0),
    (2031, 254), (2032, 255), (2047, 255), (9999, 255), (37 * 16 + 5, 165),
])
def test_normal_frame_gives_ideal_code(level, code):
    frame = vectors.frame(level, False, 0, held_code=77)
    assert frame.result == code
    assert frame.code == code
    assert frame.done
    assert frame.trials[0] == MIDSCALE
    assert len(frame.trials) == 8
    assert frame.test_cmp is None


def test_test_frame_has_no_code():
    trip = (200 - MIDSCALE) * vectors.STEPS
    above = vectors.frame(trip, True, 200, held_code=77)
    below = vectors.frame(trip - 1, True, 200, held_code=77)
    for frame in (above, below):
        assert frame.result is None
        assert frame.code == 77
        assert not frame.done
        assert frame.trials == (200,)
    assert above.test_cmp is True
    assert below.test_cmp is False


@pytest.mark.parametrize("cycle, assert_ps, tm, fired", [
    (2, 30000, False, 0),
    (3, 10000, False, 0),
    (3, 30000, False, 1),
    (10, 10000, False, 7),
    (10, 30000, False, 8),
    (11, 10000, False, 0),
    (5, 10000, True, 1),
    (3, 10000, True, 0),
])
def test_powerdown_cuts_the_frame(cycle, assert_ps, tm, fired):
    powerdown = vectors.PowerDown(cycle, assert_ps, 1, 10000)
    frame = vectors.frame(500, tm, 9, held_code=77, powerdown=powerdown)
    assert len(frame.trials) == fired
    assert frame.code == vectors.RESET_CODE
    assert not frame.done
    assert frame.result is None
    assert frame.test_cmp is None


def test_sequence_is_fixed_and_covers_the_cases():
    sequence = vectors.frames()
    assert sequence == vectors.frames()
    assert len(sequence) >= 300

    normal = [frame for frame in sequence if not frame.tm and frame.powerdown is None]
    tests = [frame for frame in sequence if frame.tm and frame.powerdown is None]
    cut = [frame for frame in sequence if frame.powerdown is not None]
    assert all(frame.code == vectors.expected_code(frame.level) for frame in normal)
    assert {0, 127, 128, 255} <= {frame.code for frame in normal}
    assert {True, False} == {frame.test_cmp for frame in tests}
    assert {frame.powerdown.cycle for frame in cut} == set(range(12))
    assert any(frame.powerdown.cycles == 0 for frame in cut)
    assert any(a.tm != b.tm for a, b in zip(sequence, sequence[1:]))


def test_test_frame_keeps_the_code_before_it():
    sequence = vectors.frames()
    for before, frame in zip(sequence, sequence[1:]):
        if frame.tm and frame.powerdown is None:
            assert frame.code == before.code


def test_vector_lines(tmp_path):
    sequence = vectors.frames(random_frames=10)
    path = tmp_path / "vectors.txt"
    vectors.write(path, sequence)
    lines = path.read_text().splitlines()
    assert len(lines) == len(sequence)
    assert all(len(line.split()) == vectors.FIELDS for line in lines)
    assert lines[0].split()[:3] == [str(sequence[0].level), str(int(sequence[0].tm)), str(sequence[0].tc)]


# Bench output

def test_logic_summary():
    text = "MISMATCH 1 ns frame 3: code 4\nlogic_bench frames=399 checks=33059 mismatches=2 failed_frames=1\n"
    assert logic.parse(text) == {"frames": 399, "checks": 33059, "mismatches": 2, "failed_frames": 1}


@pytest.mark.parametrize("text", [
    "",
    "logic_bench frames=399 checks=33059 mismatches=2\n",
    "logic_bench frames=399 checks=33059 mismatches=two failed_frames=1\n",
    "logic_bench frames=399 checks=33059 mismatches=0 failed_frames=0 failed_frames=0\n",
    "logic_bench frames=1 checks=1 mismatches=0 failed_frames=0\n" * 2,
    "FATAL: cannot open vectors\n",
])
def test_logic_summary_missing_or_garbled(text):
    with pytest.raises(BenchError):
        logic.parse(text)


def test_reset_summary():
    assert reset.parse("reset_bench checks=462 unknown_outputs=0\n") == {"checks": 462, "unknown_outputs": 0}
    with pytest.raises(BenchError):
        reset.parse("reset_bench checks=462\n")
    with pytest.raises(BenchError):
        reset.parse("timeout\n")


# Both benches on the RTL, when Icarus is at hand

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_benches_pass_on_the_rtl(tmp_path):
    figures = logic.run(tmp_path)
    assert figures["failed_frames"] == 0
    assert figures["frames"] == len(vectors.frames())
    assert reset.run(tmp_path)["unknown_outputs"] == 0
    assert icarus.RTL.exists()
