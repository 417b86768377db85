#!/usr/bin/env python3
"""tk_ctrl testbench in Icarus, on the RTL and on the hand netlist's cells"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import ctrl_equiv  # noqa: E402

BENCH = os.path.join(ROOT, "tb", "tb_ctrl.sv")
KIT_VERILOG = os.path.join(ctrl_equiv.KIT, "verilog")


def run(view, sources, work, defines=()):
    """Compile and run the bench on one view; its failures, or None if it did not run to the end."""
    binary = os.path.join(work, f"{view}.vvp")
    log = os.path.join(work, f"{view}.log")
    compile_cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-portbind", "-s", "tb_ctrl",
                   "-o", binary, *[f"-D{define}" for define in defines], BENCH, *sources]
    with open(log, "w") as handle:
        try:
            compiled = subprocess.run(compile_cmd, stdout=handle, stderr=subprocess.STDOUT)
            if compiled.returncode != 0:
                print(f"{view}: iverilog failed, see {log}")
                return None
            simulated = subprocess.run(["vvp", "-n", binary], stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            print(f"{view}: {error}")
            return None
        handle.write(simulated.stdout)
    for line in simulated.stdout.splitlines():
        if line.startswith(("FAIL", "reset test", "directed", "random")):
            print(f"{view}: {line}")
    found = re.search(r"^failures = (\d+)$", simulated.stdout, re.MULTILINE)
    if simulated.returncode != 0 or not found:
        print(f"{view}: vvp did not finish the bench, see {log}")
        return None
    return int(found.group(1))


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)

    # the hand netlist as kit cells, whose functional models the bench drives as well
    cells = os.path.join(work, "tk_ctrl_cells.v")
    with open(os.path.join(ROOT, "circuits", "tk_ctrl.spice")) as handle:
        netlist = handle.read()
    with open(cells, "w") as handle:
        handle.write(ctrl_equiv.spice_to_verilog(netlist))

    views = [
        ("rtl", [os.path.join(ROOT, "rtl", "ctrl.sv")], ()),
        ("cells", [cells, os.path.join(KIT_VERILOG, "primitives.v"),
                   os.path.join(KIT_VERILOG, "sky130_fd_sc_hd.v")], ("FUNCTIONAL", "UNIT_DELAY=#1")),
    ]
    total = 0
    for view, sources, defines in views:
        print(f"running the bench on {view}")
        failures = run(view, sources, work, defines)
        if failures is None:
            return 1
        total += failures
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
