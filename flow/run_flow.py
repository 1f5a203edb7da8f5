#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
DESIGN = "conv_ctrl"
PLATFORM = "ihp-sg13g2"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on PATH")
    return path


def run_logged(command, log, cwd, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")


def run_steps(flow_home, work):
    config = FLOW_DIR / DESIGN / "config.mk"
    env = dict(os.environ, FLOW_HOME=str(flow_home))
    make = [
        tool("make"),
        "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={config}",
        f"WORK_HOME={work}",
        "FLOW_VARIANT=base",
        "NUM_CORES=1",
        f"YOSYS_EXE={tool('yosys')}",
        f"OPENROAD_EXE={tool('openroad')}",
        f"OPENSTA_EXE={tool('sta')}",
    ]
    for step in STEPS:
        print(f"flow: {step}", file=sys.stderr, flush=True)
        run_logged(make + [step], work / f"make_{step}.log", work, env)


def read_json(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable {path}: {error}")


def metric(data, key, path):
    if key not in data:
        raise FlowError(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {path} is not a number: {value!r}")
    return value


def read_slack(flow_home, results, corner, work):
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for path in (netlist, spef):
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"missing {path}")
    env = dict(
        os.environ,
        SLACK_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / CORNERS[corner]),
        SLACK_NETLIST=str(netlist),
        SLACK_SPEF=str(spef),
        SLACK_SDC=str(FLOW_DIR / DESIGN / "constraint.sdc"),
        SLACK_DESIGN=DESIGN,
    )
    log = work / f"slack_{corner}.log"
    run_logged([tool("sta"), "-no_init", "-exit", str(FLOW_DIR / "slack.tcl")], log, ROOT, env)
    keys = ("constraints_clean", "bare_drivers", "setup_slack", "hold_slack", "endpoints", "cells")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in keys:
            found[match.group(1)] = match.group(2)
    values = {}
    for key in keys:
        if key not in found:
            raise FlowError(f"{log} has no {key}")
        try:
            values[key] = float(found[key])
        except ValueError:
            raise FlowError(f"{key} in {log} is not a number: {found[key]!r}")
        # OpenSTA gives a slack of about 1e30 where nothing is constrained
        if not math.isfinite(values[key]) or abs(values[key]) > 1e6:
            raise FlowError(f"{key} in {log} is out of range: {found[key]}")
    if values["constraints_clean"] != 1:
        raise FlowError(f"check_setup found unclocked or unconstrained logic at the {corner} corner, see {log}")
    if values["bare_drivers"] != 0:
        raise FlowError(f"{int(values['bare_drivers'])} loaded nets have no parasitics at the {corner} corner, see {log}")
    if values["endpoints"] == 0:
        raise FlowError(f"{log} found no timing endpoints")
    return values


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under {flow_home}")
    (ROOT / "build" / "flow").mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="run-", dir=ROOT / "build" / "flow"))
    print(f"flow: work directory {work}", file=sys.stderr)
    start = time.monotonic()

    run_steps(flow_home, work)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    route_json = logs / "5_2_route.json"
    route = read_json(route_json)
    violations = metric(route, "detailedroute__route__drc_errors", route_json)
    drc_report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"missing {drc_report}")
    listed = drc_report.read_text(errors="replace").count("violation type:")
    if listed != violations:
        raise FlowError(f"{route_json} gives {violations} violations but {drc_report} lists {listed}")
    final_json = logs / "6_report.json"
    final = read_json(final_json)
    area = metric(final, "finish__design__core__area", final_json)

    slack = {corner: read_slack(flow_home, results, corner, work) for corner in CORNERS}

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(
        f"flow: wall {time.monotonic() - start:.0f} s, cpu {usage.ru_utime + usage.ru_stime:.0f} s",
        file=sys.stderr,
    )
    print(f"route_violations = {int(violations)}")
    for corner in CORNERS:
        worst = min(slack[corner]["setup_slack"], slack[corner]["hold_slack"])
        print(f"slack_{corner}_ns = {worst:.3f}")
    print(f"cells = {int(slack['slow']['cells'])}")
    print(f"area_um2 = {area:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
