#!/usr/bin/env python3
"""tk_ctrl through the stock OpenROAD flow, then its slack at the slow and fast Liberty corners"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIBS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")

# the flow's own corners (flow/config.mk), timed one at a time
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def last_number(pattern, text, what):
    """The last integer or decimal that pattern captures in text."""
    found = re.findall(pattern, text)
    if not found:
        raise RuntimeError(f"no {what} in the flow's reports")
    return float(found[-1])


def read(path):
    with open(path) as handle:
        return handle.read()


def main():
    work = os.path.abspath(os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"), "orfs"))
    cores = os.environ.get("FLOW_CORES", "2")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    os.makedirs(work, exist_ok=True)
    stem = os.path.join("sky130hd", "tk_ctrl", "base")
    results = os.path.join(work, "results", stem)
    reports = os.path.join(work, "reports", stem)
    logs = os.path.join(work, "logs", stem)

    # synthesis to routed GDS, then the kit's KLayout rule deck
    print(f"running ORFS on {cores} cores in {work}")
    command = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", "finish", "drc"]
    with open(os.path.join(work, "flow.log"), "w") as log:
        flow = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if flow.returncode != 0:
        print(read(os.path.join(work, "flow.log"))[-3000:])
        print(f"the flow failed (exit {flow.returncode}), see {work}/flow.log")
        return 1
    print("flow done")

    # slack and electrical limits at each corner, with the flow's extracted parasitics
    slack = {}
    electrical = 0
    antennas = 0
    for corner, liberty in CORNERS.items():
        environment = dict(os.environ, ODB=os.path.join(results, "6_final.odb"),
                           SPEF=os.path.join(results, "6_final.spef"), SDC=os.path.join(ROOT, "flow", "ctrl.sdc"),
                           LIB=os.path.join(LIBS, liberty))
        session = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "flow", "slack.tcl")],
                                 env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        with open(os.path.join(work, f"timing_{corner}.log"), "w") as log:
            log.write(session.stdout)
        if session.returncode != 0:
            print(session.stdout[-3000:])
            print(f"openroad failed at the {corner} corner, see {work}/timing_{corner}.log")
            return 1
        setup = last_number(r"worst slack max (-?[\d.]+)", session.stdout, "setup slack")
        hold = last_number(r"worst slack min (-?[\d.]+)", session.stdout, "hold slack")
        electrical += int(last_number(r"electrical violations (\d+)", session.stdout, "slew and capacitance count"))
        antennas = int(last_number(r"Found (\d+) net violations", session.stdout, "antenna count")
                       + last_number(r"Found (\d+) pin violations", session.stdout, "antenna count"))
        slack[corner] = min(setup, hold)
        print(f"{corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")

    # the router's and KLayout's rule checks
    routing = int(last_number(r"Number of violations = (\d+)", read(os.path.join(logs, "5_2_route.log")),
                              "detailed-route violation count"))
    klayout = int(read(os.path.join(reports, "6_drc_count.rpt")).strip() or "0")
    print(f"violations: routing {routing}, KLayout DRC {klayout}, antenna {antennas}, slew and capacitance {electrical}")

    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {routing + klayout + antennas + electrical}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, RuntimeError) as error:
        print(f"flow: {error}")
        sys.exit(1)
