import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from runsar.rawfile import RawFileError, read_raw

DECK = Path(__file__).parent / "cases" / "rc_step.sp"
TAU = 1e-6


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    # ngspice must be present, a missing binary fails here rather than skipping
    directory = tmp_path_factory.mktemp("rc_step")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=directory,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    files = {kind: directory / f"rc_step_{kind}.raw"
             for kind in ("binary", "ascii", "op", "ac")}
    for path in files.values():
        assert path.is_file(), f"ngspice did not write {path.name}"
    return files


def write_copy(tmp_path, content, name="copy.raw"):
    path = tmp_path / name
    path.write_bytes(content)
    return path


def data_start(content):
    for marker in (b"Binary:\n", b"Values:\n"):
        if marker in content:
            return content.index(marker) + len(marker)
    raise AssertionError("no data marker")


def point_offsets(content):
    # ngspice starts each ASCII point with its number, then one value per line
    start = data_start(content)
    return [match.start() for match in re.finditer(rb"^ *\d+\t", content[start:], re.M)]


# Reading real files

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_rc_step_matches_exponential(raw_files, kind):
    vectors = read_raw(raw_files[kind])
    assert vectors.plotname == "Transient Analysis"
    assert set(vectors) == {"time", "v(in)", "v(out)", "i(v1)"}

    time = vectors["time"]
    assert time.dtype == np.float64
    assert len(time) > 100
    assert time[-1] == pytest.approx(5e-6)
    assert np.all(np.diff(time) > 0)

    np.testing.assert_allclose(vectors["v(in)"], 1.0)
    np.testing.assert_allclose(vectors["v(out)"], 1 - np.exp(-time / TAU), rtol=0, atol=1e-4)
    np.testing.assert_allclose(vectors["i(v1)"], -1e-3 * np.exp(-time / TAU), rtol=0, atol=1e-7)

    # the 1 - 1/e point lands on tau, which catches a factor of 2 in time
    level = 1 - np.exp(-1)
    crossing = np.interp(level, vectors["v(out)"], time)
    assert crossing == pytest.approx(TAU, rel=1e-3)


def test_binary_and_ascii_agree(raw_files):
    binary = read_raw(raw_files["binary"])
    ascii = read_raw(raw_files["ascii"])
    for name in binary:
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-14, atol=1e-30)


def test_name_spellings(raw_files):
    vectors = read_raw(raw_files["binary"])
    assert vectors["out"] is vectors["v(out)"]
    assert vectors["V(OUT)"] is vectors["v(out)"]
    assert vectors["v1#branch"] is vectors["i(v1)"]
    assert vectors["v1"] is vectors["i(v1)"]
    with pytest.raises(KeyError):
        vectors["nothere"]


def test_several_plots(raw_files, tmp_path):
    # ngspice -r appends one plot after another, as this concatenation does
    transient = raw_files["binary"].read_bytes()
    operating = raw_files["op"].read_bytes()
    ascii = raw_files["ascii"].read_bytes()

    path = write_copy(tmp_path, operating + transient)
    assert read_raw(path).plotname == "Transient Analysis"
    assert read_raw(path, plot="operating point")["v(out)"] == pytest.approx([1.0])

    path = write_copy(tmp_path, transient + ascii + operating)
    assert read_raw(path).plotname == "Operating Point"
    vectors = read_raw(path, plot="Transient Analysis")
    np.testing.assert_allclose(vectors["v(out)"], read_raw(raw_files["ascii"])["v(out)"])

    with pytest.raises(RawFileError, match="no plot named"):
        read_raw(path, plot="noise analysis")


def test_complex_plot_refused(raw_files, tmp_path):
    with pytest.raises(RawFileError, match="complex"):
        read_raw(raw_files["ac"])

    # a complex plot ahead of the wanted one is skipped cleanly
    path = write_copy(tmp_path, raw_files["ac"].read_bytes() + raw_files["op"].read_bytes())
    assert read_raw(path)["v(out)"] == pytest.approx([1.0])


# Damaged files

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")
    with pytest.raises(RawFileError):
        read_raw(tmp_path)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("keep", ["header", "start", "one", "third", "half", "point", "newline", "digit"])
def test_truncated_data(raw_files, tmp_path, kind, keep):
    content = raw_files[kind].read_bytes()
    start = data_start(content)
    first_point = 4 * 8 if kind == "binary" else point_offsets(content)[1]

    # ngspice ends an ASCII file with a blank line, which can go without loss
    end = len(content) if kind == "binary" else len(content.rstrip(b"\n"))
    cut = {
        "header": start,
        "start": start + 1,
        "one": start + first_point,
        "third": start + (len(content) - start) // 3,
        "half": start + (len(content) - start) // 2 + 3,
        "point": len(content) - first_point,
        "newline": end - 1 if kind == "binary" else end,
        "digit": end - 3,
    }[keep]
    path = write_copy(tmp_path, content[:cut])
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("fraction", [0.0, 0.1, 0.4, 0.7, 0.99])
def test_truncated_header(raw_files, tmp_path, kind, fraction):
    content = raw_files[kind].read_bytes()
    cut = int(fraction * data_start(content)) - (1 if fraction > 0.9 else 0)
    path = write_copy(tmp_path, content[:max(cut, 0)])
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("change", [1, -1])
def test_wrong_point_count(raw_files, tmp_path, kind, change):
    content = raw_files[kind].read_bytes()
    count = int(content.split(b"No. Points:")[1].split(b"\n")[0])
    content = content.replace(f"No. Points: {count}".encode(),
                              f"No. Points: {count + change}".encode())
    path = write_copy(tmp_path, content)
    with pytest.raises(RawFileError, match="No. Points"):
        read_raw(path)


@pytest.mark.parametrize("line", [b"Flags: real\n", b"No. Points:", b"Plotname:"])
def test_header_field_missing(raw_files, tmp_path, line):
    content = raw_files["binary"].read_bytes()
    start = content.index(line)
    end = content.index(b"\n", start) + 1
    path = write_copy(tmp_path, content[:start] + content[end:])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_variable_count_mismatch(raw_files, tmp_path):
    content = raw_files["binary"].read_bytes().replace(b"No. Variables: 4", b"No. Variables: 3")
    path = write_copy(tmp_path, content)
    with pytest.raises(RawFileError, match="Variables"):
        read_raw(path)


@pytest.mark.parametrize("text", [b"garbage", b"1.0e-3x", b"nan", b"inf"])
def test_ascii_bad_value(raw_files, tmp_path, text):
    content = raw_files["ascii"].read_bytes()
    start = data_start(content) + point_offsets(content)[20]
    value_start = content.index(b"\t", content.index(b"\n", start)) + 1
    value_end = content.index(b"\n", value_start)
    content = content[:value_start] + text + content[value_end:]
    path = write_copy(tmp_path, content)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_binary_nan(raw_files, tmp_path):
    content = bytearray(raw_files["binary"].read_bytes())
    offset = data_start(content) + (20 * 4 + 2) * 8
    content[offset:offset + 8] = np.array([np.nan]).astype("<f8").tobytes()
    path = write_copy(tmp_path, bytes(content))
    with pytest.raises(RawFileError, match="not finite"):
        read_raw(path)


def test_not_a_raw_file(tmp_path):
    path = write_copy(tmp_path, DECK.read_bytes())
    with pytest.raises(RawFileError):
        read_raw(path)
