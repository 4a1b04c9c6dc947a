"""Code sequence writer tests"""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location(
    "write_code_sequence", os.path.join(ROOT, "scripts", "write_code_sequence.py"))
write_code_sequence = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(write_code_sequence)

RUN = os.path.join(ROOT, "tests", "cases", "code_sequence", "run.log")


def read_run():
    with open(RUN) as handle:
        return handle.read()


def test_recorded_run():
    start, codes = write_code_sequence.parse_run(read_run())
    assert start == 125
    assert codes[:11] == [126, 127, 128, 129, 128, 127, 126, 125, 124, 123, 122]
    assert codes[11:] == [122] * 10


# Each garbled run must stop the writer
@pytest.mark.parametrize("old, new", [
    ("edge 3 code 129", "edge 3 code 130"),
    ("edge 5 code 127", "edge 5 code 125"),
    ("edge 4 ", "edge 40 "),
    ("start code 125 high_gain 1 busy 0", "start code 125 high_gain 1 busy 1"),
    ("edge 2 code 128 high_gain 1", "edge 2 code 128 high_gain 0"),
    ("reload 122\n", ""),
    ("edge 20 code 122 high_gain 1 busy 0\n", ""),
    ("edge 20 code 122 high_gain 1 busy 0", "edge 20 code 122 high_gain 1 busy 0\nwarning: x"),
])
def test_garbled_run_fails(old, new):
    text = read_run()
    assert old in text
    with pytest.raises(write_code_sequence.SequenceError):
        write_code_sequence.parse_run(text.replace(old, new, 1))


def test_empty_run_fails():
    with pytest.raises(write_code_sequence.SequenceError):
        write_code_sequence.parse_run("")


# Known bit drives: bit 0 from code 125 through 126 and 127
def test_bit_points():
    points = write_code_sequence.bit_points(125, [126, 127], 0)
    assert points == [("0", "$&high"), ("302e-9", "$&high"), ("303e-9", "0"),
                      ("352e-9", "0"), ("353e-9", "$&high")]
    assert write_code_sequence.bit_points(125, [126, 127], 6) == [
        ("0", "$&high"), ("400e-9", "$&high")]


SETTLE_RUN = os.path.join(ROOT, "tests", "cases", "code_sequence", "settle_run.log")


def read_settle_run():
    with open(SETTLE_RUN) as handle:
        return handle.read()


def test_recorded_settle_run():
    print("parsing the recorded settling run")
    start, codes, loads, falls = write_code_sequence.parse_settle_run(read_settle_run())
    assert start == 0
    assert loads == [0, 544]
    assert falls == [63, 607]
    assert [codes[index] for index in falls] == [64, 0]
    assert codes[:3] == [1, 2, 3] and codes[62] == 63
    assert codes[543:546] == [64, 63, 62] and codes[606] == 1
    assert len(codes) == 608 + write_code_sequence.SETTLE_IDLE_EDGES


# Each garbled settling run must stop the writer
@pytest.mark.parametrize("old, new", [
    ("edge 30 code 31", "edge 30 code 33"),
    ("edge 63 code 64 high_gain 1 busy 0", "edge 63 code 64 high_gain 1 busy 1"),
    ("edge 62 code 63 high_gain 1 busy 1", "edge 62 code 63 high_gain 1 busy 0"),
    ("edge 300 code 64 high_gain 1", "edge 300 code 64 high_gain 0"),
    ("load 0\n", ""),
    ("load 0\n", "load 1\n"),
    ("edge 700 code 0 high_gain 1 busy 0\n", ""),
    ("start code 0 high_gain 1 busy 0", "start code 1 high_gain 1 busy 0"),
    ("edge 10 code 11 high_gain 1 busy 1", "edge 10 code 11 high_gain 1 busy 1\nwarning: x"),
    ("edge 300 code 64 high_gain 1 busy 0", "edge 300 code 63 high_gain 1 busy 1"),
])
def test_garbled_settle_run_fails(old, new):
    text = read_settle_run()
    assert old in text
    with pytest.raises(write_code_sequence.SequenceError):
        write_code_sequence.parse_settle_run(text.replace(old, new, 1))


def test_short_settle_tail_fails():
    print("dropping the last idle edge of the settling run")
    text = read_settle_run().rstrip("\n")
    with pytest.raises(write_code_sequence.SequenceError):
        write_code_sequence.parse_settle_run(text.rsplit("\n", 1)[0])


def test_empty_settle_run_fails():
    with pytest.raises(write_code_sequence.SequenceError):
        write_code_sequence.parse_settle_run("")


# Known settling deck: load, busy-fall and bit-drive times from a short run
def test_settle_deck(tmp_path, monkeypatch):
    print("writing a settling deck from a five-edge run")
    output = tmp_path / "settle_sequence.spice"
    monkeypatch.setattr(write_code_sequence, "SETTLE_OUTPUT", str(output))
    monkeypatch.setattr(write_code_sequence, "SETTLE_TARGETS", (0, 1))
    write_code_sequence.write_settle_deck(2, [1, 0, 0, 1, 1], [0, 3], [1, 3])
    text = output.read_text()
    assert "compose settle_starts values 2 0\n" in text
    assert "compose settle_loads values 4300e-9 4450e-9\n" in text
    assert "compose settle_falls values 4352e-9 4452e-9\n" in text
    assert ".param settle_last_fall = 4452e-9\n" in text
    assert "let settle_end = 4550e-9\n" in text
    assert ("vbit0 bit0 0 pwl(\n+ 0 0 4302e-9 0 4303e-9 {vdd} 4352e-9 {vdd} 4353e-9 0 4452e-9 0 "
            "4453e-9 {vdd}\n+ )\n") in text
    assert "vbit1 bit1 0 pwl(\n+ 0 {vdd} 4302e-9 {vdd} 4303e-9 0\n+ )\nrbit1 bit1 code1 1k\n" in text
    assert "vbit7 bit7 0 pwl(\n+ 0 0 4550e-9 0\n+ )\n" in text
