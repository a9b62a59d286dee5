#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "flow"
DESIGN = "wisrep_bist"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v40.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}: {error.strerror}") from None


def single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


# report readers

def route_drc(report, log):
    """Violations left by detailed routing, from its report, checked against the router's last count."""
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("detailed route log has no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"detailed route log counts {counts[-1]} violations, its report lists {listed}")
    return listed


def antenna_violations(log):
    return int(single(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", log, "antenna net violations"))


def slacks(log):
    """Worst setup and hold slack in ns from one corner's timing log."""
    if not re.search(r"^constraints complete$", log, re.MULTILINE):
        raise FlowError("timing log does not confirm complete constraints")
    found = {}
    for check in ("setup", "hold"):
        text = single(rf"^{check}_slack_ns (\S+)$", log, f"{check} slack")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{check} slack is not a number: {text}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{check} slack {text} times no path")
        found[check] = value
    return found


def design_size(metrics):
    try:
        found = json.loads(metrics)
        return int(found["finish__design__instance__count__stdcell"]), float(found["finish__design__die__area"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"final metrics unreadable: {error}") from None


# tool runs

def environment():
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise FlowError(f"not set: {' '.join(missing)}")
    for tool in ("make", "yosys", "openroad", "sta"):
        if not shutil.which(tool):
            raise FlowError(f"missing tool: {tool}")


def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=BUILD, stdout=stream, stderr=subprocess.STDOUT, **options)
    if result.returncode:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return read(log)


def stock_flow():
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk"]
    run(command, BUILD / "flow.log")


def final_antennas(results):
    script = BUILD / "antennas.tcl"
    script.write_text(f"read_db {results}/6_final.odb\ncheck_antennas\n")
    return antenna_violations(run(["openroad", "-no_init", "-exit", str(script)], BUILD / "antennas.log"))


def timing(corner, results):
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[corner]
    env = dict(
        os.environ,
        FLOW_LIBERTY=str(liberty),
        FLOW_NETLIST=str(results / "6_final.v"),
        FLOW_SPEF=str(results / "6_final.spef"),
        FLOW_SDC=str(ROOT / "flow/constraint.sdc"),
    )
    for name in ("FLOW_LIBERTY", "FLOW_NETLIST", "FLOW_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"missing {env[name]}")
    log = run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/sta.tcl")], BUILD / f"sta_{corner}.log", env=env)
    return slacks(log)


def main():
    environment()
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    stock_flow()

    platform = f"sky130hd/{DESIGN}/base"
    results = BUILD / "results" / platform
    reports = BUILD / "reports" / platform
    logs = BUILD / "logs" / platform
    drc = route_drc(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    antennas = final_antennas(results)
    cells, area = design_size(read(logs / "6_report.json"))
    corners = {corner: timing(corner, results) for corner in LIBERTY}

    print(f"flow: {cells} cells, die {area:.1f} um2, {drc} routing and {antennas} antenna violations", file=sys.stderr)
    print(f"violations = {drc + antennas}")
    for corner, found in corners.items():
        print(f"setup_slack_{corner}_ns = {found['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {found['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
