#!/usr/bin/env python3
"""Take the SAR controller through the kit's OpenROAD flow and time the routed result."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
RTL = ROOT / "rtl" / "runsar_sar.sv"
DESIGN = "runsar_sar"
PLATFORM = "ihp-sg13g2"
# The root gate and the frame gate
CLOCK_GATES = 2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3 > {reports}/sta_{corner}_setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > {reports}/sta_{corner}_hold.rpt
check_setup -verbose -unconstrained_endpoints -no_clock -generated_clocks -loops
"""


class FlowError(Exception):
    pass


def default_work():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir) / "orfs"
    return ROOT / "build" / "flow"


def strip_clock_gate(source, target):
    """Copy the RTL without its behavioural clock gate, which the kit's cell replaces."""
    text = source.read_text()
    pattern = re.compile(r"(?:^//[^\n]*\n)?^module runsar_clock_gate\b.*?^endmodule[^\n]*\n?", re.S | re.M)
    stripped, count = pattern.subn("", text)
    if count != 1:
        raise FlowError(f"expected one runsar_clock_gate module in {source}, found {count}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(stripped)


def run_orfs(work, flow_home, log_path):
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home))
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        "NUM_CORES=2",
        "finish",
    ]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text().splitlines()[-30:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def check_clock_gates(netlist):
    text = netlist.read_text()
    gates = re.findall(r"^\s*sg13g2_lgcp_1\s", text, re.M)
    if len(gates) != CLOCK_GATES:
        raise FlowError(f"expected {CLOCK_GATES} sg13g2_lgcp_1 in {netlist}, found {len(gates)}")


def count_cells(netlist):
    """Instances of the kit's cells, fill and tap cells excluded."""
    names = re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", netlist.read_text(), re.M)
    return sum(1 for name in names if not name.startswith(("sg13g2_fill", "sg13g2_decap")))


def corner_slacks(work, results, reports, platform_dir):
    setup, hold = [], []
    for corner, liberty in CORNERS.items():
        script = reports / f"sta_{corner}.tcl"
        script.write_text(STA_SCRIPT.format(
            liberty=platform_dir / "lib" / liberty,
            odb=results / "6_final.odb",
            spef=results / "6_final.spef",
            sdc=FLOW_DIR / "runsar_sar.sdc",
            reports=reports,
            corner=corner,
        ))
        log_path = reports / f"sta_{corner}.log"
        with open(log_path, "w") as log:
            result = subprocess.run(
                ["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                cwd=work, stdout=log, stderr=subprocess.STDOUT,
            )
        text = log_path.read_text()
        if result.returncode != 0 or re.search(r"^\[?ERROR", text, re.M):
            raise FlowError(f"timing at the {corner} corner failed, see {log_path}")
        worst_max = re.search(r"^worst slack max (\S+)", text, re.M)
        worst_min = re.search(r"^worst slack min (\S+)", text, re.M)
        if not worst_max or not worst_min:
            raise FlowError(f"no worst slack in {log_path}")
        setup.append(float(worst_max.group(1)))
        hold.append(float(worst_min.group(1)))
        print(f"{corner}: setup {setup[-1]:.3f} ns, hold {hold[-1]:.3f} ns")
    return min(setup), min(hold)


def route_violations(logs, reports):
    metrics = logs / "5_2_route.json"
    if not metrics.exists():
        raise FlowError(f"no detailed-route metrics in {logs}")
    data = json.loads(metrics.read_text())
    if "detailedroute__route__drc_errors" not in data:
        raise FlowError(f"no DRC count in {metrics}")
    count = int(data["detailedroute__route__drc_errors"])
    report = reports / "5_route_drc.rpt"
    if report.exists():
        listed = len(re.findall(r"violation type", report.read_text(), re.I))
        if listed != count:
            raise FlowError(f"{metrics} gives {count} violations but {report} lists {listed}")
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=None, help="flow folder, outside the repository")
    arguments = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    platform_dir = flow_home / "platforms" / PLATFORM
    work = (arguments.work or default_work()).resolve()
    started = time.monotonic()

    # Fresh flow folder
    for folder in ("logs", "objects", "reports", "results", "src"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    strip_clock_gate(RTL, work / "src" / "runsar_sar.sv")

    run_orfs(work, flow_home, work / "flow.log")

    tail = Path(PLATFORM) / DESIGN / "base"
    results = work / "results" / tail
    reports = work / "reports" / tail
    logs = work / "logs" / tail
    for name in ("6_final.odb", "6_final.spef", "6_final.v", "6_final.gds"):
        if not (results / name).exists():
            raise FlowError(f"the flow left no {name} in {results}")

    netlist = results / "6_final.v"
    check_clock_gates(netlist)
    setup, hold = corner_slacks(work, results, reports, platform_dir)
    violations = route_violations(logs, reports)

    print(f"flow folder: {work}")
    print(f"cells = {count_cells(netlist)}")
    print(f"flow_minutes = {(time.monotonic() - started) / 60:.1f}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
