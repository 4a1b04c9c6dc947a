"""Row netlist generator"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit_devices  # noqa: E402

PIXELS = 64
SEGMENT_OHM = 1.5

# Wire estimates for one 100 um pixel pitch, metal 2 at 0.3 um: 0.125 ohm/sq, about 0.15 fF/um
LINE_OHM = 42
LINE_FARAD = 15e-15

# Pin loads of one pixel on the shared lines, from an .ac run of the extracted pixel at 1 MHz (code
# 0.25 pF at fast_hot, sense 0.12 pF, vbamp 0.20 pF to the local supply, inject 4 fF). The row's
# stand-ins have no amplifier, so only the far-pixel netlist below carries them.
PIN_FARAD = {"code": 0.25e-12, "sense": 0.12e-12, "vbamp": 0.20e-12, "inject": 4e-15}

# Lumped stand-in resistors, drawn to the resistance of the complete pixel's unit strings.
# One unit (w = 0.69 um, l = 3.68 um) reads 2259 ohm and every further um 471 ohm at tt, so
# 13 units take l = 61.23 um and 22 units l = 104.40 um in one piece.
RESISTOR = "sky130_fd_pr__res_high_po_0p69"
GATE_GAIN = 100
AMP_LENGTH = 4
DEGENERATION_L = 61.23
LOAD_L = 104.40

ROOT = Path(__file__).resolve().parent.parent


def pass_device(root):
    """Return the model and sizes of the pass device in cells/pass_stage.spice."""
    text = (root / "cells" / "pass_stage.spice").read_text()
    match = re.search(r"^x\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__nfet\S*)\s+([^$*\n]*)",
                      text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SystemExit("gen_row: no NMOS pass device found in cells/pass_stage.spice")
    return match.group(1), match.group(2).strip()


def amplifier_bias_devices(root):
    """Return (model, sizes) of every vbamp-gated PMOS in cells/dda.spice, one entry a device."""
    devices = []
    for line in (root / "cells" / "dda.spice").read_text().splitlines():
        fields = line.split("$")[0].split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and fields[2] == "vbamp" and "pfet" in fields[5]:
            devices.append((fields[5], " ".join(fields[6:])))
    if not devices:
        raise SystemExit("gen_row: no vbamp-gated PMOS found in cells/dda.spice")
    return devices


def rail_segments(lines, supply, ground, resistance):
    """Write the 64 supply and ground segments, each of resistance(index) ohm."""
    for index in range(1, PIXELS + 1):
        upstream = "vdd" if index == 1 else supply(index - 1)
        lines.append(f"rvdd_{index} {upstream} {supply(index)} {resistance(index):g}")
        upstream = "0" if index == 1 else ground(index - 1)
        lines.append(f"rgnd_{index} {upstream} {ground(index)} {resistance(index):g}")


def line_segments(name, start, lines, ground):
    """Write one 64-segment RC line, returning its tap names."""
    taps = []
    previous = start
    for index in range(1, PIXELS + 1):
        tap = f"{name}_{index}"
        lines.append(f"r{name}_{index} {previous} {tap} {LINE_OHM}")
        lines.append(f"c{name}_{index} {tap} {ground(index)} {LINE_FARAD:g}")
        taps.append(tap)
        previous = tap
    return taps


def write_row(compensated, gate_node, root=ROOT, lumped=False, source_node="src"):
    model, sizes = pass_device(root)
    amplifier = amplifier_bias_devices(root)
    supply = lambda index: f"vrow_{index}"
    ground = lambda index: f"grow_{index}"
    lines = []

    lines.append("* supply and ground segments")
    rail_segments(lines, supply, ground, lambda index: SEGMENT_OHM)

    lines.append("* code, sense, bias and inject lines")
    for name in ("code", "sense", "vbamp", "inject"):
        line_segments(name, name, lines, ground)

    lines.append("* complete near and far pixels")
    for index, label in ((1, "near"), (PIXELS, "far")):
        gsense = ground(index) if compensated else f"sense_{index}"
        lines.append(f"x{label} {supply(index)} {ground(index)} {gsense} code_{index} sense_{index} "
                     f"vbamp_{index} inject_{index} mask_{label} q_{label} pixel")

    lines.append("* lumped stand-ins")
    lines.append("* One PMOS of the amplifier's summed vbamp-gated W/L draws its supply current from the local")
    lines.append("* rails, so that current falls along the row as the amplifier's does.")
    if lumped:
        lines.append("* The controlled source copies the near pixel's gate-to-ground voltage, standing in for the")
        lines.append("* amplifier that a stand-in leaves out. Pixels 2 to 63 are merged into 31 copies at each of")
        lines.append("* pixels 32 and 33, which load the segments before them with the same sum of position times")
        lines.append("* current.")
    else:
        lines.append("* The controlled source stands in for the amplifier that a stand-in leaves out. It copies the")
        lines.append("* near pixel's gate-to-ground voltage and corrects it with a gain of 100 until the stand-in's")
        lines.append("* source sits where the near pixel's does, because the schematic pass device needs 3 mV less")
        lines.append("* gate-source voltage than the extracted one.")
    width = amplifier_width(amplifier)
    for index, copies in stand_ins(lumped):
        vdd, gnd = supply(index), ground(index)
        multiplier = f" m={copies}" if copies > 1 else ""
        lines.append(f"xamp_{index} {gnd} vbamp_{index} {vdd} {vdd} sky130_fd_pr__pfet_01v8_lvt "
                     f"w={width:.3g} l={AMP_LENGTH} ad={0.29 * width:.3f} as={0.29 * width:.3f} "
                     f"pd={2 * (width + 0.29):.3f} ps={2 * (width + 0.29):.3f}{multiplier}")
        lines.append(f"xload_{index} {vdd} drain_{index} {gnd} {RESISTOR} l={LOAD_L}{multiplier}")
        lines.append(f"xpass_{index} drain_{index} gate_{index} source_{index} {gnd} {model} {sizes}{multiplier}")
        lines.append(f"xdegeneration_{index} source_{index} {gnd} {gnd} {RESISTOR} l={DEGENERATION_L}{multiplier}")
        if lumped:
            # The merged row keeps the plain copy, because the corrected source upset the INL's long transient
            lines.append(f"egate_{index} gate_{index} {gnd} xnear.{gate_node} {ground(1)} 1")
        else:
            lines.append(f"egate_{index} gate_{index} {gnd} vol='v(xnear.{gate_node}) - v({ground(1)}) + "
                         f"{GATE_GAIN} * (v(xnear.{source_node}) - v({ground(1)}) - v(source_{index}) + v({gnd}))'")
    return lines


def write_far_pixel():
    """Write the far pixel alone on the row's lines, with the pin loads of the other 63 pixels.

    Each rail segment carries the current of every pixel beyond it, so here it is scaled by that
    count and carries this pixel's current alone. Every tap then sits where it sits in a row of
    pixels that all draw what this one draws.
    """
    supply = lambda index: f"vrow_{index}"
    ground = lambda index: f"grow_{index}"
    lines = ["* supply and ground segments, each scaled by the pixels beyond it"]
    rail_segments(lines, supply, ground, lambda index: SEGMENT_OHM * (PIXELS - index + 1))

    lines.append("* code, sense, bias and inject lines")
    for name in ("code", "sense", "vbamp", "inject"):
        line_segments(name, name, lines, ground)

    lines.append("* pin loads of pixels 1 to 63")
    for name, farad in PIN_FARAD.items():
        returns = supply if name == "vbamp" else ground
        for index in range(1, PIXELS):
            lines.append(f"cpin_{name}_{index} {name}_{index} {returns(index)} {farad:g}")

    lines.append("* complete far pixel")
    lines.append(f"xfar {supply(PIXELS)} {ground(PIXELS)} {ground(PIXELS)} code_{PIXELS} sense_{PIXELS} "
                 f"vbamp_{PIXELS} inject_{PIXELS} mask_far q_far pixel")
    return lines


def amplifier_width(devices):
    """Return the width at AMP_LENGTH of one PMOS with the summed W/L of the amplifier's bias devices."""
    total = 0.0
    for _, sizes in devices:
        width = float(re.search(r"\bw=([0-9.]+)", sizes).group(1))
        length = float(re.search(r"\bl=([0-9.]+)", sizes).group(1))
        total += width / length
    return AMP_LENGTH * total


