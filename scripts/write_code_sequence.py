#!/usr/bin/env python3
"""Code sequence writer"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "code_sequence")
OUTPUT = os.path.join(ROOT, "benches", "parts", "code_sequence.spice")
SETTLE_OUTPUT = os.path.join(ROOT, "benches", "parts", "settle_sequence.spice")
BENCH = "tests/logic/code_sequence_tb.sv"
SETTLE_BENCH = "tests/logic/settle_sequence_tb.sv"
SOURCES = ["rtl/code_register.sv", "rtl/code_decoder.sv", "rtl/code_logic.sv"]

START_CODE = 125
FIRST_CODE = 131
RELOAD_AT = 129
SECOND_CODE = 122
IDLE_EDGES = 10

# Settling sequences: up and down by 64 from code 0
# The register holds each target for 24 us after busy falls, room for the wait, the inject pulse and
# the pulse that reads the pixel held at code 64. The first load waits 4.3 us for the pulse that reads
# the pixel held at code 0 from the operating point.
SETTLE_START = 0
SETTLE_TARGETS = (64, 0)
SETTLE_IDLE_EDGES = 480
SETTLE_FIRST_EDGE_NS = 4300

# Analog timing, in ns
FIRST_EDGE_NS = 300
PERIOD_NS = 50
BIT_DELAY_NS = 2
BIT_EDGE_NS = 1

START = re.compile(r"start code (\d+) high_gain ([01]) busy ([01])")
EDGE = re.compile(r"edge (\d+) code (\d+) high_gain ([01]) busy ([01])")
RELOAD = re.compile(r"reload (\d+)")
LOAD = re.compile(r"load (\d+)")


class SequenceError(Exception):
    pass


def run_bench(bench, plusargs):
    """Compile and run one sequence bench, returning its output."""
    os.makedirs(WORK, exist_ok=True)
    top = os.path.splitext(os.path.basename(bench))[0]
    compiled = os.path.join(WORK, f"{top}.vvp")
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", compiled,
                       "-s", top, bench, *SOURCES]
    result = subprocess.run(compile_command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SequenceError(f"{bench} does not compile:\n{result.stdout}{result.stderr}")

    run_command = ["vvp", "-n", compiled, *plusargs]
    result = subprocess.run(run_command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(WORK, f"{top}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise SequenceError(f"{bench} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def read_start(match, start, expected, line):
    """Return the start code of a start line, which must come once, settled at high gain."""
    if start is not None:
        raise SequenceError("two start lines")
    code, gain, busy = (int(field) for field in match.groups())
    if (code, gain, busy) != (expected, 1, 0):
        raise SequenceError(f"the register did not settle at code {expected}, high gain: {line}")
    return code


def check_steps(start, codes):
    """Fail on any move of more than one LSB between edges."""
    previous = start
    for code in codes:
        if abs(code - previous) > 1:
            raise SequenceError(f"code jumped from {previous} to {code}")
        previous = code


def parse_run(text):
    """Return the start code and the code after every edge, checking the run on the way."""
    start = None
    reloads = []
    edges = []
    for line in text.splitlines():
        if match := START.fullmatch(line):
            start = read_start(match, start, START_CODE, line)
        elif match := EDGE.fullmatch(line):
            index, code, gain, busy = (int(field) for field in match.groups())
            if start is None or index != len(edges):
                raise SequenceError(f"edge out of order: {line}")
            if gain != 1:
                raise SequenceError(f"the gain changed: {line}")
            edges.append((code, busy))
        elif match := RELOAD.fullmatch(line):
            reloads.append((len(edges), int(match.group(1))))
        else:
            raise SequenceError(f"unparsed line: {line!r}")

    if start is None or not edges:
        raise SequenceError("no start or no edges in the run")
    if len(reloads) != 1 or edges[reloads[0][0] - 1][0] != RELOAD_AT:
        raise SequenceError(f"expected one reload at code {RELOAD_AT}, saw {reloads}")

    # Check the moves and the settled tail
    check_steps(start, [code for code, _ in edges])
    if any(edge != (SECOND_CODE, 0) for edge in edges[-IDLE_EDGES - 1:]):
        raise SequenceError(f"the run does not end with {IDLE_EDGES} idle edges at code {SECOND_CODE}")
    if edges[-IDLE_EDGES - 2] == (SECOND_CODE, 0):
        raise SequenceError("the run is longer than its idle tail")
    return start, [code for code, _ in edges]


def level(code, bit, high="$&high"):
    return high if (code >> bit) & 1 else "0"


def bit_points(start, codes, bit, high="$&high", first_edge=FIRST_EDGE_NS):
    level_of = lambda code: level(code, bit, high)
    points = [("0", level_of(start))]
    previous = start
    for index, code in enumerate(codes):
        if (code ^ previous) >> bit & 1:
            change = first_edge + index * PERIOD_NS + BIT_DELAY_NS
            points.append((f"{change}e-9", level_of(previous)))
            points.append((f"{change + BIT_EDGE_NS}e-9", level_of(code)))
        previous = code

    # Hold a bit that never changes to the end, since a PWL needs two points
    if len(points) == 1:
        end = first_edge + len(codes) * PERIOD_NS
        points.append((f"{end}e-9", level_of(start)))
    return points


def write_deck(start, codes):
    edges = [FIRST_EDGE_NS + index * PERIOD_NS for index in range(len(codes))]
    end = edges[-1] + PERIOD_NS
    lines = [
        "* Code sequence of the code register",
        "* Generated by scripts/write_code_sequence.py from the register's Icarus run; "
        "edit the generator, not this file.",
        f".csparam code_set = {start}",
        ".control",
        "* edge times and codes",
        "compose sequence_edges values " + " ".join(f"{edge}e-9" for edge in edges),
        "compose sequence_codes values " + " ".join(str(code) for code in codes),
        f"let sequence_end = {end}e-9",
        "",
        f"* bit drives, {BIT_DELAY_NS} ns after each edge with {BIT_EDGE_NS} ns edges",
        "let high = vdd_level",
    ]
    for bit in range(8):
        values = " ".join(f"{time} {value}" for time, value in bit_points(start, codes, bit))
        lines.append(f"alter @vbit{bit}[pwl] = [ {values} ]")
    lines.append(".endc")
    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def parse_settle_run(text):
    """Return the start code, the code after every edge, and the edge of every load and busy fall."""
    start = None
    pending = None
    edges = []
    loads = []
    falls = []
    targets = []
    for line in text.splitlines():
        if match := START.fullmatch(line):
            start = read_start(match, start, SETTLE_START, line)
        elif match := LOAD.fullmatch(line):
            if start is None or pending is not None:
                raise SequenceError(f"load out of order: {line}")
            pending = int(match.group(1))
        elif match := EDGE.fullmatch(line):
            index, code, gain, busy = (int(field) for field in match.groups())
            if start is None or index != len(edges):
                raise SequenceError(f"edge out of order: {line}")
            if gain != 1:
                raise SequenceError(f"the gain changed: {line}")
            if pending is not None:
                loads.append(index)
                targets.append(pending)
                pending = None
            if not targets:
                raise SequenceError(f"edge before the first load: {line}")
            if busy != (code != targets[-1]):
                raise SequenceError(f"busy does not follow the code: {line}")
            if busy and len(falls) == len(targets):
                raise SequenceError(f"the code left its target before the next load: {line}")
            if not busy and len(falls) < len(targets):
                falls.append(index)
            edges.append(code)
        else:
            raise SequenceError(f"unparsed line: {line!r}")

    if start is None or not edges:
        raise SequenceError("no start or no edges in the run")
    if tuple(targets) != SETTLE_TARGETS or len(falls) != len(targets):
        raise SequenceError(f"expected targets {SETTLE_TARGETS} each reached, saw {targets} reaching {len(falls)}")

    # Check the moves, and the idle edges after each busy fall
    check_steps(start, edges)
    ends = loads[1:] + [len(edges)]
    for fall, end in zip(falls, ends):
        if end - fall - 1 != SETTLE_IDLE_EDGES:
            raise SequenceError(f"{end - fall - 1} idle edges after busy fell at edge {fall}, "
                                f"expected {SETTLE_IDLE_EDGES}")
    return start, edges, loads, falls


def write_settle_deck(start, codes, loads, falls):
    edge_time = lambda index: SETTLE_FIRST_EDGE_NS + index * PERIOD_NS
    end = edge_time(len(codes))
    last_fall = edge_time(falls[-1]) + BIT_DELAY_NS
    lines = [
        "* Settling sequences of the code register",
        "* Generated by scripts/write_code_sequence.py from the register's Icarus run; "
        "edit the generator, not this file.",
        "",
        f"* bit drives, 1 kOhm each, {BIT_DELAY_NS} ns after each edge with {BIT_EDGE_NS} ns edges",
        "* The drives are netlist sources, because ngspice's alter takes too few points for bit 0.",
    ]
    for bit in range(8):
        points = [f"{time} {value}" for time, value in
                  bit_points(start, codes, bit, "{vdd}", SETTLE_FIRST_EDGE_NS)]
        lines.append(f"vbit{bit} bit{bit} 0 pwl(")
        for first in range(0, len(points), 8):
            lines.append("+ " + " ".join(points[first:first + 8]))
        lines.append("+ )")
        lines.append(f"rbit{bit} bit{bit} code{bit} 1k")
    lines += [
        "",
        "* last busy fall, for the end of the transient",
        f".param settle_last_fall = {last_fall}e-9",
        "",
        ".control",
        "* start codes, targets, the edges that take the loads, and busy falling",
        f"compose settle_starts values {start} " + " ".join(str(code) for code in SETTLE_TARGETS[:-1]),
        "compose settle_targets values " + " ".join(str(code) for code in SETTLE_TARGETS),
        "compose settle_loads values " + " ".join(f"{edge_time(index)}e-9" for index in loads),
        "compose settle_falls values " + " ".join(f"{edge_time(index) + BIT_DELAY_NS}e-9" for index in falls),
        f"let settle_end = {end}e-9",
        f"let settle_first_edge = {SETTLE_FIRST_EDGE_NS}e-9",
        ".endc",
    ]
    with open(SETTLE_OUTPUT, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    try:
        print(f"running {BENCH}: start {START_CODE}, load {FIRST_CODE}, "
              f"reload {SECOND_CODE} at {RELOAD_AT}", flush=True)
        plusargs = [f"+start={START_CODE}", f"+first={FIRST_CODE}", f"+reload_at={RELOAD_AT}",
                    f"+second={SECOND_CODE}", f"+idle={IDLE_EDGES}"]
        start, codes = parse_run(run_bench(BENCH, plusargs))
        print(f"{len(codes)} edges: " + " ".join(str(code) for code in codes), flush=True)
        write_deck(start, codes)
        print(f"wrote {os.path.relpath(OUTPUT, ROOT)}", flush=True)

        print(f"running {SETTLE_BENCH}: start {SETTLE_START}, targets "
              + " ".join(str(code) for code in SETTLE_TARGETS), flush=True)
        first, second = SETTLE_TARGETS
        plusargs = [f"+start={SETTLE_START}", f"+first={first}", f"+second={second}",
                    f"+idle={SETTLE_IDLE_EDGES}"]
        start, codes, loads, falls = parse_settle_run(run_bench(SETTLE_BENCH, plusargs))
        print(f"{len(codes)} edges, loads at edges {loads}, busy falls at edges {falls}", flush=True)
        write_settle_deck(start, codes, loads, falls)
        print(f"wrote {os.path.relpath(SETTLE_OUTPUT, ROOT)}")
    except (SequenceError, OSError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
