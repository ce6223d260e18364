#!/usr/bin/env python3
"""VDDD current of the routed SAR controller in power-down, on the kit's cell transistors."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
CELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
ROUTED = Path("results") / "ihp-sg13g2" / "runsar_sar" / "base" / "6_final.cdl"

PERIOD = 41.67e-9
EDGE = 1e-9
SOURCE_OHMS = 50
# The current is periodic in the clock, so two whole periods average it.
SETTLE_PERIODS = 1
MEASURED_PERIODS = 2
LOAD_FARADS = 10e-15
SUPPLY_DROP = 0.05

# The figure's corner, whatever corner a caller runs at
PROCESS = "ff"
VDD = 1.32
TEMP = 85

SUPPLIES = ("VDD", "VSS")
CLOCK = "clk"
INPUTS = ("clk", "pd", "tm", "cmp", *(f"tc[{bit}]" for bit in range(8)))
HIGH_INPUTS = ["pd"]
# CMP passes through the controller as an assign, which write_cdl leaves out,
# so the decks put both ports on one node.
JOINED_PORTS = {"cmp_out": "cmp"}
FIGURES = ("controller_static_ua", "controller_powerdown_ua")

# Cells instantiated in the RTL, by instance name in the routed netlist, with
# the net of some pins, given by name or as the net of another cell's pin
KIT_CELLS = {
    "root_gate.invert": ("sg13g2_inv_1", {"A": "pd"}),
    "root_gate.gate": ("sg13g2_and2_1", {"A": "clk", "B": ("root_gate.invert", "Y")}),
    "pd_delay.first": ("sg13g2_dlygate4sd3_1", {"A": "pd"}),
    "pd_delay.second": ("sg13g2_dlygate4sd3_1", {"A": ("pd_delay.first", "X")}),
    "pd_delay.third": ("sg13g2_dlygate4sd3_1", {"A": ("pd_delay.second", "X")}),
    "clock_gate.gate": ("sg13g2_lgcp_1", {"CLK": None}),
}


class PowerDownError(Exception):
    pass


# Routed netlist

@dataclass
class Netlist:
    name: str
    ports: list
    instances: dict


def logical_lines(text):
    """Numbered lines of a SPICE or CDL file, continuations joined, comments and blanks left out."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:]}")
        elif line.strip() and not line.startswith("*"):
            lines.append((number, line))
    return lines


