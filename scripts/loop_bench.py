#!/usr/bin/env python3
# Pixel loop bench

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402

FIGURES = ["phase_margin_deg", "unity_gain_khz"]


def logical_lines(text):
    """Join SPICE continuation lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_instance(tokens):
    """Return the nodes, the model or subcircuit name and the parameters of one instance line."""
    words = [token for token in tokens[1:] if "=" not in token]
    parameters = [token for token in tokens[1:] if "=" in token]
    if len(words) < 2:
        raise bench.BenchError(f"cannot read instance {' '.join(tokens)!r}")
    if tokens[0][0] in "mM":
        return words[:4], words[4] if len(words) > 4 else "", parameters
    return words[:-1], words[-1], parameters


def open_loop(text, cell="pixel", net="src", name="pixel_open"):
    """Copy one cell as a new subcircuit whose amplifier input is split off its net.

    In a hierarchical cell the dda instance's src pin moves to the new net; in a flat extraction
    every MOS gate on the net moves. Both nets become ports after the cell's own.
    """
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(starts) != 1:
        raise bench.BenchError(f"found {len(starts)} definitions of {cell} in the netlist")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise bench.BenchError(f"{cell} has no .ends")

    # Add the two loop ports
    header = lines[start].split()
    ports = [token for token in header[2:] if "=" not in token]
    if net in ports or "loop_input" in ports:
        raise bench.BenchError(f"{cell} already has a port named {net} or loop_input")
    opened = [" ".join([".subckt", name] + ports + [net, "loop_input"]
                       + [token for token in header[2:] if "=" in token])]

    # Move the amplifier input
    moved = 0
    for line in lines[start + 1:end]:
        tokens = line.split()
        if tokens and tokens[0][0] in "xXmM":
            nodes, model, parameters = split_instance(tokens)
            if model == "dda" and len(nodes) == 8 and nodes[4] == net:
                nodes[4] = "loop_input"
                moved += 1
            elif "fet" in model and len(nodes) == 4 and nodes[1] == net:
                nodes[1] = "loop_input"
                moved += 1
            else:
                opened.append(line)
                continue
            line = " ".join([tokens[0]] + nodes + [model] + parameters)
        opened.append(line)
    if moved == 0:
        raise bench.BenchError(f"no amplifier input sits on net {net} in {cell}")
    opened.append(f".ends {name}")
    return "\n".join(opened) + "\n", moved


def main():
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]:
        if not os.environ.get(name):
            raise bench.BenchError(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench.write_spiceinit(folder)
    print(f"loop: corner {os.environ['SIGNOFF_CORNER']}, folder {folder}", flush=True)

    # Split src at pair A's input
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    opened, moved = open_loop(netlist)
    print(f"loop: moved {moved} amplifier input connections off src", flush=True)
    (folder / "pixel_open.spice").write_text(opened)

    # Run the loop cases
    body = f".include {folder / 'pixel_open.spice'}\n" + bench.bench_body("benches/loop.sp")
    deck = bench.write_deck(folder, "loop", "Pixel loop opened at pair A's src input", body)
    figures = bench.simulate(folder, deck, FIGURES)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    bench.run(main)
