#!/usr/bin/env python3
"""VDDD current of the routed SAR controller while it converts, by cell group, on the kit's cell transistors."""

import argparse
import re
import sys
from pathlib import Path

import powerdown
from powerdown import CELL_SPICE, EDGE, LOAD_FARADS, PERIOD, SOURCE_OHMS, PowerDownError, node

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

# The figure's corner
PROCESS = "tt"
VDDA = 1.20
VDDD = VDDA - powerdown.SUPPLY_DROP
TEMP = 27

# Times in CLK periods from t = 0, with PD released in the low phase of
# period 0. The synchroniser passes the third edge after release (period 3),
# so the first frame's MSB is compared in the low phase of period 7 and its
# DONE edge is at period 15. The current is averaged over that frame, from a
# quarter period after its first edge to a quarter period after DONE.
RELEASE = 0.75 * PERIOD
FRAME_START = 3.25 * PERIOD
FIRST_TRIAL = 7
DONE_EDGE = 15
FRAME_END = (DONE_EDGE + 0.25) * PERIOD
# The comparator's SR latch settles CMP about this long after CLK falls.
DECISION_DELAY = 1e-9
# The frame converts an input at this code. Its decisions alternate, so CMP
# changes at every trial.
CODE = 0xAA

RESULT_PORTS = ["done", *(f"code[{bit}]" for bit in range(8))]
LOADED_OUTPUTS = [*(f"dac[{bit}]" for bit in range(8)), "sample", "fire"]
GROUPS = ("clock", "flops", "logic", "root")
CLOCK_TREE = ("clkbuf_", "clkload", "delaybuf_")
KEPT_CELLS = ("root_gate.", "pd_delay.")


def group(instance, cell):
    """Cell group of an instance: the clock tree with its gate and delay buffers,
    the flip-flops, the root gate with the PD delay, and the rest of the logic."""
    if instance.startswith(KEPT_CELLS):
        return "root"
    if instance.startswith(CLOCK_TREE) or cell.startswith("sg13g2_lgcp"):
        return "clock"
    if re.match(r"sg13g2_(s?df|dl[hl])", cell):
        return "flops"
    return "logic"


# Loads of the analog core

