#!/usr/bin/env python3
"""Code logic flow"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
DESIGN = "code_logic"
PLATFORM = "sky130hd"
SOURCES = ["rtl/code_register.sv", "rtl/code_decoder.sv", "rtl/code_logic.sv"]
LIBERTY = "$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib"
# Corners: the kit's nearest Liberty outside 1.62 to 1.98 V and 0 to 70 C
# The fastest supply with fast Liberty is 1.95 V, so the fast corner sits 30 mV below the top.
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

# 20 MHz clock: code loads come from a slow test controller
PERIOD_NS = 50.0

# Output load: one unary cell's steering gates and its line at the array edge
OUTPUT_LOAD_PF = 0.010

CONFIG = """\
export DESIGN_NAME = {design}
export DESIGN_NICKNAME = {design}
export PLATFORM = {platform}
export VERILOG_FILES = {sources}
export SDC_FILE = {work}/{design}.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = {corner_names}
{corner_libraries}
export HOLD_SLACK_MARGIN = 0.1

# Buffer ports with a plain buffer, since the stock choice here is a delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Size the die for its 532 pins, which need about 725 um of edge; the cells fill an eighth of it
export DIE_AREA = 0 0 200 200
export CORE_AREA = 10 10 190 190

# Spread the cells and pad each by two sites
# The logic fills an eighth of the core, so the room is free, and the detailed router then has far
# fewer met1 shorts to clear and needs about half its stock CPU time.
export PLACE_DENSITY = 0.40
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Route on the pin access that global routing found and kept up to date, since computing it again
# costs as much as the routing. These arguments replace the stock ones, so the iteration limit and
# report step are restated. A diode from the router's antenna repair would have no access point, and
# the second routing pass would stop with DRT-0218, so drop -no_pin_access if that ever happens.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

export POST_FINAL_REPORT_TCL = {work}/corner_slack.tcl
"""

SDC = """\
current_design {design}

create_clock -name clock -period {period} [get_ports clock]
set_clock_uncertainty 0.25 [get_clocks clock]

