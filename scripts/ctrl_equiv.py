#!/usr/bin/env python3
"""tk_ctrl hand netlist against the Yosys netlist"""

import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd")
LIBERTY = os.path.join(KIT, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
KIT_SPICE = os.path.join(KIT, "spice", "sky130_fd_sc_hd.spice")
PREFIX = "sky130_fd_sc_hd__"

# supply pins of the hd cells and the rails they must sit on
SUPPLY_PINS = {"VPWR": "vdig", "VPB": "vdig", "VGND": "vss", "VNB": "vss"}
RAILS = {"vdig": "1'b1", "vss": "1'b0"}

# the minimum-sleep timer: an inverter on wake drives a pfet that pulls late up, resistors from late
# to wake let it decay after wake falls, a MIM holds it, and a nor2 of wake and late drives slept;
# the proof cuts the loop at slept, and the logic bench sees late as wake with its fall delayed
DEVICE_PREFIX = "sky130_fd_pr__"
TIMER_FROM, TIMER_NODE, TIMER_OUT = "wake", "late", "slept"
TIMER_FALL_NS = 10


def kit_ports(path=KIT_SPICE):
    """Port order of every hd cell in the kit's SPICE library."""
    ports = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt " + PREFIX):
                fields = line.split()
                ports[fields[1]] = fields[2:]
    return ports


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def find_timer(instances, devices):
    """Names of the cells and devices of the minimum-sleep timer; ValueError unless it is built as
    the one pattern that the proof and the logic bench model."""
    cells = {name: (master, pins) for name, master, pins in instances}
    drivers = [name for name, (master, pins) in cells.items() if pins.get("Y") == TIMER_OUT]
    if len(drivers) != 1 or cells[drivers[0]][0] != PREFIX + "nor2_1" \
            or {cells[drivers[0]][1]["A"], cells[drivers[0]][1]["B"]} != {TIMER_FROM, TIMER_NODE}:
        raise ValueError(f"{TIMER_OUT} is not driven by one nor2 of {TIMER_FROM} and {TIMER_NODE}")
    parts = set(drivers)

    pulls = [(name, nets) for name, master, nets in devices if master == DEVICE_PREFIX + "pfet_01v8"]
    if len(pulls) != 1 or pulls[0][1][0] != TIMER_NODE or pulls[0][1][2:] != ["vdig", "vdig"]:
        raise ValueError(f"the timer needs one pfet from vdig onto {TIMER_NODE}")
    gate = pulls[0][1][1]
    inverters = [name for name, (master, pins) in cells.items() if pins.get("Y") == gate]
    if len(inverters) != 1 or cells[inverters[0]][0] != PREFIX + "inv_1" \
            or cells[inverters[0]][1]["A"] != TIMER_FROM:
        raise ValueError(f"the timer's pfet gate is not an inverter of {TIMER_FROM}")
    parts.update(inverters)
    parts.add(pulls[0][0])

    # resistors in one string from the node to wake, bodies on vss
    resistors = {name: nets for name, master, nets in devices if master == DEVICE_PREFIX + "res_high_po"}
    net, seen = TIMER_NODE, []
    while net != TIMER_FROM:
        step = [(name, nets) for name, nets in resistors.items()
                if name not in seen and net in nets[:2] and nets[2] == "vss"]
        if len(step) != 1:
            raise ValueError(f"the timer's resistors do not run as one string from {TIMER_NODE} to {TIMER_FROM}")
        name, nets = step[0]
        seen.append(name)
        net = nets[1] if nets[0] == net else nets[0]
    if len(seen) != len(resistors):
        raise ValueError("a resistor outside the timer's string")
    parts.update(seen)

    capacitors = [name for name, master, nets in devices if master == DEVICE_PREFIX + "cap_mim_m3_1"]
    holds = [name for name, master, nets in devices
             if master == DEVICE_PREFIX + "cap_mim_m3_1" and nets == [TIMER_NODE, "vss"]]
    if len(holds) != 1 or len(capacitors) != 1:
        raise ValueError(f"the timer needs one MIM from {TIMER_NODE} to vss")
    parts.update(holds)

    others = {name for name, master, nets in devices} - parts
    if others:
        raise ValueError(f"devices outside the timer: {', '.join(sorted(others))}")
    loads = [name for name, (master, pins) in cells.items()
             if TIMER_NODE in pins.values() and name not in parts]
    if loads:
        raise ValueError(f"{TIMER_NODE} loads more than the timer's nor2: {', '.join(loads)}")
    return parts


def spice_to_verilog(text, cell="tk_ctrl", ports=None, cut=False):
    """Structural Verilog of an hd-cell subcircuit, its rails as constants.

    The timer's devices become late, wake with its fall delayed. With cut, the whole timer is left
    out and the module is tk_ctrl_logic, with wake an output and slept an input, as in the RTL.
    """
    ports = ports if ports is not None else kit_ports()
    body = None
    instances = []
    devices = []
    for line in logical_lines(text):
        fields = [field for field in line.split() if "=" not in field]
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1] == cell:
            body = [name for name in fields[2:] if name not in RAILS]
            continue
        if body is None:
            continue
        if keyword == ".ends":
            break
        if not keyword.startswith("x"):
            raise ValueError(f"{fields[0]}: only hd cell instances belong in {cell}")
        master = fields[-1]
        if master.startswith(DEVICE_PREFIX):
            devices.append((fields[0], master, fields[1:-1]))
            continue
        if master not in ports:
            raise ValueError(f"{fields[0]}: {master} is not an hd cell of the kit")
        nets = fields[1:-1]
        if len(nets) != len(ports[master]):
            raise ValueError(f"{fields[0]}: {len(nets)} nets for the {len(ports[master])} pins of {master}")
        instances.append((fields[0], master, dict(zip(ports[master], nets))))
    if body is None:
        raise ValueError(f"no subcircuit {cell}")
    module = cell
    timer = find_timer(instances, devices) if devices else set()
    if cut:
        if not timer:
            raise ValueError("no minimum-sleep timer to cut")
        instances = [item for item in instances if item[0] not in timer]
        if TIMER_FROM not in outputs_of(instances):
            raise ValueError(f"no cell drives {TIMER_FROM}")
        body = body + [TIMER_OUT, TIMER_FROM]
        module = cell + "_logic"

    # check the supplies, then tie signal pins on a rail to a constant
    wires = set()
    cells = []
    for name, master, pins in instances:
        connections = []
        for pin, net in pins.items():
            if pin in SUPPLY_PINS:
                if net != SUPPLY_PINS[pin]:
                    raise ValueError(f"{name}: {pin} on {net}, not on {SUPPLY_PINS[pin]}")
                continue
            if net in RAILS:
                connections.append(f".{pin}({RAILS[net]})")
            else:
                connections.append(f".{pin}({net})")
                if net not in body:
                    wires.add(net)
        cells.append(f"  {master} {name} ({', '.join(connections)});")

    # ports take their direction from the cell pins that drive them
    outputs = outputs_of(instances)
    lines = [f"// generated by scripts/ctrl_equiv.py from the subcircuit {cell}",
             f"module {module} ({', '.join(body)});"]
    for port in body:
        lines.append(f"  {'output' if port in outputs else 'input'} {port};")
    if timer and not cut:
        wires.add(TIMER_NODE)
    for wire in sorted(wires):
        lines.append(f"  wire {wire};")
    lines.extend(cells)
    if timer and not cut:
        lines.append(f"  assign #(0, {TIMER_FALL_NS}) {TIMER_NODE} = {TIMER_FROM};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def outputs_of(instances):
    """Nets driven by an output pin of the instances."""
    return {net for _, master, pins in instances for pin, net in pins.items()
            if pin in ("X", "Y", "Q", "Q_N", "HI", "LO")}


def yosys(script, log):
    """Run a Yosys script; True when it ends cleanly."""
    result = subprocess.run(["yosys", "-q", "-l", log, "-p", script],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return result.returncode == 0


def synthesise(rtl, netlist, log, top="tk_ctrl_logic"):
    """Map the RTL onto hd cells with the kit's typical Liberty."""
    script = (f"read_slang {rtl} --top {top}; synth -top {top}; "
              f"dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; opt_clean; "
              f"write_verilog -noattr {netlist}")
    if not yosys(script, log):
        raise RuntimeError(f"synthesis failed, see {log}")


def prove(gold, gate, log):
    """Sequential equivalence of two hd netlists from equal registers, both set to zero.

    clk2fflogic turns cmp, the asynchronous clears and the wake latch into sampled logic, so a
    register that takes a wrong edge or misses its clear shows as a difference too. Both netlists
    are the logic without the minimum-sleep timer, whose output slept is a free input.
    """
    script = (f"read_liberty -ignore_miss_func {LIBERTY}; "
              f"read_verilog {gold}; rename tk_ctrl_logic gold; "
              f"read_verilog {gate}; rename tk_ctrl_logic gate; "
              "hierarchy -check; flatten gold gate; proc; opt_clean; clk2fflogic; "
              "miter -equiv -flatten -make_assert gold gate miter; hierarchy -top miter; "
              "sat -verify -tempinduct -prove-asserts -set-init-zero -seq 1 -maxsteps 40 miter")
    return yosys(script, log)


def check(netlist_text, rtl, work):
    """Write both netlists into work and prove them equal."""
    os.makedirs(work, exist_ok=True)
    hand = os.path.join(work, "tk_ctrl_hand.v")
    mapped = os.path.join(work, "tk_ctrl_yosys.v")
    with open(hand, "w") as handle:
        handle.write(spice_to_verilog(netlist_text, cut=True))
    synthesise(rtl, mapped, os.path.join(work, "synth.log"))
    return prove(mapped, hand, os.path.join(work, "equiv.log"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.path.join(ROOT, "circuits", "tk_ctrl.spice"))
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "ctrl.sv"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "ctrl_equiv"))
    args = parser.parse_args()

    print(f"reading {args.netlist}")
    with open(args.netlist) as handle:
        text = handle.read()
    print(f"synthesising {args.rtl} and proving the netlists equal in {args.work}")
    if check(text, args.rtl, args.work):
        print("equal: the hand netlist does what the Yosys netlist does")
        return 0
    print(f"DIFFERENT: the hand netlist is not the RTL's logic, see {args.work}/equiv.log")
    return 1


if __name__ == "__main__":
    sys.exit(main())
