import numpy as np
import pytest

from runsar import blocks, convert, runner, sndr
from runsar.measure import MeasureError
from test_model import ideal_blocks
from test_posts import CODES, STEP, convert_record, corner, printed, write_raw  # noqa: F401


def parts(**values):
    result = ideal_blocks(gain=0.9, **values)
    result.integration = {"time": 0.5e-9}
    return result


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """The convert command with its simulations replaced: the DC run reads
    convert.raw from its folder, and the block simulations return parts."""
    state = {"parts": parts(), "simulated": []}

    monkeypatch.setattr(runner, "setting", lambda: (tmp_path, "header.spice", "cells.spice"))
    monkeypatch.setattr(runner, "run_ngspice", lambda folder, text: state["simulated"].append(folder) or "")
    monkeypatch.setattr(blocks, "simulate_blocks", lambda run_dir, header, netlist: state["parts"])
    # the sine record is the model bench's business, and slow
    monkeypatch.setattr(sndr, "dynamic", lambda parts, run_dir, seed: {"sndr_db": 48.0, "enob": 7.7})
    (tmp_path / "convert").mkdir()
    return state


def test_convert_prints_the_dc_run_and_the_model(bench, tmp_path, capsys):
    vectors = convert_record()
    write_raw(tmp_path / "convert" / "convert.raw", vectors)
    assert convert.main() == 0
    result = printed(capsys.readouterr().out)

    assert bench["simulated"] == [tmp_path / "convert"]
    for name, value in convert.figures(vectors).items():
        assert result[name] == pytest.approx(value, rel=1e-5)
    assert [result[f"model_code_{index}"] for index in range(8)] == CODES
    assert result["model_error_lsb"] == 0
    assert result["model_sndr_db"] == 48.0
    assert result["array_gain"] == pytest.approx(0.9)
    assert result["cpu_s"] >= 0


@pytest.mark.parametrize("offset_lsb, error", [(2.2, 2), (-1.2, 1)])
def test_convert_model_error(bench, tmp_path, capsys, offset_lsb, error):
    # a comparator offset moves every model code by its whole LSBs
    bench["parts"] = parts(offset=0.9 * offset_lsb * STEP)
    write_raw(tmp_path / "convert" / "convert.raw", convert_record())
    assert convert.main() == 0
    result = printed(capsys.readouterr().out)
    assert result["model_error_lsb"] == error
    assert result["code_error_lsb"] == 0


def test_convert_model_error_is_the_worst_conversion(bench, tmp_path, capsys):
    outputs = list(CODES)
    outputs[3] += 3
    write_raw(tmp_path / "convert" / "convert.raw", convert_record(outputs))
    assert convert.main() == 0
    result = printed(capsys.readouterr().out)
    assert result["model_error_lsb"] == 3
    assert result["code_error_lsb"] == 3


@pytest.mark.parametrize("damage", [
    lambda vectors: convert_record(conversions=7),
    lambda vectors: {key: value for key, value in vectors.items() if key != "i(vref)"},
])
def test_convert_refuses_a_bad_record(bench, tmp_path, capsys, damage):
    write_raw(tmp_path / "convert" / "convert.raw", damage(convert_record()))
    assert convert.main() == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("convert:")
    assert "model_error_lsb" not in captured.out


def test_convert_truncated_raw(bench, tmp_path, capsys):
    path = tmp_path / "convert" / "convert.raw"
    write_raw(path, convert_record())
    content = path.read_bytes()
    path.write_bytes(content[:len(content) * 2 // 3])
    assert convert.main() == 1
    assert "truncated" in capsys.readouterr().err


def test_convert_fails_with_its_block_simulations(bench, monkeypatch, tmp_path, capsys):
    def failed(run_dir, header, netlist):
        raise MeasureError("ngspice failed in offset")

    monkeypatch.setattr(blocks, "simulate_blocks", failed)
    write_raw(tmp_path / "convert" / "convert.raw", convert_record())
    assert convert.main() == 1
    assert "ngspice failed in offset" in capsys.readouterr().err


def test_convert_without_its_raw_file(bench, capsys):
    assert convert.main() == 1
    assert capsys.readouterr().err.startswith("convert:")
