#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_CONFIG = ROOT / "flow" / "config.mk"
CORNER_TIMING = ROOT / "flow" / "corner_timing.tcl"
VARIANT = "base"

# corner name, ORFS list of Liberty files, conditions
CORNERS = [
    ("slow", "WC_NLDM_LIB_FILES", "SS, 0.63 V, 100 C"),
    ("fast", "BC_NLDM_LIB_FILES", "FF, 0.77 V, 25 C"),
]
POWER_CORNER = "fast"
POWER_TOTAL = r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)"


class FlowError(Exception):
    pass


def run(command, log_path, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command))} exited with {result.returncode} (log {log_path})")
    return log_path.read_text()


def make_variable(name, env):
    """Value of an ORFS make variable for this design, as the flow sees it."""
    command = ["make", "--no-print-directory", "-C", env["FLOW_HOME"],
               f"DESIGN_CONFIG={DESIGN_CONFIG}", f"print-{name}"]
    output = subprocess.run(command, capture_output=True, text=True, env=env).stdout
    match = re.search(rf"^{name}: (.*)$", output, re.MULTILINE)
    if not match or not match.group(1).strip():
        raise FlowError(f"the flow gives no value of {name}")
    return match.group(1).split()


def record_run(folder):
    """The commit that the run came from, for the layout plot."""
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        commit, status = "unknown", ""
    (folder / "run.txt").write_text(f"commit = {commit}\nmodified = {'yes' if status.strip() else 'no'}\n")
    return commit


def figure(pattern, text, what):
    match = re.search(pattern, text, re.MULTILINE)
    try:
        value = float(match.group(1))
    except (AttributeError, ValueError):
        value = float("nan")
    if not math.isfinite(value):
        raise FlowError(f"no {what} in the report")
    return value


def time_corner(corner, libs, results, folder, env):
    reports = folder / "timing" / corner
    reports.mkdir(parents=True, exist_ok=True)
    session = dict(env, FLOW_ODB=str(results / "6_final.odb"), FLOW_SDC=str(results / "6_final.sdc"),
                   FLOW_SPEF=str(results / "6_final.spef"), FLOW_LIBS=" ".join(libs),
                   FLOW_REPORTS=str(reports))
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(CORNER_TIMING)],
               reports / "timing.log", session)
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"the {corner} timing session reported an error (log {reports / 'timing.log'})")

    # latest rising edge of cap[0] to cap[3] at any of their registers
    latencies = [float(value) for value in
                 re.findall(r"^rise -> rise\n(?:.*\n)*?\s*\S+\s+(\S+) latency$", text, re.MULTILINE)]
    if len(latencies) != 4:
        raise FlowError(f"the {corner} session gave {len(latencies)} capture clock latencies, not 4")
    figures = {
        "setup_slack_ns": figure(r"^worst slack max (\S+)", text, f"{corner} setup slack") / 1000,
        "hold_slack_ns": figure(r"^worst slack min (\S+)", text, f"{corner} hold slack") / 1000,
        "power_w": figure(POWER_TOTAL, text, f"{corner} power"),
        "capture_latency_ps": max(latencies),
        "cells": figure(r"^logic cells (\S+)", text, "cell count"),
        "area_um2": figure(r"^logic area (\S+) um2", text, "cell area"),
    }
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start_wall = time.time()
    start_cpu = time.process_time()

    # Yosys's abc hangs with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    if "FLOW_HOME" not in env:
        print("FLOW_HOME is not set", file=sys.stderr)
        return 1
    results = folder / "results" / "asap7" / "vibrad" / VARIANT
    logs = folder / "logs" / "asap7" / "vibrad" / VARIANT

    commit = record_run(folder)

    try:
        # FLOW
        run(["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={DESIGN_CONFIG}", f"WORK_HOME={folder}",
             f"FLOW_VARIANT={VARIANT}"], folder / "flow.log", env)
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {results / name}")
        sdc = (results / "6_final.sdc").read_text()
        if "set_timing_derate -early 0.9500" not in sdc or "set_timing_derate -late 1.0500" not in sdc:
            raise FlowError("the flow's final SDC lost the 5 % derate")

        # ROUTE
        route = json.loads((logs / "5_2_route.json").read_text())
        violations = route.get("detailedroute__route__drc_errors")
        if violations is None:
            raise FlowError("the detailed router's metrics give no violation count")

        # TIMING
        corners = {}
        for corner, lib_variable, _ in CORNERS:
            corners[corner] = time_corner(corner, make_variable(lib_variable, env), results, folder, env)
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"the flow bench stopped: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start_cpu + children.ru_utime + children.ru_stime
    conditions = dict((corner, text) for corner, _, text in CORNERS)
    print(f"vibrad_rx_logic through ORFS on asap7 at commit {commit}, results in {results}")
    print(f"power at the {POWER_CORNER} corner ({conditions[POWER_CORNER]}), sub-ADC inputs toggling on half "
          "the capture edges, APB and reset idle")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {corners[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {corners[corner]['hold_slack_ns']:.4f}")
    for corner in ("slow", "fast"):
        print(f"capture_latency_{corner}_ps = {corners[corner]['capture_latency_ps']:.1f}")
    print(f"route_violations = {int(violations)}")
    print(f"cells = {int(corners['slow']['cells'])}")
    print(f"area_um2 = {corners['slow']['area_um2']:.1f}")
    print(f"power_mw = {corners[POWER_CORNER]['power_w'] * 1000:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - start_wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
