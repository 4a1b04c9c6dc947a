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
