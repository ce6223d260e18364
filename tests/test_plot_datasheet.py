import numpy as np
import pytest

from scripts.plot_datasheet import (DatasheetError, check_runs, comparator_source, load_decision,
                                    load_offset, parse_figures, parse_values, parse_where,
                                    main, read_columns, require, spice_number)

LOG = """\
array_gain = 0.930949
comparator_offset_mv = 0.195496
sndr_db = 46.1279
enob = 7.37008
sfdr_db = 61.8859
thd_db = -61.6473
tone_khz = 999.512
"""

VALUES = """\
row,where,value,unit,netlist
decision_time,tt_1p20V_27C small=0.5m,2.1,ns,configured
decision_time,tt_1p20V_27C small=10m,1.0,ns,configured
decision_time,ss_1p08V_m40C small=0.5m,3.2,ns,configured
decision_time_slow,ss_1p08V_m40C small=0.5m,3.2,ns,configured
offset_sigma,"tt_1p20V_27C, sigma of 30 samples",2.283,mV,configured
"""


EXTRACTED = "* runsar_comparator, extracted by Magic\n.subckt runsar_comparator INP INN LATCH PDB CMP VDDA VSS\n"


def write_out(root, bench, text, folders, cells=EXTRACTED):
    """A signoff sim --out folder: values.csv, and run folders with the post script's log."""
    spec = root / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(text)
    for folder, log in folders.items():
        (spec / bench / folder).mkdir(parents=True)
        (spec / bench / folder / "post.log").write_text(log)
        (spec / bench / folder / "cells.spice").write_text(cells)
    return root


def offset_out(root, offsets, sigma=None):
    sigma = np.std(offsets, ddof=1) if sigma is None else sigma
    text = ("row,where,value,unit,netlist\n"
            f'offset_sigma,"tt_1p20V_27C, sigma of {len(offsets)} samples",{sigma},mV,configured\n'
            f'offset_sigma_stretch,"tt_1p20V_27C, sigma of {len(offsets)} samples",{sigma},mV,configured\n')
    folders = {f"tt_1p20V_27C_sample_{sample}": f"offset_mv = {value}\n"
               for sample, value in enumerate(offsets, 1)}
    return write_out(root, "offset", text, folders)


# figures from a command log

def test_figures_parsed():
    figures = parse_figures(LOG + "ngspice-45 done\n")
    assert figures["sndr_db"] == pytest.approx(46.1279)
    assert figures["thd_db"] == pytest.approx(-61.6473)
    assert len(figures) == 7
    assert require(figures, ["sfdr_db", "enob"], "log") == [pytest.approx(61.8859), pytest.approx(7.37008)]


def test_missing_figure_refused():
    figures = parse_figures(LOG.replace("sfdr_db = 61.8859\n", ""))
    with pytest.raises(DatasheetError, match="sfdr_db"):
        require(figures, ["sndr_db", "sfdr_db"], "command.log")


@pytest.mark.parametrize("line", ["sndr_db = 46.1x", "sndr_db = ", "sndr_db = nan", "sndr_db = 46 dB"])
def test_garbled_figure_refused(line):
    with pytest.raises(DatasheetError, match="sndr_db"):
        parse_figures(LOG + line + "\n")


# values.csv

def test_spice_numbers():
    assert spice_number("0.5m") == pytest.approx(5e-4)
    assert spice_number("100m") == pytest.approx(0.1)
    assert spice_number("1e-3") == pytest.approx(1e-3)
    assert spice_number("2Meg") == pytest.approx(2e6)
    with pytest.raises(DatasheetError):
        spice_number("1mm")


def test_where_split():
    assert parse_where("tt_1p20V_27C small=0.5m") == ("tt_1p20V_27C", {"small": pytest.approx(5e-4)}, None)
    assert parse_where("tt_1p20V_27C sample 12") == ("tt_1p20V_27C", {}, 12)
    assert parse_where("tt_1p20V_27C, sigma of 30 samples") == ("tt_1p20V_27C", {}, None)
    with pytest.raises(DatasheetError):
        parse_where("tt_1p20V_27C sample x")


def test_values_parsed():
    rows = parse_values(VALUES)
    assert len(rows) == 5
    assert rows[0]["corner"] == "tt_1p20V_27C"
    assert rows[0]["changes"]["small"] == pytest.approx(5e-4)
    assert rows[0]["value"] == pytest.approx(2.1)
    assert rows[4]["corner"] == "tt_1p20V_27C" and rows[4]["unit"] == "mV"


