# ----------------------------------------------------------------------------
# run.py  OpenROAD flow of the test logic and its figures
# ----------------------------------------------------------------------------
"""Take luatic_test through the stock OpenROAD flow and read the result.

Runs as a command bench of signoff in $SIGNOFF_DIR, or by hand in
build/flow.  The flow works in a folder of its own there.  Violations are
the detailed router's DRC (its last report, or a fresh check of the final
layout if that finds more) plus the nets that break the antenna rule in the
final layout.  Slack is the worst of one OpenSTA session per corner on the
final netlist with the committed SDC, and with parasitics that OpenRCX
extracts from the final layout by the kit's maximum RC rules at the slow
corner and its minimum at the fast one.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
RTL = ROOT / "rtl" / "luatic_test.sv"
DESIGN = "luatic_test"
CORNERS = ("slow", "fast")
RC_RULES = {"slow": "max", "fast": "min"}
NUM_CORES = 2
DRC_LINES = ("violation type:", "srcs:", "bbox =")


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------------

def read_text(path):
    if not path.is_file():
        raise FlowError(f"no such report: {path}")
    return path.read_text()


def drc_count(text):
    """Violations in a DRC report of the detailed router."""
    count = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if not line.startswith(DRC_LINES):
            raise FlowError(f"unreadable DRC report line: {line[:60]}")
        count += line.startswith(DRC_LINES[0])
    return count


def route_metric(text):
    """DRC count that the detailed router gave in its metrics."""
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no DRC count in the routing metrics ({error})") from None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"bad DRC count in the routing metrics: {value!r}")
    return value


def antenna_count(text):
    """Nets over the antenna ratio, from one check_antennas."""
    found = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    if len(found) != 1:
        raise FlowError(f"expected one antenna result, found {len(found)}")
    return int(found[0])


def slacks(text):
    """Worst setup and hold slack of one OpenSTA session, in ns."""
    clean = re.findall(r"^constraints_clean (\S+)$", text, re.M)
    if clean != ["1"]:
        raise FlowError("check_setup found unconstrained or unclocked paths")
    found = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"expected one worst {kind} slack, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"unreadable worst {kind} slack: {values[0]}") from None
        if not math.isfinite(value):
            raise FlowError(f"no timed path for the worst {kind} slack")
        found[kind] = value
    return found["max"], found["min"]


def annotation(text):
    """Fail unless the parasitics reach every driver that has a load."""
    idle = re.findall(r"^idle_drivers (\d+)$", text, re.M)
    missing = re.findall(r"^Found (\d+) unannotated drivers\.$", text, re.M)
    partial = re.findall(r"^Found (\d+) partially unannotated drivers\.$", text, re.M)
    if len(idle) != 1 or len(missing) != 1 or len(partial) != 1:
        raise FlowError("no parasitic annotation report")
    if int(missing[0]) > int(idle[0]) or int(partial[0]) != 0:
        raise FlowError(f"parasitics miss {missing[0]} drivers ({idle[0]} drive nothing)"
                        f" and part of {partial[0]}")


def worst(by_corner):
    """Smallest value over the corners, which must all be present."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise FlowError(f"no result at corner {', '.join(missing)}")
    return min(by_corner[corner] for corner in CORNERS)


def make_variables(text, names):
    """Values that the flow's print-NAME targets gave."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow gave no value for {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def run(command, log, cwd):
    # Yosys's ABC can hang with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed, see {log}")
    return result.stdout


def flow_make(work, rtl, targets, log):
    command = ["make", "-f", str(Path(environment("FLOW_HOME")) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"VERILOG_FILES={rtl}", f"NUM_CORES={NUM_CORES}", *targets]
    return run(command, log, work)


def rc_rules(corner):
    name = f"rules.openrcx.sky130A.{RC_RULES[corner]}.calibre"
    path = Path(environment("PDK_ROOT")) / "sky130A" / "libs.tech" / "openlane" / name
    if not path.is_file():
        raise FlowError(f"no RC rules at {path}")
    return path


def extraction_script(results, rules, spef):
    return f"""read_db {results / '6_final.odb'}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
"""


def sta_script(liberty, results, spef):
    reads = "\n".join(f"read_liberty {path}" for path in liberty.split())
    return f"""{reads}
read_verilog {results / '6_final.v'}
link_design {DESIGN}
read_spef {spef}
read_sdc {SDC}
set_propagated_clock [all_clocks]
puts "constraints_clean [check_setup -verbose]"

# outputs that drive nothing, which the extraction leaves out
set idle 0
foreach pin [get_pins -of_objects [get_cells *] -filter "direction == output"] {{
  set net [get_nets -quiet -of_objects $pin]
  if {{$net eq "" || $net eq "NULL"}} {{
    incr idle
  }} elseif {{[llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
             + [llength [get_ports -quiet -of_objects $net]] == 0}} {{
    incr idle
  }}
}}
puts "idle_drivers $idle"
report_parasitic_annotation -report_unannotated

report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def layout_script(results, report):
    return f"""read_db {results / '6_final.odb'}
drt::check_drc -output_file {report}
check_antennas -report_file {report.with_name('final_antennas.rpt')}
"""


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=Path, default=RTL, help="test logic source")
    args = parser.parse_args()
    try:
        environment("PDK_ROOT")
        rtl = args.rtl.resolve()
        if not rtl.is_file():
            raise FlowError(f"no test logic at {rtl}")
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
        work = folder / "orfs"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        # place and route
        flow_make(work, rtl, ["finish"], folder / "flow.log")
        names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{c.upper()}_LIB_FILES" for c in CORNERS]
        printed = flow_make(work, rtl, [f"print-{name}" for name in names], folder / "variables.log")
        variables = make_variables(printed, names)
        results = Path(variables["RESULTS_DIR"])
        reports = Path(variables["REPORTS_DIR"])
        logs = Path(variables["LOG_DIR"])

        # routing violations
        routed = drc_count(read_text(reports / "5_route_drc.rpt"))
        metric = route_metric(read_text(logs / "5_2_route.json"))
        if routed != metric:
            raise FlowError(f"the router's DRC report holds {routed} and its metrics {metric}")
        final_drc = folder / "final_drc.rpt"
        final_drc.unlink(missing_ok=True)
        script = folder / "layout_checks.tcl"
        script.write_text(layout_script(results, final_drc))
        output = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                     folder / "layout_checks.log", folder)
        violations = max(routed, drc_count(read_text(final_drc))) + antenna_count(output)

        # timing, one corner at a time
        setup, hold = {}, {}
        for corner in CORNERS:
            spef = folder / f"final_{corner}.spef"
            spef.unlink(missing_ok=True)
            script = folder / f"extract_{corner}.tcl"
            script.write_text(extraction_script(results, rc_rules(corner), spef))
            run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                folder / f"extract_{corner}.log", folder)
            script = folder / f"sta_{corner}.tcl"
            script.write_text(sta_script(variables[f"{corner.upper()}_LIB_FILES"], results, spef))
            output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         folder / f"sta_{corner}.log", folder)
            annotation(output)
            setup[corner], hold[corner] = slacks(output)
        figures = [violations, worst(setup), worst(hold)]
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures[0]}")
    print(f"setup_slack_ns = {figures[1]:.4f}")
    print(f"hold_slack_ns = {figures[2]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
