"""Opening the pixel loop in a netlist"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import loop_bench  # noqa: E402
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "loop"


def lines_of(text):
    return [line.split() for line in text.splitlines()]


def test_hierarchical_pixel_moves_dda_pin():
    print("opening a hierarchical pixel")
    opened, moved = loop_bench.open_loop((CASES / "hierarchical.spice").read_text())
    rows = lines_of(opened)
    assert moved == 1
    assert rows[0] == [".subckt", "pixel_open", "vdd", "ground", "gsense", "code", "sense", "vbamp",
                       "inject", "mask", "q", "src", "loop_input"]
    assert rows[1] == ["xdda", "vdd", "ground", "vbamp", "code", "loop_input", "gsense", "sense",
                       "gate", "dda"]
    assert ["xpass", "d", "gate", "src", "ground", "pass_stage"] in rows
    assert ["csrc", "src", "ground", "3f"] in rows
    assert rows[-1] == [".ends", "pixel_open"]
    assert not any(row and row[0] == "xdda" and "a" in row for row in rows)


def test_flat_pixel_moves_only_gates():
    print("opening a flat extraction")
    opened, moved = loop_bench.open_loop((CASES / "flat.spice").read_text())
    rows = lines_of(opened)
    assert moved == 2
    assert rows[1][:5] == ["X0", "fold1", "loop_input", "taila", "vdd"]
    assert rows[2][:5] == ["X1", "taila", "loop_input", "fold1", "vdd"]
    assert rows[3][:5] == ["X2", "fold2", "code", "taila", "vdd"]
    assert rows[4][:5] == ["X3", "d", "gate", "src", "ground"]
    assert ["C0", "src", "ground", "1.5f"] in rows
    assert rows[1][-2:] == ["w=4", "l=4"]


def test_pixel_without_amplifier_input_fails():
    print("opening a pixel with nothing on src")
    with pytest.raises(model_bench.BenchError, match="no amplifier input"):
        loop_bench.open_loop((CASES / "no_input.spice").read_text())


def test_missing_pixel_fails():
    print("opening a netlist without the pixel")
    with pytest.raises(model_bench.BenchError, match="found 0 definitions"):
        loop_bench.open_loop("* empty\n.subckt dda a b\n.ends\n")


def test_garbled_pixel_fails():
    print("opening a pixel that never ends")
    with pytest.raises(model_bench.BenchError, match="no .ends"):
        loop_bench.open_loop(".subckt pixel a b\nxdda a b c d src f g h dda\n")
