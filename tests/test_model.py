"""Charge model and the model bench's figure reader"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import aboline_model as model  # noqa: E402
import model_bench  # noqa: E402


def test_uniform_row_far_drop():
    print("uniform row, 10 uA a pixel")
    drop = model.row_drop(1.5, np.full(64, 10e-6))
    assert drop[-1] == pytest.approx(2080 * 1.5 * 10e-6, rel=1e-12)
    assert drop[0] == pytest.approx(64 * 1.5 * 10e-6, rel=1e-12)
    assert np.all(np.diff(drop) > 0)


def test_single_far_pixel_drop():
    print("only the far pixel draws current")
    currents = np.zeros(64)
    currents[-1] = 1e-6
    drop = model.row_drop(1.5, currents)
    assert drop == pytest.approx(1.5e-6 * np.arange(1, 65), rel=1e-12)


def test_charge_at_full_scale_and_zero():
    print("charge at codes 255 and 0 for typical parameters")
    parameters = model.nominal()
    gain = 10e-15 * 0.99 * 22 / 13
    assert model.code_voltage(parameters, 255) == pytest.approx(2182 * 137.5e-6, rel=1e-12)
    full = model.far_full_scale_charge(parameters)
    zero = model.row_charges(parameters, 0)[0][-1]
    assert full == pytest.approx(gain * 0.300025, rel=1e-4)
    assert full * 1e15 == pytest.approx(5.0266, abs=2e-3)
    assert zero * 1e15 == pytest.approx(0.36557, abs=2e-4)


def test_ground_leak_lowers_far_charge():
    print("ground leak of 10 %, far pixel sees the larger drop")
    parameters = model.nominal(ground_leak=0.1)
    charges, drop = model.row_charges(parameters, 255)
    assert np.all(np.diff(drop) > 0)
    assert np.all(np.diff(charges) < 0)
    code_volts = model.code_voltage(parameters, 255)
    expected_far = model.charge_gain(parameters) * (code_volts - 0.1 * drop[-1])
    assert charges[-1] == pytest.approx(expected_far, rel=1e-9)
    near_current = model.pixel_current(parameters, code_volts - 0.1 * drop[0])
    far_current = model.pixel_current(parameters, code_volts - 0.1 * drop[-1])
    assert 2080 * 1.5 * far_current < drop[-1] < 2080 * 1.5 * near_current


def test_negative_leak_raises_far_charge():
    print("overcompensated pixel, far charge above near")
    charges, _ = model.row_charges(model.nominal(ground_leak=-0.1), 255)
    assert np.all(np.diff(charges) > 0)


def test_local_supply_sign():
    print("supply gain of 1 %, lower supply gives less charge")
    parameters = model.nominal(supply_gain=0.01)
    low, high = model.supply_sweep(parameters, [1.62, 1.98])
    assert low < high
    # The drop moves a little with the supply, through each pixel's current
    assert (high - low) / model.charge_gain(parameters) == pytest.approx(0.01 * 0.36, rel=2e-3)


def test_code_supply_sign():
    print("code voltage 2 % per volt of edge supply")
    parameters = model.nominal(code_supply_gain=0.02)
    assert model.code_voltage(parameters, 255, 1.9) == pytest.approx(1.002 * model.code_voltage(parameters, 255))
    low, high = model.supply_sweep(parameters, [1.7, 1.9], position=1)
    assert high / low == pytest.approx(1.002 / 0.998, rel=2e-4)


def test_code_map_shape_and_order():
    print("full-row code map")
    charges = model.code_map(model.nominal(ground_leak=0.05))
    assert charges.shape == (64, 256)
    assert np.all(np.diff(charges, axis=1) > 0)
    assert np.all(charges[-1] <= charges[0])


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_worst_pixel_both_orders(order):
    print(f"worst pixel, {order}")
    charges = np.full(64, 5.0)
    if order == "low_first":
        charges[10], charges[40] = 4.9, 5.05
        expected_pixel, expected_error = 11, -0.02
    else:
        charges[10], charges[40] = 5.05, 4.9
        expected_pixel, expected_error = 41, -0.02
    pixel, error = model.worst_error(charges)
    assert pixel == expected_pixel
    assert error == pytest.approx(expected_error, rel=1e-9)


def test_worst_pixel_positive_error():
    print("worst pixel above the near one")
    charges = np.full(64, 5.0)
    charges[63] = 5.2
    charges[5] = 4.95
    assert model.worst_error(charges) == (64, pytest.approx(0.04))


def test_read_figures():
    print("reading a good ngspice log")
    text = "Circuit: x\nnear_start          =  -3.108290e-09\nfar_fs_charge_fc = 5.03572\n"
    figures = model_bench.read_figures(text, ["far_fs_charge_fc", "near_start"])
    assert figures == {"far_fs_charge_fc": 5.03572, "near_start": -3.10829e-09}


def test_read_figures_missing_fails():
    print("reading a log without its figure")
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.read_figures("near_fs_charge_fc = 5.0\n", ["far_fs_charge_fc"])


@pytest.mark.parametrize("value", ["5.0x", "nan", "inf", "$&far_fc", ""])
def test_read_figures_garbled_fails(value):
    print(f"reading a garbled figure {value!r}")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures(f"far_fs_charge_fc = {value}\n", ["far_fs_charge_fc"])


def test_read_figures_error_line_fails():
    print("reading a log with an error line")
    text = "far_fs_charge_fc = 5.0\nError: a charge measure did not run\n"
    with pytest.raises(model_bench.BenchError, match="charge measure"):
        model_bench.read_figures(text, ["far_fs_charge_fc"])


def test_parameters_from_runs():
    print("parameters from block figures")
    dac = {"unit_current_hg_ua": 0.5, "pedestal_current_ua": 10.0, "code_voltage_0_mv": 21.8,
           "code_voltage_255_mv": 299.8, "dac_full_code_v": 0.3, "dac_raised_code_v": 0.3003}
    pixel = {"pixel_full_code_v": 0.3, "pixel_full_deg_v": 0.3, "pixel_full_supply_a": 13.2e-6,
             "pixel_zero_code_v": 0.01, "pixel_zero_deg_v": 0.01, "pixel_zero_supply_a": 3.2e-6 + 0.01 / 29e3,
             "pixel_follow_deg_v": 0.31, "pixel_raised_deg_v": 0.2996, "pixel_lowered_deg_v": 0.3001,
             "pixel_ground_step_v": 0.04, "pixel_charge_fc": 5.0, "pixel_inj_step_v": 0.505,
             "pixel_q_step_v": 0.005}
    resistance = 0.29 / (10e-6 - 0.01 / 29e3)
    amplifier = 13.2e-6 - 0.3 / resistance
    pixel["pixel_lowered_supply_a"] = 0.3001 / resistance + 0.9 * amplifier
    parameters = model_bench.parameters_from(dac, pixel, {"inj_noise_uvrms": 240}, 1.8)
    assert parameters.code_resistance == pytest.approx(0.278 / 127.5e-6, rel=1e-9)
    assert parameters.code_supply_gain == pytest.approx(0.02, rel=1e-6)
    assert parameters.ground_leak == pytest.approx(0.01, rel=1e-6)
    assert parameters.supply_gain == pytest.approx(-0.0025, rel=1e-6)
    assert parameters.front_end_loss == pytest.approx(0.005 / 0.505, rel=1e-9)
    assert parameters.injection_capacitance == pytest.approx(10e-15, rel=1e-9)
    assert parameters.load_ratio == pytest.approx(0.505 / 0.3, rel=1e-9)
    assert parameters.amplifier_current == pytest.approx(amplifier, rel=1e-9)
    assert parameters.amplifier_supply_gain == pytest.approx(0.1 / 0.04, rel=1e-6)
    model_bench.check_parameters(parameters)


def test_pixel_log_without_lowered_supply_fails():
    print("pixel log from before the lowered-supply current was read")
    text = (ROOT / "tests/cases/model/pixel_without_lowered_supply.log").read_text()
    with pytest.raises(model_bench.BenchError, match="pixel_lowered_supply_a is missing"):
        model_bench.read_figures(text, model_bench.PIXEL_NAMES)


def test_amplifier_supply_gain_far_drop():
    print("amplifier current 5 % lower for every 10 mV of local supply drop")
    gain = 5.0
    parameters = model.nominal(amplifier_supply_gain=gain)
    _, drop = model.row_charges(parameters, 255)

    # Solve the row directly, since the degeneration voltage does not move with the drop here
    volts = model.code_voltage(parameters, 255)
    full = volts / parameters.degeneration_resistance + parameters.amplifier_current
    beyond = np.triu(np.ones((64, 64)))
    upstream = np.tril(np.ones((64, 64)))
    row = parameters.segment_resistance * upstream @ beyond
    expected = np.linalg.solve(np.eye(64) + parameters.amplifier_current * gain * row, row @ np.full(64, full))
    assert drop == pytest.approx(expected, rel=1e-5)

    constant = model.row_charges(model.nominal(), 255)[1][-1]
    assert constant == pytest.approx(2080 * 1.5 * full, rel=1e-9)
    assert 0.96 * constant < drop[-1] < 0.98 * constant


def test_step_charge_typical():
    print("charge of one code step at the far pixel")
    parameters = model.nominal()
    expected = 10e-15 * 0.99 * 22 / 13 * 2182 * 0.5e-6
    assert model.step_charge(parameters) == pytest.approx(expected, rel=1e-9)
    assert model.step_charge(parameters) * 1e18 == pytest.approx(18.28, abs=0.01)
    leaky = model.nominal(ground_leak=0.1)
    assert model.step_charge(leaky) < model.step_charge(leaky, position=1)


def test_percent_error():
    print("model against row in percent")
    assert model_bench.percent_error(41.6615, 39.7104) == pytest.approx(4.91332, rel=1e-5)
    assert model_bench.percent_error(39.0, 40.0) == pytest.approx(2.5, rel=1e-12)
    for row in [0.0, float("nan")]:
        with pytest.raises(model_bench.BenchError):
            model_bench.percent_error(40.0, row)


def test_code_map_file(tmp_path):
    print("code map file")
    charges = 1e-15 * np.arange(1, 65)[:, None] * (np.arange(256) + 10)[None, :] / 265
    path = tmp_path / "code_map.csv"
    model_bench.write_code_map(path, charges)
    lines = path.read_text().splitlines()
    assert len(lines) == 65
    header = lines[0].split(",")
    assert header[0] == "pixel" and header[1] == "0" and header[-1] == "255"
    far = lines[64].split(",")
    assert far[0] == "64"
    assert float(far[256]) == pytest.approx(64.0, rel=1e-6)
    assert float(lines[1].split(",")[1]) == pytest.approx(10 / 265, rel=1e-5)


@pytest.mark.parametrize("case", ["transposed", "short", "nan"])
def test_code_map_garbled_fails(tmp_path, case):
    print(f"code map, {case}")
    charges = np.full((64, 256), 5e-15)
    if case == "transposed":
        charges = charges.T
    elif case == "short":
        charges = charges[:63]
    else:
        charges[3, 7] = np.nan
    with pytest.raises(model_bench.BenchError, match="code map"):
        model_bench.write_code_map(tmp_path / "code_map.csv", charges)


def test_supply_sweep_file(tmp_path):
    print("supply sweep file")
    supplies = model_bench.SUPPLIES
    assert supplies[0] == 1.62 and supplies[-1] == 1.98 and len(supplies) == 37
    near = 5e-15 + 1e-16 * (np.array(supplies) - 1.8)
    far = near - 2e-17
    path = tmp_path / "supply_sweep.csv"
    model_bench.write_supply_sweep(path, supplies, near, far)
    lines = path.read_text().splitlines()
    assert lines[0] == "supply_v,near_charge_fc,far_charge_fc"
    assert len(lines) == 38
    supply, near_fc, far_fc = (float(value) for value in lines[1].split(","))
    assert supply == 1.62
    assert near_fc == pytest.approx(5.0 - 0.018, rel=1e-6)
    assert far_fc == pytest.approx(near_fc - 0.02, rel=1e-5)


@pytest.mark.parametrize("case", ["missing_far", "nan"])
def test_supply_sweep_garbled_fails(tmp_path, case):
    print(f"supply sweep, {case}")
    near = np.full(37, 5e-15)
    far = near[:36] if case == "missing_far" else np.where(np.arange(37) == 5, np.nan, near)
    with pytest.raises(model_bench.BenchError, match="supply sweep"):
        model_bench.write_supply_sweep(tmp_path / "supply_sweep.csv", model_bench.SUPPLIES, near, far)


def test_parameters_outside_range_fail():
    print("a parameter twice its expected size")
    with pytest.raises(model_bench.BenchError, match="load_ratio"):
        model_bench.check_parameters(model.nominal(load_ratio=2 * 22 / 13))


def test_bench_without_signoff_fails(monkeypatch):
    print("model bench outside signoff")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_DIR"):
        model_bench.main()


@pytest.mark.parametrize("script, message", [
    ("echo 'far_fs_charge_fc = 5.0'; exit 1", "exited with 1"),
    ("echo 'near_fs_charge_fc = 5.0'", "missing"),
])
def test_simulate_failures(tmp_path, monkeypatch, script, message):
    print(f"stand-in simulator: {message}")
    binary = tmp_path / "bin"
    binary.mkdir()
    (binary / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (binary / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}:/usr/bin:/bin")
    deck = tmp_path / "case.sp"
    deck.write_text("* case\n.end\n")
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.simulate(tmp_path, deck, ["far_fs_charge_fc"])
