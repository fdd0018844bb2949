#!/usr/bin/env python3
# ------------------------------------------------------------------------
# flow_bench.py    tune_ctrl through the stock flow, and its figures
# ------------------------------------------------------------------------
"""Run from the project root: python3 tools/flow_bench.py [run folder]"""
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = os.path.join(ROOT, "flow/tune_ctrl/config.mk")
SDC = os.path.join(ROOT, "flow/tune_ctrl/constraint.sdc")
STA = os.path.join(ROOT, "flow/tune_ctrl/sta.tcl")
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_100C_1v95.lib"
CORNERS = ("slow", "fast")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"

POWER_UNITS = {"W": 1e9, "mW": 1e6, "uW": 1e3, "nW": 1.0, "pW": 1e-3, "fW": 1e-6}


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------
# parsers
# ------------------------------------------------------------------------
def route_violations(log_text):
    """Violations left by the detailed router's last iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    return int(counts[-1])


def drc_report_violations(report_text):
    """Entries of the detailed router's DRC report."""
    return len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))


def worst_slacks(sta_text):
    """Worst setup and hold slack over the corners, in ns."""
    found = {}
    for line in sta_text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(r"slack (\w+) (setup|hold) " + NUMBER, line.strip())
        if match is None:
            raise FlowError(f"unparsed slack line: {line!r}")
        found[(match.group(1), match.group(2))] = float(match.group(3))
    worst = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in CORNERS if (corner, check) not in found]
        if missing:
            raise FlowError(f"no {check} slack at {', '.join(missing)}")
        worst[check] = min(found[(corner, check)] for corner in CORNERS)
    return worst


def liberty_leakage(liberty_text):
    """Leakage of each cell of a Liberty file, in nW."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?(\d+)\s*([munpf]?W)"?', liberty_text)
    if unit is None or unit.group(2) not in POWER_UNITS:
        raise FlowError("no leakage_power_unit in the Liberty file")
    scale = float(unit.group(1)) * POWER_UNITS[unit.group(2)]
    leakage = {}
    for block in re.split(r"\n\s*cell\s*\(", liberty_text)[1:]:
        name = re.match(r'\s*"?([\w$]+)"?\s*\)', block)
        value = re.search(r"\bcell_leakage_power\s*:\s*" + NUMBER, block)
        if name is None or value is None:
            raise FlowError("a Liberty cell without a name or cell_leakage_power")
        leakage[name.group(1)] = float(value.group(1)) * scale
    if not leakage:
        raise FlowError("no cells in the Liberty file")
    return leakage


def netlist_cells(verilog_text, prefix="sky130_fd_sc_hd__"):
    """Count of each standard cell instanced in a gate-level netlist."""
    counts = {}
    for cell in re.findall(r"^\s*(" + prefix + r"\w+)\s+[\w\\$\[\]]+\s*\(", verilog_text, re.MULTILINE):
        counts[cell] = counts.get(cell, 0) + 1
    if not counts:
        raise FlowError("no standard cells in the netlist")
    return counts


def leakage_nw(counts, leakage):
    missing = sorted(cell for cell in counts if cell not in leakage)
    if missing:
        raise FlowError(f"cells missing from the Liberty file: {', '.join(missing)}")
    return sum(number * leakage[cell] for cell, number in counts.items())


# ------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------
def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def run_flow(work, libraries):
    environment = dict(os.environ, TMPDIR="/tmp")
    flow_home = environment.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"PROJECT_ROOT={ROOT}", "NUM_CORES=2"]
    with open(os.path.join(work, "flow.log"), "w") as log:
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment).returncode:
            raise FlowError(f"the flow stopped, see {work}/flow.log")

    results = os.path.join(work, "results/sky130hd/tune_ctrl/base")
    environment.update(FLOW_RESULTS=results, FLOW_SDC=SDC,
                       FLOW_SLOW_LIB=libraries["slow"], FLOW_FAST_LIB=libraries["fast"])
    sta = subprocess.run(["openroad", "-no_init", "-exit", STA], capture_output=True,
                         text=True, env=environment)
    with open(os.path.join(work, "sta.log"), "w") as log:
        log.write(sta.stdout + sta.stderr)
    if sta.returncode:
        raise FlowError(f"OpenSTA stopped, see {work}/sta.log")
    return results, sta.stdout


def main(argv):
    work = os.path.abspath(argv[1] if len(argv) > 1 else os.path.join(
        os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build/flow")), "orfs"))
    os.makedirs(work, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    libraries = {"slow": os.path.join(pdk, LIBRARY, SLOW_LIB),
                 "fast": os.path.join(pdk, LIBRARY, FAST_LIB)}

    results, sta_text = run_flow(work, libraries)
    logs = os.path.join(work, "logs/sky130hd/tune_ctrl/base")
    reports = os.path.join(work, "reports/sky130hd/tune_ctrl/base")

    violations = max(route_violations(read(os.path.join(logs, "5_2_route.log"))),
                     drc_report_violations(read(os.path.join(reports, "5_route_drc.rpt"))))
    slacks = worst_slacks(sta_text)
    leakage = leakage_nw(netlist_cells(read(os.path.join(results, "6_final.v"))),
                         liberty_leakage(read(libraries["fast"])))

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"leakage_nw = {leakage:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
