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
    offsets = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-3
    parameters = model_bench.parameters_from(dac, pixel, {"inj_noise_uvrms": 240}, 1.8, offsets)
    assert parameters.code_resistance == pytest.approx(0.278 / 127.5e-6, rel=1e-9)
    assert parameters.code_supply_gain == pytest.approx(0.02, rel=1e-6)
    assert parameters.ground_leak == pytest.approx(0.01, rel=1e-6)
    assert parameters.supply_gain == pytest.approx(-0.0025, rel=1e-6)
    assert parameters.front_end_loss == pytest.approx(0.005 / 0.505, rel=1e-9)
    assert parameters.injection_capacitance == pytest.approx(10e-15, rel=1e-9)
    assert parameters.load_ratio == pytest.approx(0.505 / 0.3, rel=1e-9)
    assert parameters.amplifier_current == pytest.approx(amplifier, rel=1e-9)
    assert parameters.amplifier_supply_gain == pytest.approx(0.1 / 0.04, rel=1e-6)
    assert parameters.offset_sigma == pytest.approx(1.2909944e-3, rel=1e-6)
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
        model_bench.check_parameters(model.nominal(load_ratio=2 * 22 / 13, offset_sigma=2.6e-3))


def test_parameters_without_offset_sigma_fail():
    print("offset sigma never set")
    with pytest.raises(model_bench.BenchError, match="offset_sigma"):
        model_bench.check_parameters(model.nominal())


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


# Dead zone and cut-off pixels
CODE_LSB = 2182 * 0.5e-6


def test_dead_zone_flat_then_line():
    print("pixel 10 offset by -27.5 mV, cut off up to code 5")
    parameters = model.nominal()
    offsets = np.zeros(64)
    offsets[9] = -27.5e-3
    charges = model.code_map(parameters, offsets=offsets)
    gain = model.charge_gain(parameters)

    # Pedestal of 21.82 mV, so the pixel conducts once 1.091 mV a code makes up the other 5.68 mV
    assert np.all(charges[9, :6] == 0.0)
    line = gain * (21.82e-3 + CODE_LSB * np.arange(6, 256) - 27.5e-3)
    assert charges[9, 6:] == pytest.approx(line, rel=1e-9)
    assert charges[9, 6] == pytest.approx(gain * 0.866e-3, rel=1e-9)

    plain = model.code_map(parameters)
    others = np.arange(64) != 9
    assert charges[others] == pytest.approx(plain[others], rel=1e-12)


def test_dead_zone_current():
    print("cut-off pixel draws only its amplifier current")
    parameters = model.nominal()
    volts = model.degeneration_voltage(parameters, 21.82e-3, offset=np.array([-30e-3, -10e-3]))
    assert volts[0] == 0.0
    assert volts[1] == pytest.approx(11.82e-3, rel=1e-9)
    currents = model.pixel_current(parameters, volts)
    assert currents[0] == pytest.approx(parameters.amplifier_current, rel=1e-12)


def test_code_map_random_offsets_flat_start():
    print("code map with random offsets and one pixel far below")
    parameters = model.nominal(offset_sigma=2.6e-3)
    offsets = model.random_offsets(parameters, seed=3)
    offsets[40] = -30e-3
    charges = model.code_map(parameters, offsets=offsets)

    # Conducts from code 8, since 21.82 mV + 8 x 1.091 mV first clears 30 mV
    assert np.all(charges[40, :8] == 0.0)
    assert np.all(np.diff(charges[40, 7:]) > 0)
    others = np.arange(64) != 40
    assert np.all(charges[others, 0] > 0)
    assert np.all(np.diff(charges[others], axis=1) > 0)


@pytest.mark.parametrize("margin_sigmas, pixel_share, row_share", [
    (4.5, 3.3976731e-6, 2.1742781e-4),
    (3.0, 1.3498980e-3, 8.2820279e-2),
])
def test_cutoff_share(margin_sigmas, pixel_share, row_share):
    print(f"pedestal of 21.82 mV at {margin_sigmas} sigma")
    parameters = model.nominal(offset_sigma=21.82e-3 / margin_sigmas)
    assert model.cutoff_pixel_share(parameters) == pytest.approx(pixel_share, rel=1e-6)
    assert model.cutoff_row_share(parameters) == pytest.approx(row_share, rel=1e-6)


def test_cutoff_share_follows_offset_sign():
    print("a negative systematic offset eats the pedestal")
    sigma = 2.6e-3
    assert model.cutoff_pixel_share(model.nominal(offset_sigma=sigma, offset=-21.82e-3)) == pytest.approx(0.5)
    low = model.cutoff_pixel_share(model.nominal(offset_sigma=sigma, offset=-5e-3))
    high = model.cutoff_pixel_share(model.nominal(offset_sigma=sigma, offset=5e-3))
    assert high < model.cutoff_pixel_share(model.nominal(offset_sigma=sigma)) < low


