#!/usr/bin/env python3
"""tk_ctrl and tk_search through the stock OpenROAD flow, then their slack at the slow and fast corners"""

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


# the designs, each with its own flow configuration and constraints
DESIGNS = {"tk_ctrl": ("config.mk", "ctrl.sdc"), "tk_search": ("search_config.mk", "search.sdc")}


def drc_count(path):
    """The KLayout rule check's violation count; a missing, empty or garbled report is an error."""
    text = read(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise RuntimeError(f"the KLayout DRC count report {path} holds {text!r}, not a count")
    return int(text)


def flow(design, work, cores):
    """One design from synthesis to routed GDS and the kit's KLayout rule deck; True when it ran."""
    config, _ = DESIGNS[design]
    print(f"running ORFS on {design}, {cores} cores, in {work}")
    command = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={ROOT}/flow/{config}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", "finish", "drc"]
    log_path = os.path.join(work, f"flow_{design}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(read(log_path)[-3000:])
        print(f"the flow failed on {design} (exit {result.returncode}), see {log_path}")
        return False
    return True


def timing(design, work):
    """Worst slack at each corner and the violation counts of one routed design."""
    _, sdc = DESIGNS[design]
    stem = os.path.join("sky130hd", design, "base")
    results = os.path.join(work, "results", stem)
    reports = os.path.join(work, "reports", stem)
    logs = os.path.join(work, "logs", stem)

    # slack and electrical limits at each corner, with the flow's extracted parasitics
    slack = {}
    electrical = 0
    antennas = 0
    for corner, liberty in CORNERS.items():
        environment = dict(os.environ, ODB=os.path.join(results, "6_final.odb"),
                           SPEF=os.path.join(results, "6_final.spef"), SDC=os.path.join(ROOT, "flow", sdc),
                           LIB=os.path.join(LIBS, liberty))
        session = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "flow", "slack.tcl")],
                                 env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        with open(os.path.join(work, f"timing_{design}_{corner}.log"), "w") as log:
            log.write(session.stdout)
        if session.returncode != 0:
            print(session.stdout[-3000:])
            raise RuntimeError(f"openroad failed on {design} at the {corner} corner, see {work}/timing_{design}_{corner}.log")
        setup = last_number(r"worst slack max (-?[\d.]+)", session.stdout, "setup slack")
        hold = last_number(r"worst slack min (-?[\d.]+)", session.stdout, "hold slack")
        electrical += int(last_number(r"electrical violations (\d+)", session.stdout, "slew and capacitance count"))
        antennas = int(last_number(r"Found (\d+) net violations", session.stdout, "antenna count")
                       + last_number(r"Found (\d+) pin violations", session.stdout, "antenna count"))
        slack[corner] = min(setup, hold)
        print(f"{design} {corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")

    # the router's and KLayout's rule checks
    routing = int(last_number(r"Number of violations = (\d+)", read(os.path.join(logs, "5_2_route.log")),
                              "detailed-route violation count"))
    klayout = drc_count(os.path.join(reports, "6_drc_count.rpt"))
    print(f"{design} violations: routing {routing}, KLayout DRC {klayout}, antenna {antennas}, "
          f"slew and capacitance {electrical}")
    return slack, routing + klayout + antennas + electrical


def main():
    work = os.path.abspath(os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"), "orfs"))
    cores = os.environ.get("FLOW_CORES", "2")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    os.makedirs(work, exist_ok=True)

    # every design through the flow, then the worst over them
    worst = {corner: None for corner in CORNERS}
    violations = 0
    for design in DESIGNS:
        if not flow(design, work, cores):
            return 1
        slack, count = timing(design, work)
        for corner, value in slack.items():
            worst[corner] = value if worst[corner] is None else min(worst[corner], value)
        violations += count
    print("flow done")

    print(f"slack_slow_ns = {worst['slow']:.4f}")
    print(f"slack_fast_ns = {worst['fast']:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, RuntimeError) as error:
        print(f"flow: {error}")
        sys.exit(1)
