"""DAC array generator"""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def generate(tmp_path):
    output = tmp_path / "dac_array.spice"
    subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "gen_dac_array.py"), "--output", str(output)],
        check=True,
    )
    return output.read_text()


def test_committed_netlist_is_current(tmp_path):
    print("regenerating the array netlist")
    assert generate(tmp_path) == (ROOT / "cells" / "dac_array.spice").read_text()


def test_each_line_drives_one_cell(tmp_path):
    print("checking cell instances")
    cells = re.findall(r"^xcell_(\d+)_(\d+) .* on(\d+) on_n(\d+) ", generate(tmp_path), re.MULTILINE)
    assert len(cells) == 255
    assert sorted(int(on) for _, _, on, _ in cells) == list(range(255))
    assert all(on == on_n for _, _, on, on_n in cells)
    positions = {(int(row), int(column)) for row, column, _, _ in cells}
    assert len(positions) == 255
    assert (15, 15) not in positions


def test_ports_in_order(tmp_path):
    print("checking the port list")
    text = generate(tmp_path)
    header = text.split(".subckt dac_array", 1)[1].split("\n\n", 1)[0]
    ports = header.replace("\n+", " ").split()
    expected = ["vdd", "vbp", "vbc"] + [f"on{i}" for i in range(255)]
    expected += [f"on_n{i}" for i in range(255)] + ["out", "dump"]
    assert ports == expected