@pytest.mark.parametrize("sigma", [0.0, -2.6e-3, float("nan"), float("inf"), "2.6m", None])
def test_cutoff_share_bad_sigma_fails(sigma):
    print(f"offset sigma of {sigma!r}")
    with pytest.raises(ValueError, match="offset_sigma"):
        model.cutoff_row_share(model.nominal(offset_sigma=sigma))


# Offset decks
HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models_fet.spice
.option seed=1 
.temp 27
.param vdd=1.8
"""


def test_mismatch_header():
    print("header with the kit's mismatch on and seed 104")
    lines = model_bench.mismatch_header(HEADER, 104).splitlines()
    assert ".param MC_MM_SWITCH=1" in lines
    assert [line for line in lines if "seed" in line] == [".option seed=104"]
    assert ".param MC_PR_SWITCH=0" in lines and ".param vdd=1.8" in lines
    assert len(lines) == len(HEADER.splitlines())
    model_bench.check_nominal_header(HEADER)


@pytest.mark.parametrize("case, header, message", [
    ("switch on", HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), "draw mismatch"),
    ("no switch", HEADER.replace(".param MC_MM_SWITCH=0\n", ""), "MC_MM_SWITCH 0 times"),
    ("two seeds", HEADER + ".option seed=7\n", "seed 2 times"),
    ("no seed", HEADER.replace(".option seed=1 \n", ""), "seed 0 times"),
])
def test_mismatch_header_garbled_fails(case, header, message):
    print(f"header with {case}")
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.mismatch_header(header, 104)


def test_offset_deck_body():
    print("offset deck of three pixels")
    dac = {"unit_current_hg_ua": 0.5, "pedestal_current_ua": 10.0}
    body = model_bench.offset_body(dac, 3)
    instances = [line for line in body.splitlines() if line.startswith("xpixel")]
    assert instances == [f"xpixel{pixel} vdd 0 0 code 0 vbamp low low q pixel" for pixel in (1, 2, 3)]
    assert ".param pedestal_current = 1.000000e-05" in body
    assert body.index("alter icode dc = $&offset_current") < body.index("let offset_1_v")
    assert body.index("option klu noopiter gminsteps=0") < body.index("\nop\n")
    echoed = [line.split('"')[1].split(" = ")[0] for line in body.splitlines() if line.startswith("echo")]
    assert echoed == model_bench.offset_names(3)


def offset_log(offsets):
    lines = ["pedestal_v = 0.0216"]
    lines += [f"zero_deg_{pixel}_v = {0.0216 + value}" for pixel, value in enumerate(offsets, start=1)]
    lines += [f"offset_{pixel}_v = {value}" for pixel, value in enumerate(offsets, start=1)]
    return "\n".join(lines) + "\n"


def test_deck_offsets():
    print("offsets and zero-code degeneration of four pixels")
    figures = model_bench.read_figures(offset_log([1e-3, -2e-3, 3e-3, 0.5e-3]), model_bench.offset_names(4))
    offsets, zero = model_bench.deck_offsets(figures, 4)
    assert offsets == pytest.approx([1e-3, -2e-3, 3e-3, 0.5e-3])
    assert zero == pytest.approx([22.6e-3, 19.6e-3, 24.6e-3, 22.1e-3])


def test_deck_offsets_alike_fail():
    print("four pixels that read alike, a deck without mismatch")
    figures = model_bench.read_figures(offset_log([-3.0e-5] * 3 + [-3.0e-5 + 1e-12]), model_bench.offset_names(4))
    with pytest.raises(model_bench.BenchError, match="drew no mismatch"):
        model_bench.deck_offsets(figures, 4)


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_offset_log_bad_pixel_fails(case):
    print(f"offset log with pixel 3 {case}")
    text = offset_log([1e-3, -2e-3, 3e-3, 0.5e-3])
    text = text.replace("offset_3_v = 0.003\n", "" if case == "missing" else "offset_3_v = $&offset_3_v\n")
    with pytest.raises(model_bench.BenchError, match="offset_3_v"):
        model_bench.read_figures(text, model_bench.offset_names(4))


def test_offset_sigma():
    print("sample sigma of 1, 2, 3 and 4 mV")
    assert model_bench.offset_sigma_from([1e-3, 2e-3, 3e-3, 4e-3]) == pytest.approx(1.2909944e-3, rel=1e-7)
    assert model_bench.offset_sigma_from([4e-3, -4e-3]) == pytest.approx(5.6568542e-3, rel=1e-7)


@pytest.mark.parametrize("offsets", [[], [1e-3], [1e-3, float("nan"), 2e-3], [[1e-3, 2e-3], [3e-3, 4e-3]]])
def test_offset_sigma_garbled_fails(offsets):
    print(f"offset sigma of {offsets!r}")
    with pytest.raises(model_bench.BenchError, match="offset sigma"):
        model_bench.offset_sigma_from(offsets)