def loads_deck():
    """The core's blocks that take the controller's outputs, each of those inputs stepped up once.

    The drivers are on and CLK is high, as when the controller's outputs change.
    VDDD supplies the charge of a rising edge, so each load is that charge over VDDD."""
    rise, stop = 1e-9, 4e-9
    nodes = [node(port) for port in LOADED_OUTPUTS]
    lines = [
        f"* runsar core inputs as loads of the controller, {PROCESS}, VDDA {VDDA:.2f} V, {TEMP} C",
        *powerdown.header_lines(PROCESS, TEMP),
        f".include {CIRCUITS / 'runsar_driver.sp'}",
        f".include {CIRCUITS / 'runsar_timing.sp'}",
        "",
        "* Supplies and static inputs",
        f"Vvdda vdda 0 {VDDA:.4f}",
        "Vvref vref 0 1.0",
        f"Vdrive drive 0 {VDDA:.4f}",
        f"Vclk clk 0 {VDDA:.4f}",
        "Vpd pd 0 0",
        "",
        "* Controller outputs",
        *(f"V{name} {name} 0 pwl(0 0 {rise:g} 0 {rise + 0.2e-9:g} {VDDD:.4f})" for name in nodes),
        "",
        "* Core blocks",
        f"Xdriver {' '.join(f'dac{bit}' for bit in range(7, -1, -1))} drive",
        "+ botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpd",
        "+ botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnd vref vdda 0 runsar_driver",
        "Xtiming clk pd sample fire top topb topliftb trackb boost boostb liftb drive_out latch pdb pda vdda 0 runsar_timing",
        "",
        f".tran 10p {stop:g}",
        ".control",
        "set num_threads=1",
        "run",
    ]
    for name in nodes:
        lines += [
            f"meas tran charge_{name} integ i(V{name}) from={rise - 0.5e-9:g} to={stop:g}",
            f"let load_{name}_ff = -1e15 * charge_{name} / {VDDD:.4f}",
            f"print load_{name}_ff",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", [f"load_{name}_ff" for name in nodes]


def core_loads(folder):
    """Load of each output that the core takes, in farads."""
    text, names = loads_deck()
    figures = powerdown.read_figures(powerdown.simulate(folder, "loads", text), names)
    loads = {}
    for port in LOADED_OUTPUTS:
        farads = figures[f"load_{node(port)}_ff"] * 1e-15
        if not 0 < farads < 1e-12:
            raise PowerDownError(f"a load of {farads:g} F on {port} from the core's blocks")
        loads[port] = farads
    return loads


def describe(loads):
    return "core loads: " + ", ".join(f"{port} {farads * 1e15:.2f} fF" for port, farads in loads.items())


# Controller while converting

def decisions():
    """CMP as PWL points: the frame's decisions, MSB first, each set after CLK falls in its trial."""
    points = [(0.0, 0.0)]
    level = 0.0
    for trial in range(8):
        target = VDDD * ((CODE >> (7 - trial)) & 1)
        if target != level:
            settle = (FIRST_TRIAL + trial + 0.5) * PERIOD + DECISION_DELAY
            points += [(settle - EDGE, level), (settle, target)]
            level = target
    return points


def deck(netlist, subcircuit_path, supplies, loads):
    nodes = powerdown.port_nodes(netlist)
    pwl = " ".join(f"{time:.4g} {level:.4f}" for time, level in decisions())

    lines = [
        f"* runsar SAR controller converting, VDDD {VDDD:.2f} V, {PROCESS}, {TEMP} C",
        *powerdown.header_lines(PROCESS, TEMP),
        f".include {CELL_SPICE}",
        f".include {subcircuit_path}",
        "",
        "* Supplies, one a cell group",
        *(f"V{supply} {supply} 0 {VDDD:.4f}" for supply in supplies),
        "Vvss vss 0 0",
        "",
        "* Clock through its source resistance",
        f"Vclk clk_source 0 pulse(0 {VDDD:.4f} 0 {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        f"Rclk clk_source {node(powerdown.CLOCK)} {SOURCE_OHMS}",
        "",
        "* PD released in a low clock phase",
        f"Vpd pd 0 pwl(0 {VDDD:.4f} {RELEASE - EDGE:g} {VDDD:.4f} {RELEASE:g} 0)",
        "",
        "* Decisions of the frame",
        f"Vcmp cmp_source 0 pwl({pwl})",
        f"Rcmp cmp_source {node('cmp')} {SOURCE_OHMS}",
        "",
        "* Normal frame",
        *(f"V{node(port)} {node(port)} 0 0" for port in powerdown.INPUTS if port.startswith(("tm", "tc"))),
        "",
        "* Loads of the core's gates, and of the pins",
    ]
    for port in powerdown.outputs(netlist):
        lines.append(f"C{node(port)} {node(port)} 0 {loads.get(port, LOAD_FARADS):.4g}")
    lines += [
        "",
        f"Xcontroller {' '.join(nodes + supplies)} vss {netlist.name}",
        "",
        # Steps of at most 0.2 ns: with 1 ns the solver lost node cmp, which only
        # gate inputs load behind its source, at a clock edge in the search
        f".tran 50p {FRAME_END:g} 0 0.2n",
        ".control",
        "set num_threads=1",
        "run",
        "rusage time",
    ]
    for supply in supplies:
        lines += [
            f"meas tran average_{supply} avg i(V{supply}) from={FRAME_START:g} to={FRAME_END:g}",
            f"let current_{supply}_ua = -1e6 * average_{supply}",
            f"print current_{supply}_ua",
        ]
    for port in RESULT_PORTS:
        lines += [
            f"meas tran level_{node(port)} find v({node(port)}) at={FRAME_END:g}",
            f"print level_{node(port)}",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_code(figures):
    """DONE and CODE after the frame, from the deck's levels, must give the code that CMP decided."""
    code = sum(1 << bit for bit in range(8) if figures[f"level_code{bit}"] > VDDD / 2)
    done = figures["level_done"] > VDDD / 2
    if code != CODE or not done:
        raise PowerDownError(f"the frame gave CODE 0x{code:02X} with DONE {int(done)}, where CMP decided 0x{CODE:02X}")


def measure(netlist, folder):
    """Simulate the routed netlist converting and return its VDDD currents in uA, and the loads used."""
    loads = core_loads(folder / "loads")
    text, supplies = powerdown.subcircuit(netlist, lambda instance, cell: f"vddd_{group(instance, cell)}")
    missing = [name for name in GROUPS if f"vddd_{name}" not in supplies]
    if missing:
        raise PowerDownError(f"no cells in the groups {missing}")
    folder.mkdir(parents=True, exist_ok=True)
    subcircuit_path = folder / "controller.spice"
    subcircuit_path.write_text(text)

    names = [f"current_{supply}_ua" for supply in supplies]
    names += [f"level_{node(port)}" for port in RESULT_PORTS]
    output = powerdown.simulate(folder, "converting", deck(netlist, subcircuit_path, supplies, loads))
    figures = powerdown.read_figures(output, names)
    check_code(figures)

    currents = {f"controller_converting_{name}_ua": figures[f"current_vddd_{name}_ua"] for name in GROUPS}
    currents = {"controller_converting_ua": sum(currents.values()), **currents}
    return currents, loads


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "flow" / powerdown.ROUTED,
                        help="routed CDL netlist, by default the one of make flow")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "converting",
                        help="run folder, outside the repository")
    arguments = parser.parse_args()

    netlist = powerdown.routed_netlist(arguments.netlist.resolve())
    currents, loads = measure(netlist, arguments.work.resolve())
    print(describe(loads))
    for name, value in currents.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except PowerDownError as error:
        print(f"converting: {error}", file=sys.stderr)
        sys.exit(1)
