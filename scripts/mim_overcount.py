#!/usr/bin/env python3
"""MIM overcount of the pixel extraction"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Each capacitor of the drawn core: its cell, instance, and the extracted nets of its
# top plate (metal4) and bottom plate (metal3)
CAPACITORS = [
    ("injection", "cells/pulser.spice", "xinj", "inj", "q"),
    ("compensation", "cells/dda.spice", "xcomp", "gate", "xdda_zero"),
]

# The sign-off's own extraction commands, for a cell drawn in this session
EXTRACT = """extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {name}.spice
"""

CAPACITOR_LINE = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)")


class OvercountError(Exception):
    pass


def capacitor_size(path, instance):
    """Return (w, l) in um of one cap_mim instance in a cell netlist."""
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] == instance:
            if "cap_mim" not in line:
                raise OvercountError(f"{instance} in {path} is not a MIM capacitor")
            sizes = dict(SIZE.findall(line))
            if set(sizes) != {"w", "l"}:
                raise OvercountError(f"{instance} in {path} has no w and l")
            return float(sizes["w"]), float(sizes["l"])
    raise OvercountError(f"no instance {instance} in {path}")


def plates_script(capacitors):
    """Return a Magic script that draws each capacitor's plate metal alone and extracts it."""
    lines = [f"source {ROOT / 'layout' / 'shapes.tcl'}"]
    for name, (width, length) in capacitors.items():
        lines += [
            f"file delete -force {name}.mag",
            f"load {name} -silent",
            "catch {cellname delete \"(UNNAMED)\"}",
            "units microns",
            "snap internal",
            f"rect metal3 {{*}}[mim_bottom_metal 0 0 {width} {length}]",
            f"rect metal4 {{*}}[mim_top_metal 0 0 {width} {length}]",
            "box values 0.1 0.1 0.1 0.1",
            "label bottom c metal3",
            f"box values {width / 2:.3f} {length / 2:.3f} {width / 2:.3f} {length / 2:.3f}",
            "label top c metal4",
            "select top cell",
            EXTRACT.format(name=name).strip(),
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def farad(value, line):
    """Read a capacitance such as 5.6948e-16 or 0.00677f."""
    match = re.fullmatch(r"([0-9.eE+-]+)([fap]?)", value)
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except (AttributeError, ValueError):
        raise OvercountError(f"cannot read the value of {line.strip()!r}") from None


def coupling(text, first, second):
    """Return the one capacitance in farad between two nets of a netlist, and its line index."""
    found = []
    for index, line in enumerate(text.splitlines()):
        match = CAPACITOR_LINE.match(line.strip())
        if match and {match.group(2), match.group(3)} == {first, second} and first != second:
            found.append((index, farad(match.group(4), line)))
    if len(found) != 1:
        raise OvercountError(f"found {len(found)} capacitors between {first} and {second}, not one")
    return found[0][1], found[0][0]


def remove_counts(text, counts):
    """Subtract each count (farad) from the coupling between its nets and return the new netlist."""
    lines = text.splitlines()
    for (top, bottom), count in counts.items():
        value, index = coupling(text, top, bottom)
        if not 0 < count <= value:
            raise OvercountError(f"count {count:.4g} F does not fit in the {value:.4g} F between {top} and {bottom}")
        match = CAPACITOR_LINE.match(lines[index].strip())
        lines[index] = f"{match.group(1)} {match.group(2)} {match.group(3)} {value - count:.6g}{match.group(5)}"
    return "\n".join(lines) + "\n"


def measure_counts(work):
    """Draw and extract each capacitor's plate metal in Magic, returning its coupling in farad."""
    sizes = {name: capacitor_size(ROOT / cell, instance) for name, cell, instance, _, _ in CAPACITORS}
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    script = work / "plates.tcl"
    script.write_text(plates_script(sizes))
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    print(f"mim_overcount: drawing {', '.join(sizes)} plates in {work}", flush=True)
    with open(work / "magic.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                                cwd=work, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise OvercountError(f"magic exited with {result.returncode}, see {work / 'magic.log'}")
    counts = {}
    for name, (width, length) in sizes.items():
        netlist = work / f"{name}.spice"
        if not netlist.is_file():
            raise OvercountError(f"magic wrote no {netlist}")
        value, _ = coupling(netlist.read_text(), "top", "bottom")
        print(f"mim_overcount: {name} capacitor, {width:g} by {length:g} um: "
              f"{1e15 * value:.4g} fF of metal4 over its own bottom plate", flush=True)
        counts[name] = value
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="extracted pixel netlist")
    parser.add_argument("output", help="folder for the plate runs and the cells with the count removed")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    text = Path(arguments.extracted).read_text()

    # Count each capacitor's plate overlap
    counts = measure_counts(output / "plates")
    by_nets = {(top, bottom): counts[name] for name, _, _, top, bottom in CAPACITORS}

    # Write the cells with the counts removed from the pixel
    cells = output / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for cell in (ROOT / "cells").glob("*.spice"):
        shutil.copy(cell, cells / cell.name)
    header = "* Extracted pixel with the metal4 overlap of each MIM top plate removed, by scripts/mim_overcount.py\n"
    (cells / "pixel.spice").write_text(header + remove_counts(text, by_nets))
    for (top, bottom), count in by_nets.items():
        before, _ = coupling(text, top, bottom)
        print(f"{top}_{bottom}_extracted_ff = {1e15 * before:.6g}")
        print(f"{top}_{bottom}_overcount_ff = {1e15 * count:.6g}")
    print(f"mim_overcount: wrote {cells / 'pixel.spice'}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OvercountError, OSError) as error:
        print(f"Error: {error}", flush=True)
        sys.exit(1)
