"""Kit-device count of an ngspice deck"""

import re
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"


def read_lines(path, root, seen=None):
    """Return the deck's logical lines with includes expanded and continuations joined."""
    seen = set() if seen is None else seen
    path = Path(path)
    if not path.is_absolute():
        path = root / path
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise FileNotFoundError(f"included file not found: {path}")

    lines = []
    for raw in path.read_text().splitlines():
        text = re.split(r"\s[$;]", raw)[0].strip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)

    expanded = []
    for line in lines:
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            expanded += read_lines(match.group(1).strip("\"'"), root, seen)
        else:
            expanded.append(line)
    return expanded


def instance_target(line):
    """Return the subcircuit name that an X line instantiates."""
    words = [word for word in line.split() if "=" not in word]
    return words[-1] if len(words) > 1 else None


def count(deck, root="."):
    """Count kit devices below the top level of a deck."""
    root = Path(root)
    lines = read_lines(deck, root)

    bodies, top = {}, []

    def define(lines):
        current, control = None, False
        for line in lines:
            lower = line.lower()
            if lower.startswith(".control"):
                control = True
            elif lower.startswith(".endc"):
                control = False
            elif control:
                continue
            elif lower.startswith(".subckt"):
                current = line.split()[1]
                bodies[current] = []
            elif lower.startswith(".ends"):
                current = None
            elif lower.startswith("x"):
                (bodies[current] if current else top).append(instance_target(line))

    define(lines)

    memo = {}

    def weight(name):
        if name.startswith(KIT_PREFIX):
            return 1
        if name not in bodies:
            cell_file = root / "cells" / f"{name}.spice"
            if not cell_file.is_file():
                raise KeyError(f"subcircuit not defined: {name}")
            define(read_lines(cell_file, root))
        if name not in memo:
            memo[name] = sum(weight(child) for child in bodies[name])
        return memo[name]

    return sum(weight(name) for name in top)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: kit_devices.py DECK")
    print(count(sys.argv[1]))