def cell_pins(path):
    """Pin order of every subcircuit in the kit's cell netlist."""
    pins = {}
    for _, line in logical_lines(path.read_text()):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def read_cdl(path, pins):
    """The routed subcircuit of a CDL netlist, every instance checked against the kit's pin order.

    Escaped brackets of flattened names (cycle\\[0\\]) are made plain."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PowerDownError(f"cannot read {path}: {error}") from None

    originals = {}

    def plain(name):
        simple = name.replace("\\", "")
        if originals.setdefault(simple, name) != name:
            raise PowerDownError(f"{name} and {originals[simple]} are one net once made plain in {path}")
        return simple

    name, ports, instances, ended = None, [], {}, False
    for number, line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].upper()
        if keyword == ".SUBCKT" and name is None and len(fields) > 2:
            name = fields[1]
            ports = [plain(port) for port in fields[2:]]
        elif keyword == ".ENDS" and name is not None and not ended:
            ended = True
        elif keyword.startswith("X") and name is not None and not ended and len(fields) > 2:
            instance, cell = fields[0][1:].replace("\\", ""), fields[-1]
            nets = [plain(net) for net in fields[1:-1]]
            if cell not in pins:
                raise PowerDownError(f"{instance} is a {cell}, which the kit's cell netlist lacks ({path})")
            if len(nets) != len(pins[cell]):
                raise PowerDownError(f"{instance} has {len(nets)} nets for the {len(pins[cell])} pins of {cell} ({path})")
            if instance in instances:
                raise PowerDownError(f"two instances named {instance} in {path}")
            instances[instance] = (cell, dict(zip(pins[cell], nets)))
        else:
            raise PowerDownError(f"cannot read line {number} of {path}: '{line[:60]}'")

    if not ended or not instances:
        raise PowerDownError(f"no whole subcircuit with instances in {path}")
    if any(supply not in ports for supply in SUPPLIES):
        raise PowerDownError(f"the subcircuit of {path} lacks the ports {SUPPLIES}")
    return Netlist(name, [port for port in ports if port not in SUPPLIES], instances)


def unpowered_pins(netlist):
    """Supply pins of the cells that are not on the net of their own name."""
    found = []
    for instance, (cell, nets) in netlist.instances.items():
        for supply in SUPPLIES:
            if supply not in nets:
                raise PowerDownError(f"{instance} ({cell}) has no {supply} pin")
            if nets[supply] != supply:
                found.append(f"{instance}.{supply} on {nets[supply]}")
    return found


def check_assigns(verilog):
    """The routed Verilog's assigns, which write_cdl drops, must be the ports that the decks join."""
    assigns = re.findall(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;", Path(verilog).read_text(), re.M)
    if sorted(assigns) != sorted(JOINED_PORTS.items()):
        raise PowerDownError(f"{verilog} assigns {assigns}, but the decks join only {JOINED_PORTS}")


def check_kit_cells(netlist):
    """The RTL's kit cells in place, and the root gate alone on the free clock."""
    instances = netlist.instances
    for name, (cell, pins) in KIT_CELLS.items():
        if name not in instances or instances[name][0] != cell:
            raise PowerDownError(f"no {cell} {name} in the routed netlist")
        for pin, net in pins.items():
            found = instances[name][1].get(pin)
            if isinstance(net, tuple):
                net = instances.get(net[0], (None, {}))[1].get(net[1])
            if not found or (net is not None and found != net):
                raise PowerDownError(f"{name}.{pin} is on {found}, not {net}, in the routed netlist")
    gates = sum(1 for cell, _ in instances.values() if cell == "sg13g2_lgcp_1")
    if gates != 1:
        raise PowerDownError(f"expected one sg13g2_lgcp_1 in the routed netlist, found {gates}")
    on_clock = [f"{name}.{pin}" for name, (_, pins) in instances.items() for pin, net in pins.items() if net == CLOCK]
    if on_clock != ["root_gate.gate.A"]:
        raise PowerDownError(f"{CLOCK} must reach the root gate alone, but drives {on_clock}")


def routed_netlist(path):
    """The flow's CDL netlist, checked against the kit's cells and against the routed Verilog beside it."""
    path = Path(path)
    check_assigns(path.with_suffix(".v"))
    netlist = read_cdl(path, cell_pins(CELL_SPICE))
    check_kit_cells(netlist)
    return netlist


# Decks

def node(port):
    """Deck node of a port, dac[7] as dac7."""
    return re.sub(r"\[(\d+)\]", r"\1", port)


def subcircuit(netlist, supply=lambda instance, cell: "VDD"):
    """The routed netlist for ngspice, and its supply nodes.

    Each cell's VDD pin goes to the node that supply names for it, and the
    subcircuit's pins are the ports, those nodes and VSS."""
    unpowered = unpowered_pins(netlist)
    if unpowered:
        raise PowerDownError(f"{len(unpowered)} supply pins off their net, such as {unpowered[0]}")
    supplies, lines = [], []
    for instance, (cell, nets) in netlist.instances.items():
        vdd = supply(instance, cell)
        if vdd not in supplies:
            supplies.append(vdd)
        pins = [vdd if pin == "VDD" else net for pin, net in nets.items()]
        lines.append(f"X{instance} {' '.join(pins)} {cell}")
    header = f".subckt {netlist.name} {' '.join(netlist.ports + supplies)} VSS"
    return "\n".join([header, *lines, f".ends {netlist.name}"]) + "\n", supplies


def port_nodes(netlist):
    """The deck's node for every port, joined ports on one node."""
    missing = [port for port in (*INPUTS, *JOINED_PORTS) if port not in netlist.ports]
    if missing:
        raise PowerDownError(f"{netlist.name} lacks the ports {missing}")
    return [node(JOINED_PORTS.get(port, port)) for port in netlist.ports]


def outputs(netlist):
    return [port for port in netlist.ports if port not in INPUTS and port not in JOINED_PORTS]


def header_lines(process, temp):
    return [
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{process}",
        ".option method=gear reltol=1e-4",
        f".temp {temp}",
    ]


def deck(netlist, subcircuit_path):
    vddd = VDD - SUPPLY_DROP
    start = SETTLE_PERIODS * PERIOD
    stop = (SETTLE_PERIODS + MEASURED_PERIODS) * PERIOD
    # the clock's high phase, clear of both edges, for the static part alone
    quiet_start = start + PERIOD / 4
    quiet_stop = start + PERIOD / 2 - EDGE
    nodes = port_nodes(netlist)

    lines = [
        f"* runsar SAR controller in power-down, VDDD {vddd:.2f} V, {PROCESS}, {TEMP:g} C",
        *header_lines(PROCESS, TEMP),
        f".include {CELL_SPICE}",
        f".include {subcircuit_path}",
        "",
        "* Supplies",
        f"Vvddd vddd 0 {vddd:.4f}",
        "Vvss vss 0 0",
        "",
        "* Clock through its source resistance",
        f"Vclk clk_source 0 pulse(0 {vddd:.4f} 0 {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        f"Rclk clk_source {node(CLOCK)} {SOURCE_OHMS}",
        "",
        "* PD high, every other input held low",
    ]
    for port in INPUTS:
        if port != CLOCK:
            level = f"{vddd:.4f}" if port in HIGH_INPUTS else "0"
            lines.append(f"V{node(port)} {node(port)} 0 {level}")
    lines += ["", "* Output loads"]
    lines += [f"C{node(port)} {node(port)} 0 {LOAD_FARADS:g}" for port in outputs(netlist)]
    lines += [
        "",
        f"Xcontroller {' '.join(nodes)} vddd vss {netlist.name}",
        "",
        f".tran 50p {stop:g} 0 200p",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran vddd_average avg i(Vvddd) from={start:g} to={stop:g}",
        f"meas tran vddd_static avg i(Vvddd) from={quiet_start:g} to={quiet_stop:g}",
        "let controller_powerdown_ua = -1e6 * vddd_average",
        "let controller_static_ua = -1e6 * vddd_static",
        "print controller_powerdown_ua",
        "print controller_static_ua",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice start-up beside the deck: the kit's compiled models, one thread."""
    lines = [f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines += ["set ng_nomodcheck", "set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, text):
    """Run one deck in its own folder and return ngspice's log."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        status = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL, env=dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2"),
        )
    output = log_path.read_text()
    if status.returncode != 0 or re.search(r"^\s*(Error|.*fatal)", output, re.M | re.I):
        raise PowerDownError(f"ngspice failed, see {log_path}")
    return output


def read_figures(output, names=FIGURES):
    """Named values from ngspice's log."""
    figures = {}
    for name in names:
        figure = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
        if not figure:
            raise PowerDownError(f"no {name} in the ngspice log")
        try:
            figures[name] = float(figure.group(1))
        except ValueError:
            raise PowerDownError(f"{name} is '{figure.group(1)}' in the ngspice log") from None
    return figures


def measure(netlist, folder):
    """Simulate the routed netlist in power-down and return its VDDD currents in uA."""
    text, _ = subcircuit(netlist)
    subcircuit_path = folder / "controller.spice"
    folder.mkdir(parents=True, exist_ok=True)
    subcircuit_path.write_text(text)
    return read_figures(simulate(folder, "powerdown", deck(netlist, subcircuit_path)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "flow" / ROUTED,
                        help="routed CDL netlist, by default the one of make flow")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "powerdown",
                        help="run folder, outside the repository")
    arguments = parser.parse_args()

    netlist = routed_netlist(arguments.netlist.resolve())
    figures = measure(netlist, arguments.work.resolve())
    print(f"cells = {len(netlist.instances)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except PowerDownError as error:
        print(f"powerdown: {error}", file=sys.stderr)
        sys.exit(1)
