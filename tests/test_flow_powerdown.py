import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import powerdown  # noqa: E402
from powerdown import PowerDownError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "routed_small.cdl"

# The kit's pin order of the cells in the case
PINS = {
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_and2_1": ["X", "A", "B", "VDD", "VSS"],
    "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"],
    "sg13g2_buf_2": ["X", "A", "VDD", "VSS"],
    "sg13g2_dlygate4sd3_1": ["X", "A", "VDD", "VSS"],
    "sg13g2_lgcp_1": ["GCLK", "CLK", "GATE", "VDD", "VSS"],
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
}


def read(tmp_path, old=None, new=None):
    text = CASE.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "6_final.cdl"
    path.write_text(text)
    return powerdown.read_cdl(path, PINS)


# Reading the CDL

def test_cdl_read_with_plain_names():
    netlist = powerdown.read_cdl(CASE, PINS)
    assert netlist.name == "runsar_sar"
    assert netlist.ports[:4] == ["clk", "cmp", "cmp_out", "code[0]"]
    assert "VDD" not in netlist.ports and len(netlist.ports) == 18
    assert len(netlist.instances) == 13
    assert netlist.instances["pd_delay.second"] == (
        "sg13g2_dlygate4sd3_1",
        {"X": "pd_delay.pd_partial[1]", "A": "pd_delay.pd_partial[0]", "VDD": "VDD", "VSS": "VSS"},
    )
    assert netlist.instances["cycle[0]$_DFF_PP0_"][1]["Q"] == "cycle[0]"


@pytest.mark.parametrize("old, new, message", [
    ("X_103_ reset pd", "R_103_ reset pd", "line"),
    ("sg13g2_nand2_1", "sg13g2_nand2_4", "lacks"),
    ("X_101_ _001_ cycle\\[0\\] VDD", "X_101_ _001_ VDD", "pins"),
    (".ENDS runsar_sar", "", "no whole subcircuit"),
    ("tc[7] tm VDD VSS", "tc[7] tm VSS", "VDD"),
    ("X_103_ reset pd", "X_101_ reset pd", "two instances"),
    # a bus bit and an escaped name that would be one net
    ("X_103_ reset pd", "X_103_ cycle[0] pd", "one net"),
    ("Xplace4", ".SUBCKT other a b\nXplace4", "line"),
])
def test_cdl_faults(tmp_path, old, new, message):
    with pytest.raises(PowerDownError, match=message):
        read(tmp_path, old, new)


def test_cdl_missing(tmp_path):
    with pytest.raises(PowerDownError, match="cannot read"):
        powerdown.read_cdl(tmp_path / "6_final.cdl", PINS)


# Supply pins

def test_every_cell_powered():
    assert powerdown.unpowered_pins(powerdown.read_cdl(CASE, PINS)) == []


def test_unpowered_pins_counted(tmp_path):
    # a dont-touch cell skipped by global_connect, and a cell with its supplies swapped
    netlist = read(tmp_path, "root_gate.awake pd VDD VSS", "root_gate.awake pd _unconnected_8 _unconnected_9")
    netlist.instances["_103_"][1].update(VDD="VSS", VSS="VDD")
    assert powerdown.unpowered_pins(netlist) == [
        "root_gate.invert.VDD on _unconnected_8", "root_gate.invert.VSS on _unconnected_9",
        "_103_.VDD on VSS", "_103_.VSS on VDD",
    ]


def test_subcircuit_refuses_unpowered_cells(tmp_path):
    netlist = read(tmp_path, "root_gate.awake pd VDD VSS", "root_gate.awake pd _unconnected_8 _unconnected_9")
    with pytest.raises(PowerDownError, match="2 supply pins"):
        powerdown.subcircuit(netlist)


# Deck writer

def test_subcircuit_one_supply():
    text, supplies = powerdown.subcircuit(powerdown.read_cdl(CASE, PINS))
    lines = text.splitlines()
    assert supplies == ["VDD"]
    assert lines[0].startswith(".subckt runsar_sar clk cmp cmp_out code[0] dac[0]")
    assert lines[0].endswith(" tm VDD VSS")
    assert "Xpd_delay.second pd_delay.pd_partial[1] pd_delay.pd_partial[0] VDD VSS sg13g2_dlygate4sd3_1" in lines
    assert "\\" not in text
    assert lines[-1] == ".ends runsar_sar"
    assert len(lines) == 15


