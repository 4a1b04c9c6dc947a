# INL comparison with the solver reference

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import inl_compare  # noqa: E402

CODES = np.arange(256)
LSB = 1e-3
BOW = 0.3 * np.cos(2 * np.pi * (CODES - 127.5) / 256)


def write_codes(folder, far_lsb, code_lsb=None):
    """Write an inl_codes.dat as the bench's wrdata does, from curves in LSB on a 1 mV line."""
    folder.mkdir(parents=True, exist_ok=True)
    code_lsb = BOW if code_lsb is None else code_lsb
    far = 0.03 + LSB * (CODES + far_lsb)
    code = 0.02 + 1.1 * LSB * (CODES + code_lsb)
    lines = [" codes           far_volts       code_volts      "]
    lines += [f" {index:.8e} {far[index]:.8e} {code[index]:.8e} " for index in CODES]
    (folder / "inl_codes.dat").write_text("\n".join(lines) + "\n")
    return folder


def spike(code, size):
    values = np.zeros(256)
    values[code] = size
    return values


# Known answers
def test_spike_found_with_its_sign(tmp_path):
    print("inl_compare: a 0.03 LSB spike at code 77 reads as +0.03 LSB there")
    bench = inl_compare.read_codes(write_codes(tmp_path / "bench", BOW + spike(77, 0.03)))
    reference = inl_compare.read_codes(write_codes(tmp_path / "reference", BOW))
    far = inl_compare.compare(bench, reference)["far_volts"]
    assert far["code"] == 77
    assert far["difference"] == pytest.approx(0.03, abs=3e-4)
    assert far["reference_inl"] == pytest.approx(0.3, abs=2e-3)

    print("inl_compare: the same runs swapped read -0.03 LSB")
    swapped = inl_compare.compare(reference, bench)["far_volts"]
    assert swapped["code"] == 77
    assert swapped["difference"] == pytest.approx(-0.03, abs=3e-4)


def test_dnl_rms_known():
    print("inl_compare: codes alternately 0.01 LSB high and low give 0.02 LSB rms of DNL")
    _, dnl_rms, slope = inl_compare.linearity(LSB * (CODES + 0.01 * (-1.0) ** CODES))
    assert dnl_rms == pytest.approx(0.02, rel=0.01)
    assert slope == pytest.approx(LSB, rel=1e-3)


def test_edge_compared_apart_from_far(tmp_path):
    print("inl_compare: a spike on the edge code voltage alone leaves the far pixel clean")
    bench = inl_compare.read_codes(write_codes(tmp_path / "bench", BOW, BOW + spike(12, -0.05)))
    reference = inl_compare.read_codes(write_codes(tmp_path / "reference", BOW))
    result = inl_compare.compare(bench, reference)
    assert result["code_volts"]["code"] == 12
    assert result["code_volts"]["difference"] == pytest.approx(-0.05, abs=1e-3)
    assert abs(result["far_volts"]["difference"]) < 1e-6


# Worst of unequal values
@pytest.mark.parametrize("first, second, code, expected", [
    (0.02, -0.035, 200, -0.035),
    (-0.035, 0.02, 40, -0.035),
    (0.035, -0.02, 40, 0.035),
    (-0.02, 0.035, 200, 0.035),
])
def test_worst_of_two_spikes(tmp_path, first, second, code, expected):
    print(f"inl_compare: spikes of {first} and {second} LSB, the larger wins")
    bench = inl_compare.read_codes(write_codes(tmp_path / "bench", BOW + spike(40, first) + spike(200, second)))
    reference = inl_compare.read_codes(write_codes(tmp_path / "reference", BOW))
    far = inl_compare.compare(bench, reference)["far_volts"]
    assert far["code"] == code
    assert far["difference"] == pytest.approx(expected, abs=5e-4)


@pytest.mark.parametrize("bench, code, expected", [([0.01, -0.03], 1, -0.03), ([-0.03, 0.01], 0, -0.03)])
def test_worst_difference_order(bench, code, expected):
    print(f"inl_compare: worst of {bench} is {expected} at {code}")
    assert inl_compare.worst_difference(bench, [0.0, 0.0]) == (code, pytest.approx(expected))


# Command
def test_main_passes_and_fails_on_limit(tmp_path, capsys):
    print("inl_compare: 0.015 LSB passes the 0.02 LSB limit, 0.025 LSB fails it")
    reference = write_codes(tmp_path / "reference", BOW)
    small = write_codes(tmp_path / "small", BOW + spike(150, 0.015))
    large = write_codes(tmp_path / "large", BOW + spike(150, -0.025))
    assert inl_compare.main([str(small), str(reference)]) == 0
    assert "worst difference 0.0149 LSB at code 150" in capsys.readouterr().out
    assert inl_compare.main([str(large), str(reference)]) == 1
    assert "0.0249 LSB at code 150" in capsys.readouterr().err


def test_missing_input_fails(tmp_path, capsys):
    print("inl_compare: a missing run folder fails")
    reference = write_codes(tmp_path / "reference", BOW)
    assert inl_compare.main([str(tmp_path / "absent"), str(reference)]) == 2
    assert "no data file" in capsys.readouterr().err


def test_garbled_input_fails(tmp_path, capsys):
    print("inl_compare: a value that is not a number fails")
    reference = write_codes(tmp_path / "reference", BOW)
    garbled = write_codes(tmp_path / "garbled", BOW)
    path = garbled / "inl_codes.dat"
    path.write_text(path.read_text().replace("2.00000000e+00", "2.0000x000e+00", 1))
    assert inl_compare.main([str(garbled), str(reference)]) == 2
    assert "not a number" in capsys.readouterr().err


def test_short_input_fails(tmp_path):
    print("inl_compare: a run that stopped before code 255 fails")
    short = write_codes(tmp_path / "short", BOW)
    path = short / "inl_codes.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:200]) + "\n")
    with pytest.raises(inl_compare.InputError, match="rows"):
        inl_compare.read_codes(short)


def test_codes_out_of_order_fail(tmp_path):
    print("inl_compare: codes out of order fail")
    folder = write_codes(tmp_path / "shuffled", BOW)
    path = folder / "inl_codes.dat"
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(inl_compare.InputError, match="in order"):
        inl_compare.read_codes(folder)