@pytest.mark.parametrize("text", [
    VALUES.replace("row,where", "name,where"),
    VALUES + "decision_time,tt_1p20V_27C small=0.1,,ns,layout\n",
    VALUES + "decision_time,tt_1p20V_27C small=0.1,1.0,ns\n",
    VALUES + "decision_time,tt_1p20V_27C small=0.1,fast,ns,layout\n",
])
def test_garbled_values_refused(text):
    with pytest.raises(DatasheetError):
        parse_values(text)


# whole loads

def test_decision_sweep(tmp_path):
    folders = dict.fromkeys(["tt_1p20V_27C_small_0.5m", "tt_1p20V_27C_small_10m", "ss_1p08V_m40C_small_0.5m"], "")
    out = write_out(tmp_path / "sweep", "decision", VALUES, folders)
    with pytest.raises(DatasheetError, match="ss_1p08V_m40C"):
        load_decision([out], ["tt_1p20V_27C", "ss_1p08V_m40C"])
    decision = load_decision([out], ["tt_1p20V_27C"])
    assert decision["source"] == "extracted comparator"
    levels, times = zip(*decision["points"]["tt_1p20V_27C"].items())
    assert levels == pytest.approx((5e-4, 0.01))
    assert times == pytest.approx((2.1, 1.0))


def test_failed_run_refused(tmp_path):
    folders = dict.fromkeys(["tt_1p20V_27C_small_0.5m", "tt_1p20V_27C_small_10m", "tt_1p20V_27C_small_100m"], "")
    out = write_out(tmp_path / "sweep", "decision", VALUES, folders)
    rows = [row for row in parse_values(VALUES) if row["row"] == "decision_time"]
    with pytest.raises(DatasheetError, match="small_100m"):
        check_runs(out, "decision", rows, "values.csv")


def test_schematic_named(tmp_path):
    out = write_out(tmp_path / "sweep", "decision", VALUES, {"tt_1p20V_27C_small_0.5m": ""},
                    cells=".subckt runsar_comparator INP INN LATCH PDB CMP VDDA VSS\n")
    assert comparator_source(out, "decision") == "comparator schematic"


def test_offset_samples(tmp_path):
    out = offset_out(tmp_path / "offset", [0.1, -0.2, 0.3, 0.4])
    offset = load_offset(out, 4)
    assert offset["corner"] == "tt_1p20V_27C"
    assert offset["offsets"] == pytest.approx([0.1, -0.2, 0.3, 0.4])
    with pytest.raises(DatasheetError, match="4 offset samples, expected 30"):
        load_offset(out, 30)


def test_offset_sigma_disagrees(tmp_path):
    out = offset_out(tmp_path / "offset", [0.1, -0.2, 0.3, 0.4], sigma=2.0)
    with pytest.raises(DatasheetError, match="sigma"):
        load_offset(out, 4)


def test_offset_sample_without_figure(tmp_path):
    out = offset_out(tmp_path / "offset", [0.1, -0.2, 0.3, 0.4])
    (out / "spec" / "offset" / "tt_1p20V_27C_sample_2" / "post.log").write_text("offset: only 1 LATCH edges\n")
    with pytest.raises(DatasheetError, match="sample_2.*offset_mv"):
        load_offset(out, 4)


def test_missing_file_refused(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        load_offset(tmp_path, 30)


def test_nothing_drawn_on_failure(tmp_path, capsys):
    doc = tmp_path / "doc"
    assert main(["--model", str(tmp_path / "model"), "--doc", str(doc)]) == 1
    assert "command.log" in capsys.readouterr().err
    assert not doc.exists()


# text tables

def test_columns(tmp_path):
    path = tmp_path / "model_linearity.txt"
    np.savetxt(path, [[0, np.nan, np.nan], [1, 0.0, 0.03125]], header="code inl_lsb dnl_lsb")
    data = read_columns(path, ["code", "inl_lsb", "dnl_lsb"])
    assert data["dnl_lsb"][1] == pytest.approx(0.03125)
    with pytest.raises(DatasheetError, match="header"):
        read_columns(path, ["frequency_hz", "power_dbfs"])
    path.write_text("# code inl_lsb dnl_lsb\n")
    with pytest.raises(DatasheetError):
        read_columns(path, ["code", "inl_lsb", "dnl_lsb"])