def stand_ins(lumped):
    """Return (position, copies) of every stand-in, one a pixel or merged about the middle."""
    if not lumped:
        return [(index, 1) for index in range(2, PIXELS)]
    half = (PIXELS - 2) // 2
    return [(PIXELS // 2, half), (PIXELS // 2 + 1, half)]


def main():
    parser = argparse.ArgumentParser(description="write the 64-pixel row netlists")
    parser.add_argument("--gate-node", default="gate", help="pass gate net inside the pixel level")
    parser.add_argument("--root", default=str(ROOT), help="project tree to read and write")
    arguments = parser.parse_args()
    root = Path(arguments.root).resolve()

    gate = arguments.gate_node
    rows = (("row", "row", "compensated", lambda: write_row(True, gate, root)),
            ("row_uncompensated", "row_uncompensated", "ground sensed at the edge",
             lambda: write_row(False, gate, root)),
            ("row_inl", "inl", "compensated, stand-ins merged", lambda: write_row(True, gate, root, True)),
            ("far_pixel", "settle", "far pixel alone on the row's lines", write_far_pixel))
    for name, bench, title, write in rows:
        body = write()
        path = root / "benches" / "parts" / f"{name}_netlist.spice"
        header = [f"* Row netlist, {title}",
                  "* Generated by scripts/gen_row.py; edit the generator, not this file."]
        path.write_text("\n".join(header + body) + "\n")

        deck = root / "benches" / f"{bench}.sp"
        total = kit_devices.count(deck, root)
        path.write_text("\n".join(header + [f".csparam kit_devices = {total}"] + body) + "\n")
        print(f"gen_row: wrote {path.relative_to(root)}, deck {deck.name} holds {total} kit devices")


if __name__ == "__main__":
    main()