# Inputs and outputs
set_input_delay {io_delay} -clock clock [get_ports {{load code_in[*] high_gain_in}}]
set_output_delay {io_delay} -clock clock [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load {load} [all_outputs]

# Leave reset untimed
# Its release is synchronised inside the code register, so only the synchroniser sees the
# asynchronous edge and the code flops are timed from it.
set_false_path -from [get_ports reset_n]

# Derate both corners by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
"""

# Written into the flow's final step, where the routed design and its parasitics are loaded
CORNER_SLACK = """\
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {{
  set scene [sta::find_scene $corner]
  puts $report "$corner setup [sta::worst_slack_scene $scene max] s"
  puts $report "$corner hold [sta::worst_slack_scene $scene min] s"
}}
close $report
"""


class FlowError(Exception):
    pass


def write_inputs():
    # Clear the last run, since the flow's Makefile does not see a change to config.mk
    for folder in ("objects", "results", "logs", "reports"):
        shutil.rmtree(os.path.join(WORK, folder), ignore_errors=True)
    os.makedirs(WORK, exist_ok=True)
    libraries = "\n".join(f"export {name.upper()}_LIB_FILES = {LIBERTY}/{library}"
                          for name, library in CORNERS.items())
    config = CONFIG.format(design=DESIGN, platform=PLATFORM, work=WORK,
                           sources=" ".join(os.path.join(ROOT, s) for s in SOURCES),
                           corner_names=" ".join(CORNERS), corner_libraries=libraries)
    sdc = SDC.format(design=DESIGN, period=PERIOD_NS, io_delay=0.2 * PERIOD_NS, load=OUTPUT_LOAD_PF)
    for name, text in (("config.mk", config), (f"{DESIGN}.sdc", sdc),
                       ("corner_slack.tcl", CORNER_SLACK.format())):
        with open(os.path.join(WORK, name), "w") as handle:
            handle.write(text)


def run_flow(cores):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={WORK}/config.mk", f"WORK_HOME={WORK}", f"NUM_CORES={cores}"]
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    with open(os.path.join(WORK, "flow.log"), "w") as log:
        process = subprocess.Popen(command, cwd=WORK, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if re.match(r"(Running|Elapsed time|\[ERROR)", line):
                print(line.rstrip(), flush=True)
        return process.wait()


def route_hint():
    try:
        with open(os.path.join(WORK, "flow.log")) as handle:
            stopped = "DRT-0218" in handle.read()
    except OSError:
        return ""
    return " (a routed diode lacks pin access, see DETAILED_ROUTE_ARGS)" if stopped else ""


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError:
        raise FlowError(f"missing report {path}")


def parse_corner_slack(text):
    """Return the worst setup and hold slack over all corners in ns, and each corner's."""
    worst = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 or fields[1] not in ("setup", "hold") or fields[3] != "s":
            raise FlowError(f"unparsed slack line: {line}")
        try:
            slack = float(fields[2]) * 1e9
        except ValueError:
            raise FlowError(f"unparsed slack line: {line}")
        if not math.isfinite(slack):
            raise FlowError(f"unparsed slack line: {line}")
        worst.setdefault(fields[1], []).append((fields[0], slack))
    for check in ("setup", "hold"):
        if check not in worst:
            raise FlowError(f"no {check} slack in the corner report")
    corners = {name for check in worst.values() for name, _ in check}
    if any(len(worst[check]) != len(corners) for check in worst):
        raise FlowError("a corner lacks its setup or hold slack")
    return min(s for _, s in worst["setup"]), min(s for _, s in worst["hold"]), worst


def parse_metric(text, key, kind=int):
    """Return one metric from the flow's JSON log."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError:
        raise FlowError("unparsed metrics")
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"no {key} in the flow's metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float) if kind is float else int):
        raise FlowError(f"{key} is not a number of the right kind: {value!r}")
    return value


def check_agreement(name, corner_worst, flow_worst):
    """Fail when the corner report and the flow's own worst slack disagree."""
    if abs(corner_worst - flow_worst) > 0.001:
        raise FlowError(f"{name} slack {corner_worst:.4f} ns over the corners, "
                        f"but {flow_worst:.4f} ns in the flow's metrics")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # Route on one thread by default
    # The detailed router spends 10% more CPU time on two threads than on one, and CI counts CPU time.
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "1")))
    parser.add_argument("--reports-only", action="store_true", help="read the last run's reports")
    arguments = parser.parse_args()

    start = time.time()
    try:
        if not arguments.reports_only:
            print(f"writing {WORK}/config.mk, period {PERIOD_NS} ns", flush=True)
            write_inputs()
            print("running the flow", flush=True)
            if run_flow(arguments.cores) != 0:
                raise FlowError(f"the flow failed, see {WORK}/flow.log{route_hint()}")
            print(f"flow done in {time.time() - start:.0f} s", flush=True)

        # Read the reports
        where = f"{PLATFORM}/{DESIGN}/base"
        reports = os.path.join(WORK, "reports", where)
        logs = os.path.join(WORK, "logs", where)
        setup, hold, corners = parse_corner_slack(
            read_text(os.path.join(reports, "6_corner_slack.rpt")))
        for check, values in corners.items():
            for corner, slack in values:
                print(f"{corner} corner {check} slack {slack:.3f} ns")

        # Cross-check the flow's own worst slack, which covers every corner at once
        final = read_text(os.path.join(logs, "6_report.json"))
        check_agreement("setup", setup, parse_metric(final, "finish__timing__setup__ws", float))
        check_agreement("hold", hold, parse_metric(final, "finish__timing__hold__ws", float))

        route = read_text(os.path.join(logs, "5_2_route.json"))
        drc = parse_metric(route, "detailedroute__route__drc_errors")
        antenna = parse_metric(route, "detailedroute__antenna__violating__nets")
        cells = parse_metric(final, "finish__design__instance__count__stdcell")
        taps = parse_metric(final, "finish__design__instance__count__class:tap_cell")
        print(f"{cells - taps} cells and {taps} taps")
        electrical = [parse_metric(final, f"finish__timing__drv__{name}")
                      for name in ("max_slew", "max_cap", "max_fanout")]
        print("slew, capacitance and fanout violations: {} {} {}".format(*electrical))
    except FlowError as error:
        print(f"Error: {error}")
        return 1

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
