#!/usr/bin/env python3
"""Take the SAR controller through the kit's OpenROAD flow, then time, release-test and
simulate the routed result in power-down and while converting."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import converting
import powerdown
import release_test

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
RTL = ROOT / "rtl" / "runsar_sar.sv"
DESIGN = "runsar_sar"
PLATFORM = "ihp-sg13g2"
# Behavioural modules of the RTL that flow/ replaces with kit cells
KIT_CELL_VIEWS = ("runsar_root_gate", "runsar_pd_delay", "runsar_clock_gate")

# Liberty of each corner, and the SDF value that the release test takes there
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "max"),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "min"),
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
write_sdf -no_timestamp -no_version -digits 4 {sdf}
"""

# PD falling while CLK is high clocks the synchroniser through the root gate.
# A clock on PD alone times that edge against the delayed PD at the first
# flop's D pin, as a hold check.
RELEASE_STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}
create_clock -name release -period 100 -waveform {{0 50}} [get_ports pd]
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay min -to [get_pins {{pd_meta*/D}}] -format full_clock_expanded -digits 3
"""


class FlowError(Exception):
    pass


def default_work():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir) / "orfs"
    return ROOT / "build" / "flow"


def strip_behavioural_cells(source, target):
    """Copy the RTL without the behavioural views that the kit's cells replace."""
    text = source.read_text()
    for module in KIT_CELL_VIEWS:
        pattern = re.compile(rf"(?:^//[^\n]*\n)*^module {module}\b.*?^endmodule[^\n]*\n?", re.S | re.M)
        text, count = pattern.subn("", text)
        if count != 1:
            raise FlowError(f"expected one {module} module in {source}, found {count}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


def run_orfs(work, flow_home, log_path, results):
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home))
    # The CDL target is only known by its absolute path.
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        "NUM_CORES=2",
        "finish",
        str(results / "6_final.cdl"),
    ]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text().splitlines()[-30:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_sta(script, log_path, work):
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-exit", str(script)],
            cwd=work, stdout=log, stderr=subprocess.STDOUT,
        )
    text = log_path.read_text()
    if result.returncode != 0 or re.search(r"^\[?ERROR", text, re.M):
        raise FlowError(f"OpenSTA failed, see {log_path}")
    return text


def release_slack(text):
    """Slack of the one hold check that the release script reports."""
    if not re.search(r"^Endpoint: pd_meta\S*", text, re.M):
        raise FlowError("the release timing reports no path to the synchroniser's first flop")
    slacks = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", text, re.M)
    if len(slacks) != 1:
        raise FlowError(f"expected one slack in the release timing, found {len(slacks)}")
    return float(slacks[0])


def corner_timing(work, results, reports, platform_dir):
    """Worst setup and hold slack, the release edge's slack, and an SDF file, at each corner."""
    setup, hold, release, sdf_files = [], [], [], {}
    for corner, (liberty, pick) in CORNERS.items():
        files = dict(
            liberty=platform_dir / "lib" / liberty,
            odb=results / "6_final.odb",
            spef=results / "6_final.spef",
            sdc=FLOW_DIR / "runsar_sar.sdc",
            reports=reports,
            corner=corner,
            sdf=results / f"6_final_{corner}.sdf",
        )
        script = reports / f"sta_{corner}.tcl"
        script.write_text(STA_SCRIPT.format(**files))
        log_path = reports / f"sta_{corner}.log"
        text = run_sta(script, log_path, work)
        worst_max = re.search(r"^worst slack max (\S+)", text, re.M)
        worst_min = re.search(r"^worst slack min (\S+)", text, re.M)
        if not worst_max or not worst_min:
            raise FlowError(f"no worst slack in {log_path}")
        if not files["sdf"].exists():
            raise FlowError(f"OpenSTA wrote no {files['sdf']}")
        setup.append(float(worst_max.group(1)))
        hold.append(float(worst_min.group(1)))
        sdf_files[corner] = (files["sdf"], pick)

        script = reports / f"sta_{corner}_release.tcl"
        script.write_text(RELEASE_STA_SCRIPT.format(**files))
        release.append(release_slack(run_sta(script, reports / f"sta_{corner}_release.log", work)))
        print(f"{corner}: setup {setup[-1]:.3f} ns, hold {hold[-1]:.3f} ns, release edge {release[-1]:.3f} ns")
    return min(setup), min(hold), min(release), sdf_files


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
    strip_behavioural_cells(RTL, work / "src" / "runsar_sar.sv")

    tail = Path(PLATFORM) / DESIGN / "base"
    results = work / "results" / tail
    reports = work / "reports" / tail
    logs = work / "logs" / tail
    run_orfs(work, flow_home, work / "flow.log", results)

    for name in ("6_final.odb", "6_final.spef", "6_final.v", "6_final.gds", "6_final.cdl"):
        if not (results / name).exists():
            raise FlowError(f"the flow left no {name} in {results}")

    # Routed cells from the CDL, fill cells left out
    cells = powerdown.routed_netlist(results / "6_final.cdl")
    unpowered = powerdown.unpowered_pins(cells)
    for pin in unpowered:
        print(f"unpowered: {pin}")
    # Printed now, because the current simulations refuse a cell off its supply
    print(f"unpowered_pins = {len(unpowered)}", flush=True)

    setup, hold, release, sdf_files = corner_timing(work, results, reports, platform_dir)
    violations = route_violations(logs, reports)

    # PD releases at both corners
    runs = release_test.run(results / "6_final.v", sdf_files, work / "release")
    for corner, run in runs.items():
        print(f"{corner}: {run['releases']} releases, {run['failures']} failed, "
              f"CLK to SAMPLE {run['sample_delay_ns']:.3f} ns, {run['iopaths']} IOPATH")
        for failure in run["failed"]:
            print(f"{corner}: release {failure}")

    # Currents on the cells' transistors
    before = child_cpu()
    currents = powerdown.measure(cells, work / "powerdown")
    powerdown_cpu = child_cpu() - before
    before = child_cpu()
    converting_currents, loads = converting.measure(cells, work / "converting")
    converting_cpu = child_cpu() - before
    currents.update(converting_currents)
    print(converting.describe(loads))

    print(f"flow folder: {work}")
    print(f"cells = {len(cells.instances)}")
    print(f"flow_minutes = {(time.monotonic() - started) / 60:.1f}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"release_edge_slack_ns = {release:.3f}")
    print(f"releases = {sum(run['releases'] for run in runs.values())}")
    print(f"release_failures = {sum(run['failures'] for run in runs.values())}")
    for name, value in currents.items():
        print(f"{name} = {value:.4f}")
    print(f"powerdown_cpu_s = {powerdown_cpu:.1f}")
    print(f"converting_cpu_s = {converting_cpu:.1f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, powerdown.PowerDownError, release_test.ReleaseError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
