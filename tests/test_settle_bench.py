"""Settling bench on a first-order stand-in of the row"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "settle.sp"
DESIGN = ROOT / "benches" / "parts" / "design.spice"
SEQUENCE = ROOT / "benches" / "parts" / "settle_sequence.spice"
MOCK = ROOT / "tests" / "cases" / "settle" / "mock_row.spice"
WAIT_LINE = ".param inject_wait = "

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_mock(tmp_path, rise=1e3, fall=1e3, pedestal_mv=20, sequence=None, mock=None, params=""):
    """Run the bench's control section on the stand-in with a 5 us wait, returning its output."""
    design = DESIGN.read_text()
    wait = next(line for line in design.splitlines() if line.startswith(WAIT_LINE))
    design = design.replace(wait, WAIT_LINE + "5u")
    deck = DECK.read_text()
    control = deck[deck.index(".csparam"):]
    if params:
        control = control.replace("\n.end\n", f"\n{params}\n.end\n")
    text = "\n".join([
        "* settling bench stand-in",
        ".param vdd = 1.8",
        f".param rise = {rise}",
        f".param fall = {fall}",
        f".param pedestal_mv = {pedestal_mv}",
        design,
        SEQUENCE.read_text() if sequence is None else sequence,
        MOCK.read_text() if mock is None else mock,
        control,
    ])
    path = tmp_path / "mock.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    return result.stdout + result.stderr


def figures(output, prefix="settle_"):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.startswith(prefix):
            values[name] = float(value)
    return values


def expected_lag(tau_us, ramp_us=3.2, wait_us=5):
    """Lag of a first-order pixel behind a 20 LSB/us staircase, 0.19 us after the wait, in LSB."""
    return (20 * tau_us + 0.5) * math.exp(-(wait_us + 0.19) / tau_us) * (1 - math.exp(-ramp_us / tau_us))


def test_known_lag(tmp_path):
    print("running the bench on a 1 us lag")
    output = run_mock(tmp_path)
    values = figures(output)
    assert values["settle_wait_us"] == pytest.approx(5)
    assert values["settle_64_to_0_lsb"] == pytest.approx(expected_lag(1), rel=0.05)
    assert values["settle_0_to_64_lsb"] == pytest.approx(-expected_lag(1), rel=0.05)
    assert "settle_255_to_0_lsb" not in values
    assert "held_check" not in output


# The worst is taken by size, wherever it falls
def test_worst_rising(tmp_path):
    print("running the bench on a pixel slower upward")
    values = figures(run_mock(tmp_path, rise=1.2e3))
    assert values["settle_0_to_64_lsb"] == pytest.approx(-expected_lag(1.2), rel=0.05)
    assert values["settle_64_to_0_lsb"] == pytest.approx(expected_lag(1), rel=0.05)
    assert values["settle_error_lsb"] == pytest.approx(-values["settle_0_to_64_lsb"])


def test_worst_falling(tmp_path):
    print("running the bench on a pixel slower downward")
    values = figures(run_mock(tmp_path, fall=1.2e3))
    assert values["settle_64_to_0_lsb"] == pytest.approx(expected_lag(1.2), rel=0.05)
    assert values["settle_64_to_0_lsb"] > -values["settle_0_to_64_lsb"]
    assert values["settle_error_lsb"] == pytest.approx(values["settle_64_to_0_lsb"])


def test_trace_lines(tmp_path):
    print("reading the pass source traces of a 1 us lag")
    output = run_mock(tmp_path)
    for start, target, sign in [(0, 64, -1), (64, 0, 1)]:
        line = next(line for line in output.splitlines()
                    if line.startswith(f"sequence {start} to {target}: pass source in LSB at 1 us steps"))
        trace = [float(value) for value in line.split(":")[-1].split()]
        assert len(trace) == 4
        staircase = (1 - math.exp(-3.2)) / (1 - math.exp(-0.05))
        assert trace[0] == pytest.approx(sign * staircase * math.exp(-1), rel=0.1)
        assert trace[3] == pytest.approx(sign * staircase * math.exp(-4), rel=0.1)


def test_held_check(tmp_path):
    print("running the bench's check of the read at code 64 against a pixel held from the start")
    held = figures(run_mock(tmp_path, params=".param held_check = 1"), "held_check_")
    assert held["held_check_source_lsb"] == pytest.approx(expected_lag(1, wait_us=10), rel=0.5)
    assert abs(held["held_check_charge_lsb"]) < 0.01


def test_code_off_target_fails(tmp_path):
    print("running the bench with the pedestal off by 5 LSB")
    output = run_mock(tmp_path, pedestal_mv=25)
    assert "Error: code voltage" in output


def test_missing_busy_falls_fail(tmp_path):
    print("running the bench on a sequence without its busy falls")
    sequence = "\n".join(line for line in SEQUENCE.read_text().splitlines()
                         if not line.startswith("compose settle_falls"))
    assert "Error:" in run_mock(tmp_path, sequence=sequence)


def test_swapped_targets_fail(tmp_path):
    print("running the bench on a sequence that goes to code 0 first")
    sequence = SEQUENCE.read_text().replace("compose settle_targets values 64 0",
                                            "compose settle_targets values 0 64")
    assert "Error: the settling sequence" in run_mock(tmp_path, sequence=sequence)


def test_short_hold_fails(tmp_path):
    print("running the bench with the second load moved before the held read")
    text = SEQUENCE.read_text()
    loads = next(line for line in text.splitlines() if line.startswith("compose settle_loads"))
    first_load = loads.split()[3]
    sequence = text.replace(loads, f"compose settle_loads values {first_load} 20000e-9")
    assert "Error: inject pulse 2" in run_mock(tmp_path, sequence=sequence)


def test_missing_source_fails(tmp_path):
    print("running the bench on a pixel without a source node")
    mock = MOCK.read_text().replace("src", "node")
    assert "Error: a measure" in run_mock(tmp_path, mock=mock)