def test_subcircuit_supply_by_instance():
    netlist = powerdown.read_cdl(CASE, PINS)
    text, supplies = powerdown.subcircuit(netlist, lambda instance, cell: "vdd_root" if "_gate." in instance else "VDD")
    assert supplies == ["vdd_root", "VDD"]
    assert text.splitlines()[0].endswith(" tm vdd_root VDD VSS")
    assert "Xroot_gate.gate awake_clk clk root_gate.awake vdd_root VSS sg13g2_and2_1" in text
    assert "Xclock_gate.gate gated_clk clknet_0_awake_clk clock_gate.enable vdd_root VSS sg13g2_lgcp_1" in text
    assert "X_102_ dac[0] cycle[0] cmp_out VDD VSS sg13g2_nand2_1" in text


def test_port_nodes_join_cmp():
    netlist = powerdown.read_cdl(CASE, PINS)
    nodes = powerdown.port_nodes(netlist)
    assert nodes[:5] == ["clk", "cmp", "cmp", "code0", "dac0"]
    assert powerdown.outputs(netlist) == ["code[0]", "dac[0]", "done", "fire", "sample"]


def test_port_nodes_need_every_input(tmp_path):
    netlist = read(tmp_path, "tc[7] tm VDD", "tc[7] VDD")
    with pytest.raises(PowerDownError, match="tm"):
        powerdown.port_nodes(netlist)


# Kit cells

def test_kit_cells_in_place():
    powerdown.check_kit_cells(powerdown.read_cdl(CASE, PINS))


@pytest.mark.parametrize("old, new, message", [
    # clk on a flop as well as on the root gate
    ("cycle\\[0\\] gated_clk", "cycle\\[0\\] clk", "alone"),
    # CLK and enable swapped on the AND gate
    ("awake_clk clk root_gate.awake", "awake_clk root_gate.awake clk", "root_gate.gate"),
    # the root gate resized or restructured
    ("VSS sg13g2_and2_1", "VSS sg13g2_nand2_1", "root_gate.gate"),
    ("root_gate.awake pd VDD VSS sg13g2_inv_1", "root_gate.awake pd VDD VSS sg13g2_buf_2", "root_gate.invert"),
    # one delay cell bypassed
    ("pd_delay.pd_late pd_delay.pd_partial\\[1\\]", "pd_delay.pd_late pd", "third"),
    # a second latch-based gate
    ("Xplace4", "Xextra other clknet_0_awake_clk clock_gate.enable VDD VSS sg13g2_lgcp_1\nXplace4", "lgcp"),
])
def test_kit_cells_faults(tmp_path, old, new, message):
    with pytest.raises(PowerDownError, match=message.replace(".", r"\.")):
        powerdown.check_kit_cells(read(tmp_path, old, new))


@pytest.mark.parametrize("assigns, good", [
    (" assign cmp_out = cmp;\n", True),
    ("", False),
    (" assign cmp_out = cmp;\n assign done_out = clk;\n", False),
])
def test_assigns_that_the_cdl_drops(tmp_path, assigns, good):
    verilog = tmp_path / "6_final.v"
    verilog.write_text(f"module runsar_sar (clk, cmp, cmp_out);\n input clk;\n{assigns}endmodule\n")
    if good:
        powerdown.check_assigns(verilog)
    else:
        with pytest.raises(PowerDownError, match="assigns"):
            powerdown.check_assigns(verilog)


# ngspice's figures

def test_figures_read_from_the_log():
    output = "Note: x\ncontroller_static_ua = 1.290900e+00\ncontroller_powerdown_ua = 1.290400e+00\n"
    figures = powerdown.read_figures(output)
    assert figures == {"controller_static_ua": pytest.approx(1.2909), "controller_powerdown_ua": pytest.approx(1.2904)}


@pytest.mark.parametrize("output", [
    "controller_static_ua = 1.29\n",
    "controller_static_ua = 1.29\ncontroller_powerdown_ua = nanx\n",
    "",
])
def test_figures_missing_or_garbled(output):
    with pytest.raises(PowerDownError):
        powerdown.read_figures(output)
