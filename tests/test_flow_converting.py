import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import converting  # noqa: E402
import powerdown  # noqa: E402
from powerdown import PowerDownError  # noqa: E402
from test_flow_powerdown import CASE, PINS  # noqa: E402


# Cell groups

def test_cell_groups():
    netlist = powerdown.read_cdl(CASE, PINS)
    groups = {name: converting.group(name, cell) for name, (cell, _) in netlist.instances.items()}
    assert [name for name, group in groups.items() if group == "root"] == [
        "root_gate.invert", "root_gate.gate", "pd_delay.first", "pd_delay.second", "pd_delay.third"]
    assert [name for name, group in groups.items() if group == "clock"] == ["clkbuf_0_awake_clk", "clock_gate.gate"]
    assert [name for name, group in groups.items() if group == "flops"] == ["pd_meta$_DFF_PP1_", "cycle[0]$_DFF_PP0_"]
    assert [name for name, group in groups.items() if group == "logic"] == ["_101_", "_102_", "_103_", "place4"]


def test_subcircuit_supply_by_group():
    netlist = powerdown.read_cdl(CASE, PINS)
    text, supplies = powerdown.subcircuit(netlist, lambda instance, cell: f"vddd_{converting.group(instance, cell)}")
    assert supplies == ["vddd_root", "vddd_clock", "vddd_flops", "vddd_logic"]
    assert text.splitlines()[0].endswith(" tm vddd_root vddd_clock vddd_flops vddd_logic VSS")
    assert "Xclock_gate.gate gated_clk clknet_0_awake_clk clock_gate.enable vddd_clock VSS sg13g2_lgcp_1" in text
    assert "X_102_ dac[0] cycle[0] cmp_out vddd_logic VSS sg13g2_nand2_1" in text


# Frame

def test_decisions_follow_the_code():
    points = converting.decisions()
    times = [time for time, _ in points]
    assert times == sorted(times)

    def level(when):
        return max((point for point in points if point[0] <= when), key=lambda point: point[0])[1]

    for trial in range(8):
        low_phase = (converting.FIRST_TRIAL + trial + 0.5) * converting.PERIOD
        edge = low_phase + converting.PERIOD / 2
        # set early in the low phase, and held over the rising edge that registers it
        assert all(time < low_phase + converting.PERIOD / 4 for time in times if low_phase < time < edge)
        assert level(edge) == pytest.approx(converting.VDDD * ((converting.CODE >> (7 - trial)) & 1))
    # one whole frame of twelve clock periods, ending just after DONE
    assert converting.FRAME_END - converting.FRAME_START == pytest.approx(12 * converting.PERIOD)
    assert converting.FRAME_END - converting.DONE_EDGE * converting.PERIOD == pytest.approx(converting.PERIOD / 4)


def levels(code, done=1):
    figures = {"level_done": converting.VDDD * done}
    figures.update({f"level_code{bit}": converting.VDDD * ((code >> bit) & 1) for bit in range(8)})
    return figures


def test_code_checked():
    converting.check_code(levels(converting.CODE))


@pytest.mark.parametrize("code, done", [
    (converting.CODE ^ 0x01, 1),
    (converting.CODE ^ 0x80, 1),
    (0x00, 1),
    (converting.CODE, 0),
])
def test_wrong_code_fails(code, done):
    with pytest.raises(PowerDownError, match="frame"):
        converting.check_code(levels(code, done))


def test_loads_deck_follows_the_core_subcircuits():
    text, names = converting.loads_deck()
    assert names == [f"load_dac{bit}_ff" for bit in range(8)] + ["load_sample_ff", "load_fire_ff"]
    lines = dict(powerdown.logical_lines(text)).values()
    for block, instance in (("runsar_driver", "Xdriver"), ("runsar_timing", "Xtiming")):
        source = converting.CIRCUITS / f"{block}.sp"
        assert f".include {source}" in lines
        pins = next(line.split()[2:] for _, line in powerdown.logical_lines(source.read_text())
                    if line.split()[:2] == [".subckt", block])
        nets = next(line.split()[1:-1] for line in lines if line.startswith(instance + " "))
        assert len(nets) == len(pins)
        named = [(pin, net) for pin, net in zip(pins, nets) if pin.startswith(("DAC", "SAMPLE", "FIRE"))]
        assert named and all(net == pin.lower() for pin, net in named)
