# Datasheet plot readers and arithmetic

import json
import math
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots as plots  # noqa: E402

CASES = ROOT / "tests/cases/datasheet"
BOW = 0.4 * np.cos(2 * np.pi * (np.arange(256) - 127.5) / 256)


# Linearity
def test_inl_dnl_known_bow():
    print("datasheet: INL and DNL of a 0.4 LSB cosine bow on a 1 mV line")
    data = plots.read_columns(CASES / "inl/slow_cold/inl_codes.dat", ["codes", "far_volts"], rows=256)
    inl, dnl, slope = plots.inl_dnl(data["far_volts"])
    assert slope == pytest.approx(1e-3, rel=1e-6)
    assert np.allclose(inl, BOW, atol=1e-4)
    assert np.allclose(dnl, np.diff(BOW), atol=1e-4)
    assert np.max(np.abs(inl)) == pytest.approx(0.39997, abs=1e-4)


def test_inl_dnl_missing_code():
    print("datasheet: a code that repeats its neighbour shows DNL of -1 LSB")
    values = np.arange(256, dtype=float)
    values[100:] -= 1.0
    _, dnl, _ = plots.inl_dnl(values)
    assert dnl[99] == pytest.approx(-1.0, abs=0.01)
    assert np.min(dnl) == dnl[99]


def test_inl_falling_line_fails():
    print("datasheet: a falling line is refused")
    with pytest.raises(plots.InputError, match="does not rise"):
        plots.inl_dnl(-np.arange(256, dtype=float))


def test_linearity_plot(tmp_path):
    print("datasheet: the linearity plot reads the case and checks its log")
    model = tmp_path / "model"
    for corner in plots.INL_CORNERS:
        (model / corner).mkdir(parents=True)
        (model / corner / "model_parameters.json").write_text(json.dumps(asdict(plots.model.nominal())))
    inl = tmp_path / "inl"
    for corner in plots.INL_CORNERS:
        (inl / corner).mkdir(parents=True)
        for name in ["inl_codes.dat", "run.log"]:
            (inl / corner / name).write_text((CASES / "inl/slow_cold" / name).read_text())
    path = plots.plot_linearity(inl, model, tmp_path)
    assert path.stat().st_size < 100_000

    # Refuse a log that disagrees with its data
    (inl / "fast_hot/run.log").write_text("far_inl_lsb = 0.8\n")
    with pytest.raises(plots.InputError, match="log says"):
        plots.plot_linearity(inl, model, tmp_path)


def test_inl_garbled_fails():
    print("datasheet: a garbled INL data file is refused")
    with pytest.raises(plots.InputError, match="not a number"):
        plots.read_columns(CASES / "inl_garbled/slow_cold/inl_codes.dat", ["far_volts"], rows=256)


def test_inl_missing_fails():
    print("datasheet: an INL run without its data file is refused")
    with pytest.raises(plots.InputError, match="no data file"):
        plots.read_columns(CASES / "inl_missing/slow_cold/inl_codes.dat", ["far_volts"], rows=256)


# Logs
def test_pixel_samples_spread():
    print("datasheet: three pixel samples at 5.0, 5.1 and 5.2 fC")
    runs = plots.corner_runs(CASES / "pixel", "tt", samples=True)
    assert [folder.name for folder in runs] == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]
    charges = [plots.read_figures(folder / "run.log", ["fs_charge_fc"])["fs_charge_fc"] for folder in runs]
    mean, spread = plots.relative_spread(charges)
    assert mean == pytest.approx(5.1)
    assert spread == pytest.approx(0.1 / 5.1)


def test_nominal_run_preferred():
    print("datasheet: the nominal run is taken unless samples are asked for")
    assert [folder.name for folder in plots.corner_runs(CASES / "pixel", "tt")] == ["tt"]
    with pytest.raises(plots.InputError, match="no run of corner fast_hot"):
        plots.corner_runs(CASES / "pixel", "fast_hot")


def test_row_error_sign():
    print("datasheet: a far pixel 1% under the near one reads -1%")
    row = plots.read_figures(CASES / "row/tt/run.log", ["near_fs_charge_fc", "far_fs_charge_fc"])
    assert plots.near_far_error_pct(row) == pytest.approx(-1.0)


@pytest.mark.parametrize("case, message", [
    ("row_garbled", "not a number"),
    ("row_missing", "has no figure far_fs_charge_fc"),
    ("row_error", "not finite"),
])
def test_row_bad_log_fails(case, message):
    print(f"datasheet: {case} is refused")
    with pytest.raises(plots.InputError, match=message):
        plots.read_row(CASES / case, "tt")


def test_error_line_fails(tmp_path):
    print("datasheet: a log with an Error line is refused")
    log = tmp_path / "run.log"
    log.write_text("fs_charge_fc = 5.0\nError: code voltage at code 0 is 2 LSB from 10 LSB\n")
    with pytest.raises(plots.InputError, match="reports"):
        plots.read_figures(log, ["fs_charge_fc"])


# Noise and supply sweep
def test_flat_noise_integral():
    print("datasheet: 100 nV/sqrt(Hz) from 1 kHz to 5 MHz is 223.6 uVrms")
    data = plots.read_columns(CASES / "noise/tt/inj_noise_parked.dat", ["frequency", "onoise_spectrum"])
    total = plots.integrated_noise(data["frequency"], data["onoise_spectrum"])
    assert total == pytest.approx(100e-9 * math.sqrt(5e6 - 1e3), rel=1e-6)


def test_supply_sweep_csv():
    print("datasheet: the model's supply sweep is read from its CSV")
    supplies, charges = plots.read_supply_sweep(CASES / "model/supply_sweep.csv")
    assert list(supplies) == [1.62, 1.8, 1.98]
    assert list(charges) == [4.9, 5.0, 5.1]
    with pytest.raises(plots.InputError, match="garbled"):
        plots.read_supply_sweep(CASES / "model/supply_sweep_garbled.csv")


def test_garbled_parameters_fail():
    print("datasheet: model parameters with a word for a number are refused")
    with pytest.raises(plots.InputError, match="load_ratio is not a finite number"):
        plots.read_parameters(CASES / "model/garbled_parameters.json")


# Command line
def test_missing_run_exits_non_zero(tmp_path, capsys):
    print("datasheet: a missing run folder stops the script")
    assert plots.main([str(tmp_path / "absent"), "--out", str(tmp_path)]) == 1
    assert "Error: no run folder" in capsys.readouterr().err


def test_run_named_from_path(tmp_path):
    print("datasheet: the signoff command is named from the run's folder")
    assert plots.run_command(tmp_path / "aboline/spec/row") == "signoff run signoff/aboline.toml"
    command = plots.run_command(tmp_path / "aboline.sim.noise/spec/noise")
    assert command == "signoff sim signoff/aboline.toml noise at each corner"

