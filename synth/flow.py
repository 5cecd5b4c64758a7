#!/usr/bin/env python3
"""Take the logic through the stock ORFS flow to a routed layout and write it as a SPICE subcircuit."""

import json
import math
import os
import re
import shutil
import subprocess
import sys

DESIGN = "sadtrim_logic"
PORTS = (["clk", "rst_n"] + [f"d[{i}]" for i in range(7, -1, -1)]
         + [f"t[{i}]" for i in range(14, -1, -1)] + [f"b[{i}]" for i in range(3, -1, -1)])
SUPPLIES = {"VDD": "dvdd", "VSS": "vss"}
SYNTH_DIR = os.path.dirname(os.path.abspath(__file__))

# A slack of a whole clock period or more belongs to a path that no constraint reached.
SLACK_CEILING_NS = 100.0

# OpenSTA warns as "[WARNING STA-0366] port 'dout' not found." and drops the object when an SDC
# command matches nothing, so we fail on every STA warning rather than on a list of message numbers.
STA_WARNING = re.compile(r"\[WARNING STA-\d+\]")


class FlowError(Exception):
    pass


def stage_folder(home, kind):
    return os.path.join(home, kind, "sky130hd", DESIGN, "base")


def run_flow(work, env):
    home = os.path.join(work, "flow")
    results = stage_folder(home, "results")
    log = os.path.join(work, "flow.log")

    # The flow keeps its own timestamps, so a stale run is cleared to force a fresh one.
    shutil.rmtree(home, ignore_errors=True)
    os.makedirs(home)
    command = ["make", "--no-print-directory", "-f", os.path.join(env["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={SYNTH_DIR}/config.mk", f"WORK_HOME={home}", "NUM_CORES=2",
               "finish", os.path.join(results, "6_final.cdl")]
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if done.returncode:
        with open(log) as handle:
            sys.stderr.writelines(handle.readlines()[-40:])
        raise FlowError(f"the ORFS flow failed (exit {done.returncode}), see {log}")
    return home, results


# figures

def metric(home, stage, key):
    path = os.path.join(stage_folder(home, "logs"), f"{stage}.json")
    try:
        with open(path) as handle:
            value = json.load(handle)[key]
    except (OSError, ValueError, KeyError):
        raise FlowError(f"no {key} in {path}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {path} is not a number: {value!r}")
    return value


def count(home, stage, key):
    value = metric(home, stage, key)
    if value != int(value) or value < 0:
        raise FlowError(f"{key} of {value} is not a count")
    return int(value)


def slack(home, key):
    value = metric(home, "6_report", key)
    if not value < SLACK_CEILING_NS:
        raise FlowError(f"{key} of {value:g} ns is not below {SLACK_CEILING_NS:g} ns, so a path is unconstrained")
    return value


def clocks(path):
    """Names of the clocks that write_sdc put in an SDC."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")
    if f"current_design {DESIGN}" not in lines:
        raise FlowError(f"{path} is not an SDC of {DESIGN} from write_sdc")
    names = []
    for line in lines:
        if re.match(r"create_(generated_)?clock\b", line):
            found = re.search(r"-name\s+(\S+)", line)
            if not found:
                raise FlowError(f"{path}: '{line}' names no clock")
            names.append(found.group(1))
    return names


def constraint_warnings(logs):
    """STA warnings in the stage logs, after checking that the synthesis stage read the SDC."""
    first = os.path.join(logs, "1_synth.log")
    try:
        with open(first) as handle:
            read = any(line.startswith("read_sdc ") for line in handle)
    except OSError as error:
        raise FlowError(f"cannot read {first}: {error.strerror}")
    if not read:
        raise FlowError(f"{first} shows no read_sdc")

    found = []
    for name in sorted(os.listdir(logs)):
        if name.endswith(".log"):
            with open(os.path.join(logs, name), errors="replace") as handle:
                found += [f"{name}: {line.strip()}" for line in handle if STA_WARNING.search(line)]
    return found


def figures(home):
    # 6_final.sdc is write_sdc's copy of the constraints as the final stage held them
    names = clocks(os.path.join(stage_folder(home, "results"), "6_final.sdc"))
    if len(names) != 1:
        raise FlowError(f"the final SDC holds {len(names)} clocks ({' '.join(names) or 'none'}), not one")

    # The user's SDC is only read by OpenSTA in 1_synth; later stages load write_sdc's output.
    warnings = constraint_warnings(stage_folder(home, "logs"))
    if warnings:
        raise FlowError("constraints did not apply:\n" + "\n".join(warnings))

    setup = slack(home, "finish__timing__setup__ws")
    hold = slack(home, "finish__timing__hold__ws")

    # The antenna count is the final check_antennas after detailed routing, which writes the key
    # twice when antenna repair ran, and json keeps the last.
    violations = (count(home, "5_2_route", "detailedroute__route__drc_errors")
                  + count(home, "5_2_route", "detailedroute__antenna__violating__nets"))
    return setup, hold, violations


# netlist

def subcircuits(path):
    """Pins and device lines of each subcircuit in a CDL file."""
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"pins": words[2:], "devices": []}
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith("."):
            cells[current]["devices"].append(words)
    return cells


class Names:
    """SPICE names, unique without regard to case."""

    def __init__(self, fixed):
        self.map = dict(fixed)
        self.owner = {name.lower(): old for old, name in fixed.items()} | {"0": "0", "gnd": "gnd"}

    def __call__(self, old):
        if old not in self.map:
            name = re.sub(r"[^A-Za-z0-9_]", "_", old.replace("\\", ""))
            if not name[:1].isalpha():
                name = "n" + name
            if self.owner.setdefault(name.lower(), old) != old:
                raise FlowError(f"{old} and {self.owner[name.lower()]} both become {name}")
            self.map[old] = name
        return self.map[old]


def write_spice(cdl, masters, output, simulated):
    kit = subcircuits(masters)
    spice = subcircuits(simulated)
    top = subcircuits(cdl).get(DESIGN)
    if top is None:
        raise FlowError(f"no subcircuit {DESIGN} in {cdl}")
    if sorted(top["pins"]) != sorted(PORTS + list(SUPPLIES)):
        raise FlowError(f"{cdl} has ports {' '.join(top['pins'])}, expected {' '.join(PORTS)} VDD VSS")

    nets = Names({**SUPPLIES, **{port: port.replace("[", "").replace("]", "") for port in PORTS}})
    instances = Names({})
    lines, empty = [], 0
    for words in top["devices"]:
        cell = words[-1]
        if cell not in kit:
            raise FlowError(f"{words[0]} is a {cell}, which {masters} does not hold")
        if len(words) - 2 != len(kit[cell]["pins"]):
            raise FlowError(f"{words[0]} connects {len(words) - 2} pins of {cell}")
        # write_cdl orders pins as the CDL masters do, and ngspice connects them in the kit SPICE's order
        if cell not in spice or spice[cell]["pins"] != kit[cell]["pins"]:
            raise FlowError(f"{cell} has other pins, or none, in {simulated} than in {masters}")

        # Tap cells hold no devices, and an empty subcircuit is no use to ngspice.
        if not kit[cell]["devices"]:
            empty += 1
            continue
        lines.append(" ".join([instances(words[0])] + [nets(net) for net in words[1:-1]] + [cell]))

    header = ["dvdd", "vss"] + [nets(port) for port in PORTS]
    text = [f"* {DESIGN}: generated by synth/flow.py from OpenROAD's write_cdl of the routed layout, do not edit",
            f"* {len(lines)} cells, leaving out {empty} without devices",
            "",
            f".subckt {DESIGN} {' '.join(header)}",
            *lines,
            f".ends {DESIGN}",
            ""]
    temporary = output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write("\n".join(text))
    os.replace(temporary, output)


def main():
    work = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not work:
        print("flow: error: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = os.path.abspath(work)
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")

    try:
        home, results = run_flow(work, env)
        setup, hold, violations = figures(home)
        masters = os.path.join(env["FLOW_HOME"], "platforms", "sky130hd", "cdl", "sky130hd.cdl")
        simulated = os.path.join(env["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
        write_spice(os.path.join(results, "6_final.cdl"), masters, os.path.join(work, f"{DESIGN}.spice"), simulated)
    except (FlowError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
