"""Row generator and kit-device count"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_row  # noqa: E402
import kit_devices  # noqa: E402


def test_count_known_deck():
    print("counting the two-pair case deck")
    assert kit_devices.count("tests/cases/kit_count/deck.sp", ROOT) == 5


def test_count_undefined_cell_fails():
    print("counting a deck with an undefined cell")
    with pytest.raises(KeyError):
        kit_devices.count("tests/cases/kit_count/broken.sp", ROOT)


def test_count_missing_include_fails(tmp_path):
    print("counting a deck whose include is missing")
    deck = tmp_path / "deck.sp"
    deck.write_text("* missing include\n.include no/such/file.spice\n.end\n")
    with pytest.raises(FileNotFoundError):
        kit_devices.count(deck, tmp_path)


def test_row_segments_and_stand_ins():
    print("writing the compensated row")
    lines = gen_row.write_row(True, "gate")
    supply = [line for line in lines if line.startswith("rvdd_")]
    ground = [line for line in lines if line.startswith("rgnd_")]
    assert len(supply) == 64 and len(ground) == 64
    assert all(line.endswith(" 1.5") for line in supply + ground)
    assert supply[0].split()[1] == "vdd" and ground[0].split()[1] == "0"
    assert len([line for line in lines if line.startswith("xpass_")]) == 62
    assert len([line for line in lines if line.startswith("egate_")]) == 62


def test_merged_stand_ins_keep_the_far_drop():
    print("writing the row with merged stand-ins")
    lines = gen_row.write_row(True, "gate", lumped=True)
    passes = [line.split() for line in lines if line.startswith("xpass_")]
    assert [fields[0] for fields in passes] == ["xpass_32", "xpass_33"]
    copies = {int(fields[0].split("_")[1]): int(fields[-1].removeprefix("m="))
              for fields in passes}
    assert sum(copies.values()) == 62
    assert sum(position * count for position, count in copies.items()) == sum(range(2, 64))
    assert all(line.endswith(" m=31") for line in lines
               if line.startswith(("xamp_", "xload_", "xdegeneration_")))
    assert len([line for line in lines if line.startswith("egate_")]) == 2


def test_gsense_tie_differs_between_rows():
    print("comparing the ground sense tie of both rows")
    compensated = gen_row.write_row(True, "gate")
    uncompensated = gen_row.write_row(False, "gate")
    far = lambda lines: next(line for line in lines if line.startswith("xfar ")).split()
    assert far(compensated)[3] == "grow_64"
    assert far(uncompensated)[3] == "sense_64"
    near = lambda lines: next(line for line in lines if line.startswith("xnear ")).split()
    assert near(compensated)[3] == "grow_1"
    assert near(uncompensated)[3] == "sense_1"


def test_stand_in_gate_copies_near_pixel():
    print("checking the stand-in gate sources")
    lines = gen_row.write_row(True, "gate")
    source = next(line for line in lines if line.startswith("egate_63 "))
    assert source.split()[1:3] == ["gate_63", "grow_63"]
    assert source.split(None, 3)[3] == ("vol='v(xnear.gate) - v(grow_1) + 100 * "
                                        "(v(xnear.src) - v(grow_1) - v(source_63) + v(grow_63))'")


def test_generator_matches_committed_netlists(tmp_path):
    print("regenerating the row netlists in a copy")
    for folder in ("cells", "benches", "scripts"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run([sys.executable, "scripts/gen_row.py", "--root", str(tmp_path)],
                   cwd=ROOT, check=True)
    for name in ("row_netlist.spice", "row_uncompensated_netlist.spice", "row_inl_netlist.spice"):
        fresh = (tmp_path / "benches" / "parts" / name).read_text()
        assert fresh == (ROOT / "benches" / "parts" / name).read_text()


def test_generator_without_pass_device_fails(tmp_path):
    print("running the generator on a tree without a pass device")
    for folder in ("cells", "benches", "scripts"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "cells" / "pass_stage.spice").write_text("* Pass stage\n.subckt pass_stage d g s ground\n.ends\n")
    result = subprocess.run([sys.executable, "scripts/gen_row.py", "--root", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no NMOS pass device" in result.stderr


def test_complete_pixels_have_mask_nodes():
    print("checking the mask pins of the complete pixels")
    lines = gen_row.write_row(True, "gate")
    for label in ("near", "far"):
        pins = next(line for line in lines if line.startswith(f"x{label} ")).split()
        assert pins[8] == f"mask_{label}"


def test_stand_in_amplifier_width_sums_bias_devices():
    print("checking each stand-in's amplifier-current PMOS")
    devices = [("sky130_fd_pr__pfet_01v8_lvt", "w=2.5 l=10 ad=0.725"), ("sky130_fd_pr__pfet_01v8_lvt", "w=1 l=4")]
    assert abs(gen_row.amplifier_width(devices) - 2.0) < 1e-9
    assert abs(gen_row.amplifier_width(devices[::-1]) - 2.0) < 1e-9
    lines = gen_row.write_row(True, "gate")
    fields = next(line for line in lines if line.startswith("xamp_63 ")).split()
    assert fields[1:5] == ["grow_63", "vbamp_63", "vrow_63", "vrow_63"]
    assert fields[6:8] == ["w=3.5", "l=4"]
    assert not any(field.startswith("m=") for field in fields)


def test_merged_stand_ins_keep_one_amplifier_device():
    print("checking the INL row's merged stand-ins")
    lines = gen_row.write_row(True, "gate", lumped=True)
    amplifiers = [line for line in lines if line.startswith("xamp_")]
    assert [line.split()[0] for line in amplifiers] == ["xamp_32", "xamp_33"]
    assert all(" w=3.5 l=4 " in line and line.endswith(" m=31") for line in amplifiers)
    assert next(line for line in lines if line.startswith("egate_32 ")).split()[1:] == [
        "gate_32", "grow_32", "xnear.gate", "grow_1", "1"]


def test_generator_without_bias_devices_fails(tmp_path):
    print("running the generator on an amplifier without vbamp-gated devices")
    for folder in ("cells", "benches", "scripts"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "cells" / "dda.spice").write_text("* Amplifier\n.subckt dda vdd ground vbamp\n.ends dda\n")
    result = subprocess.run([sys.executable, "scripts/gen_row.py", "--root", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no vbamp-gated PMOS" in result.stderr


def test_far_pixel_rails_carry_the_row_drop():
    print("writing the far pixel alone")
    lines = gen_row.write_far_pixel()
    supply = [line.split() for line in lines if line.startswith("rvdd_")]
    ground = [line.split() for line in lines if line.startswith("rgnd_")]
    assert len(supply) == 64 and len(ground) == 64
    assert [float(fields[3]) for fields in supply[:2]] == [96, 94.5]
    assert float(supply[-1][3]) == 1.5
    assert sum(float(fields[3]) for fields in ground) == 3120
    assert supply[0][1:3] == ["vdd", "vrow_1"] and ground[-1][1:3] == ["grow_63", "grow_64"]


def test_far_pixel_pin_loads():
    print("checking the pin loads of the other 63 pixels")
    lines = gen_row.write_far_pixel()
    pins = [line.split() for line in lines if line.startswith("cpin_")]
    assert len(pins) == 4 * 63
    code = [fields for fields in pins if fields[0].startswith("cpin_code_")]
    assert code[0] == ["cpin_code_1", "code_1", "grow_1", "2.5e-13"]
    assert code[-1][1] == "code_63"
    bias = next(fields for fields in pins if fields[0] == "cpin_vbamp_5")
    assert bias[2] == "vrow_5"
    far = next(line for line in lines if line.startswith("xfar ")).split()
    assert far[1:4] == ["vrow_64", "grow_64", "grow_64"]
    assert far[4:6] == ["code_64", "sense_64"]
