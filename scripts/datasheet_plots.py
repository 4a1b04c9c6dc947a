#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import csv
import io
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import fields
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import aboline_model as model  # noqa: E402

CONFIG = "signoff/aboline.toml"
LIMITS = ROOT / "signoff/aboline.limits.toml"
DEFAULT_RUN = ROOT / "build/signoff/aboline/spec"
CORNERS = ["tt", "slow_cold", "fast_hot"]
INL_CORNERS = ["slow_cold", "fast_hot"]
COLORS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SUPPLIES = np.linspace(1.62, 1.98, 37)
NOISE_BAND = (1e3, 5e6)
NOISE_STEP = 10 ** (1 / 20)
DPI = 100

EXTRACTED = "schematic edge with the extracted pixel"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<corner>[a-z_]+?)_sample_(?P<number>\d+)$")


class InputError(Exception):
    pass


def report(message):
    print(f"datasheet_plots: {message}", flush=True)


# Run folders
def corner_runs(bench_folder, corner, samples=None):
    """Return one corner's nominal run, or its mismatch samples in order (samples=True, or no nominal run)."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise InputError(f"no bench folder {bench_folder}")
    nominal = bench_folder / corner
    if nominal.is_dir() and not samples:
        return [nominal]
    if samples is False:
        raise InputError(f"no nominal run of corner {corner} in {bench_folder}")
    found = []
    for folder in bench_folder.iterdir():
        match = SAMPLE.match(folder.name)
        if folder.is_dir() and match and match.group("corner") == corner:
            found.append((int(match.group("number")), folder))
    if not found:
        raise InputError(f"no {'sample' if samples else 'run'} of corner {corner} in {bench_folder}")
    return [folder for _, folder in sorted(found)]


def run_command(bench_folder):
    """Name the signoff command that made a bench folder (NAME/spec/BENCH) from its path."""
    bench_folder = Path(bench_folder).resolve()
    bench = bench_folder.name
    run_name = bench_folder.parent.parent.name
    if run_name == "aboline":
        return f"signoff run {CONFIG}"
    if run_name == f"aboline.sim.{bench}":
        return f"signoff sim {CONFIG} {bench} at each corner"
    return f"{bench} runs in {bench_folder}"


def named(bench_folder, corners):
    return f"{run_command(bench_folder)} ({', '.join(corners)})"


def sample_words(folders):
    if len(folders) == 1 and not SAMPLE.match(folders[0].name):
        return "nominal"
    return f"{len(folders)} mismatch samples"


# Bench output
def read_figures(log_path, names):
    """Read "name = number" figures from a run log, failing on a missing or unreadable one."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise InputError(f"no log {log_path}")
    found = {}
    for line in log_path.read_text(errors="replace").splitlines():
        if line.startswith("Error"):
            raise InputError(f"{log_path} reports {line.strip()!r}")
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise InputError(f"{log_path} has no figure {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise InputError(f"{log_path}: {name} is not a number ({found[name]!r})") from None
        if not math.isfinite(value):
            raise InputError(f"{log_path}: {name} is not finite ({found[name]!r})")
        figures[name] = value
    return figures


def read_columns(path, names, rows=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no data file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise InputError(f"{path} has no column {', '.join(missing)} (header {' '.join(header)})")
    try:
        table = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise InputError(f"{path} holds a value that is not a number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise InputError(f"{path} has rows of the wrong length for its {len(header)} columns")
    if rows is not None and table.shape[0] != rows:
        raise InputError(f"{path} has {table.shape[0]} rows, not {rows}")
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in header}


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no model parameters {path}")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path} is not JSON ({error})") from None
    known = {field.name for field in fields(model.Parameters)}
    unknown = sorted(set(values) - known)
    if unknown:
        raise InputError(f"{path} has unknown parameters {', '.join(unknown)}")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"{path}: {name} is not a finite number ({value!r})")
    try:
        return model.Parameters(**values)
    except TypeError as error:
        raise InputError(f"{path}: {error}") from None


def corner_supplies():
    limits = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: float(corner["vdd"]) for corner in limits["corner"]}


# Linearity
def inl_dnl(values):
    """INL and DNL in LSB against the least-squares straight line through every code."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise InputError("linearity needs at least three codes")
    if not np.all(np.isfinite(values)):
        raise InputError("linearity input holds a value that is not finite")
    codes = np.arange(values.size)
    slope, intercept = np.polyfit(codes, values, 1)
    if slope <= 0:
        raise InputError("the measured quantity does not rise with the code")
    inl = (values - (intercept + slope * codes)) / slope
    dnl = np.diff(values) / slope - 1.0
    return inl, dnl, slope


# Spread and position
def relative_spread(values):
    """Mean and sample sigma over mean, as the sign-off's sigma/mean statistic."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise InputError("a spread needs at least two samples")
    mean = float(np.mean(values))
    return mean, float(np.std(values, ddof=1)) / mean


def near_far_error_pct(row):
    return 100 * (row["far_fs_charge_fc"] / row["near_fs_charge_fc"] - 1)


# Noise
def integrated_noise(frequency, density):
    """Integrate a noise density (V/sqrt(Hz)) over its frequency points, trapezoid in power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise InputError("a noise spectrum needs rising frequencies")
    power = density ** 2
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


# Model supply sweep
def read_supply_sweep(path):
    """Read the model bench's supply sweep: a supply column in V and a far-pixel charge column in fC or C."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise InputError(f"{path} holds fewer than two supply points")
    header = [name.strip() for name in rows[0]]
    supply_columns = [index for index, name in enumerate(header) if name.startswith("supply")]
    far_columns = [index for index, name in enumerate(header) if name.startswith("far")]
    if len(supply_columns) != 1 or len(far_columns) != 1:
        raise InputError(f"{path}: expected one supply and one far column, found {', '.join(header)}")
    far_name = header[far_columns[0]]
    if far_name.endswith("_fc"):
        scale = 1.0
    elif far_name.endswith("_c"):
        scale = 1e15
    else:
        raise InputError(f"{path}: the unit of {far_name} is not fC (_fc) or C (_c)")
    try:
        supplies = np.array([float(row[supply_columns[0]]) for row in rows[1:]])
        charges = np.array([float(row[far_columns[0]]) for row in rows[1:]]) * scale
    except (ValueError, IndexError) as error:
        raise InputError(f"{path} holds a garbled row ({error})") from None
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(charges))):
        raise InputError(f"{path} holds a value that is not finite")
    return supplies, charges


def model_supply_sweep(model_folder, parameters):
    path = Path(model_folder) / "supply_sweep.csv"
    if path.is_file():
        report(f"read {path}")
        return read_supply_sweep(path)
    report(f"no {path.name} in {model_folder}, sweeping the model from its parameters")
    return SUPPLIES, 1e15 * model.supply_sweep(parameters, SUPPLIES, 255, model.PIXELS)


# Output
def save(figure, folder, name, text):
    lines = textwrap.wrap(text, 110)
    height = figure.get_size_inches()[1]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, (0.05 + 0.11 * len(lines)) / height, 1, 1))
    path = Path(folder) / name

    # Store a 64-colour palette, because anti-aliased INL traces make a full-colour PNG pass 100 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    description = PngImagePlugin.PngInfo()
    description.add_text("Description", text)
    image.save(path, optimize=True, pnginfo=description)
    report(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")
    return path


# Plots
def plot_linearity(inl_folder, model_folder, out):
    figure, (charge_axes, inl_axes, dnl_axes) = plt.subplots(
        3, 1, figsize=(6, 6.4), sharex=True, gridspec_kw={"height_ratios": [2, 1, 1]})
    words = []
    for corner in INL_CORNERS:
        parameters = read_parameters(Path(model_folder) / corner / "model_parameters.json")
        gain_fc = 1e15 * model.charge_gain(parameters)
        runs = corner_runs(inl_folder, corner)
        words.append(f"{corner} {sample_words(runs)}")
        for index, folder in enumerate(runs):
            data = read_columns(folder / "inl_codes.dat", ["codes", "far_volts"], rows=256)
            if not np.array_equal(data["codes"], np.arange(256)):
                raise InputError(f"{folder / 'inl_codes.dat'} does not hold codes 0 to 255 in order")
            logged = read_figures(folder / "run.log", ["far_inl_lsb"])["far_inl_lsb"]
            inl, dnl, slope = inl_dnl(data["far_volts"])
            worst = float(np.max(np.abs(inl)))
            report(f"read {folder}: INL {worst:.3f} LSB (log {logged:.3f}), "
                   f"DNL {np.min(dnl):+.3f} to {np.max(dnl):+.3f} LSB, LSB {1e3 * slope:.4f} mV")

            # Refuse a data file that does not match its own log
            if abs(worst - logged) > 0.01:
                raise InputError(f"{folder}: INL from inl_codes.dat is {worst:.4f} LSB but the log says {logged:.4f}")

            label = f"{corner}, {gain_fc:.2f} fC/V" if index == 0 else None
            style = {"color": COLORS[corner], "linewidth": 0.8, "alpha": 1.0 if len(runs) == 1 else 0.6}
            charge_axes.plot(data["codes"], gain_fc * data["far_volts"], label=label, **style)
            inl_axes.plot(data["codes"], inl, **style)
            dnl_axes.plot(data["codes"][1:], dnl, **style)

    charge_axes.set_ylabel("far-pixel charge (fC)")
    charge_axes.set_title("Far-pixel charge, INL and DNL against code", fontsize=10)
    charge_axes.legend(title="degeneration V times model charge gain", fontsize=8, title_fontsize=8)
    inl_axes.set_ylabel("INL (LSB)")
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_xlabel("code")
    dnl_axes.set_xlim(0, 255)
    for axes in (charge_axes, inl_axes, dnl_axes):
        axes.grid(alpha=0.3)
    text = (f"inl bench from {named(inl_folder, words)}, {EXTRACTED}. Charge gain from the model bench of "
            f"{named(model_folder, INL_CORNERS)}. INL and DNL against the best-fit line over every code.")
    return save(figure, out, "charge_vs_code.png", text)


def plot_spread(pixel_folder, out):
    runs = corner_runs(pixel_folder, "tt", samples=True)
    charges = np.array([read_figures(folder / "run.log", ["fs_charge_fc"])["fs_charge_fc"] for folder in runs])
    mean, spread = relative_spread(charges)
    report(f"read {len(runs)} samples in {pixel_folder}: mean {mean:.4f} fC, sigma/mean {100 * spread:.3f}%")

    figure, axes = plt.subplots(figsize=(6, 3.8))
    axes.hist(charges, bins=10, color="tab:blue", alpha=0.75,
              label=f"{len(runs)} samples\nmean {mean:.3f} fC\nsigma/mean {100 * spread:.2f}%")
    axes.axvline(mean, color="black", linewidth=0.8)
    axes.set_xlabel("one-pixel full-scale charge (fC)")
    axes.set_ylabel("samples")
    axes.set_title("Pixel-to-pixel spread of full-scale charge at tt", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    text = f"pixel bench from {named(pixel_folder, [f'tt, {len(runs)} mismatch samples'])}, {EXTRACTED}."
    return save(figure, out, "fs_charge_spread.png", text)


def read_row(row_folder, corner):
    folder = corner_runs(row_folder, corner, samples=False)[0]
    figures = read_figures(folder / "run.log", ["near_fs_charge_fc", "far_fs_charge_fc"])
    report(f"read {folder}: near {figures['near_fs_charge_fc']:.4f} fC, far {figures['far_fs_charge_fc']:.4f} fC")
    return figures


def model_caption(row_folder, model_folder):
    return (f"Lines: model/aboline_model.py with the parameters of the model bench from "
            f"{named(model_folder, CORNERS)}. Points: row bench from {named(row_folder, CORNERS)}, {EXTRACTED}.")


def plot_position(row_folder, model_folder, out):
    figure, axes = plt.subplots(figsize=(6, 3.8))
    positions = np.arange(1, model.PIXELS + 1)
    for corner in CORNERS:
        path = Path(model_folder) / corner / "model_parameters.json"
        parameters = read_parameters(path)
        charges, _ = model.row_charges(parameters, 255)
        error = 100 * (charges / charges[0] - 1)
        report(f"read {path}: model far error {error[-1]:+.4f}%")
        row = read_row(row_folder, corner)
        row_error = near_far_error_pct(row)
        axes.plot(positions, error, color=COLORS[corner], label=f"{corner} model")
        axes.plot([1, model.PIXELS], [0.0, row_error], "o", color=COLORS[corner], markersize=5,
                  markerfacecolor="none", label=f"{corner} row bench")
    axes.set_xlabel("pixel position")
    axes.set_ylabel("full-scale charge against pixel 1 (%)")
    axes.set_xlim(0, model.PIXELS + 1)
    axes.set_title("Near-to-far error of full-scale charge, code 255", fontsize=10)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)
    text = model_caption(row_folder, model_folder)
    return save(figure, out, "near_far_position.png", text)


def plot_supply(row_folder, model_folder, out):
    supplies_at = corner_supplies()
    figure, axes = plt.subplots(figsize=(6, 3.8))
    for corner in CORNERS:
        parameters = read_parameters(Path(model_folder) / corner / "model_parameters.json")
        supplies, charges = model_supply_sweep(Path(model_folder) / corner, parameters)
        row = read_row(row_folder, corner)
        axes.plot(supplies, charges, color=COLORS[corner], label=f"{corner} model")
        axes.plot(supplies_at[corner], row["far_fs_charge_fc"], "o", color=COLORS[corner], markersize=5,
                  markerfacecolor="none", label=f"{corner} row bench, {supplies_at[corner]:.2f} V")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("far-pixel full-scale charge (fC)")
    axes.set_xlim(SUPPLIES[0] - 0.01, SUPPLIES[-1] + 0.01)
    axes.set_title("Far-pixel full-scale charge against supply, code 255", fontsize=10)
    axes.legend(fontsize=7, ncol=3, loc="center", bbox_to_anchor=(0.5, 0.7))
    axes.grid(alpha=0.3)
    text = model_caption(row_folder, model_folder)
    return save(figure, out, "charge_vs_supply.png", text)


def plot_noise(noise_folder, out):
    figure, axes = plt.subplots(figsize=(6, 3.8))
    styles = {"parked": "--", "steered": "-"}
    for corner in CORNERS:
        folder = corner_runs(noise_folder, corner, samples=False)[0]
        logged = read_figures(folder / "run.log", ["parked_noise_uvrms", "steered_noise_uvrms"])
        for state, style in styles.items():
            data = read_columns(folder / f"inj_noise_{state}.dat", ["frequency", "onoise_spectrum"])
            frequency = data["frequency"]

            # Accept a last point one step short of 5 MHz, because .noise at 20 points a decade
            # from 1 kHz takes its last point at 4.47 MHz.
            if frequency[0] > NOISE_BAND[0] * 1.001 or frequency[-1] * NOISE_STEP < NOISE_BAND[1] * 0.999:
                raise InputError(f"{folder}: the {state} spectrum does not span 1 kHz to 5 MHz")
            total = 1e6 * integrated_noise(frequency, data["onoise_spectrum"])
            expected = logged[f"{state}_noise_uvrms"]
            report(f"read {folder / f'inj_noise_{state}.dat'}: {total:.1f} uVrms (log {expected:.1f})")

            # Refuse a spectrum that does not add up to its own log
            if abs(total / expected - 1) > 0.05:
                raise InputError(f"{folder}: the {state} spectrum adds up to {total:.1f} uVrms, "
                                 f"the log says {expected:.1f}")

            axes.loglog(frequency, 1e9 * data["onoise_spectrum"], style, color=COLORS[corner],
                        label=f"{corner} {state}, {expected:.0f} uVrms")
    axes.set_xlim(*NOISE_BAND)
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 3.0, 5.0)))
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density at inj (nV/sqrt(Hz))")
    axes.set_title("Injection-node noise density at code 16", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    text = f"noise bench (.noise) from {named(noise_folder, CORNERS)}, {EXTRACTED}."
    return save(figure, out, "inj_noise_density.png", text)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a finished sign-off run.")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN), help="the run's spec folder")
    parser.add_argument("--bench", action="append", default=[], metavar="BENCH=FOLDER",
                        help="take one bench's corner folders from elsewhere, for example inl=build/plot_runs/inl")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs")
    options = parser.parse_args(arguments)

    try:
        run = Path(options.run)
        if not run.is_dir():
            raise InputError(f"no run folder {run}; give the spec folder of a finished sign-off run")
        folders = {bench: run / bench for bench in ["inl", "pixel", "row", "model", "noise"]}
        for entry in options.bench:
            bench, _, folder = entry.partition("=")
            if bench not in folders or not folder:
                raise InputError(f"--bench {entry!r} is not BENCH=FOLDER with BENCH one of {', '.join(folders)}")
            folders[bench] = Path(folder)
        for bench, folder in folders.items():
            report(f"{bench} from {folder} ({run_command(folder)})")

        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        plot_linearity(folders["inl"], folders["model"], out)
        plot_spread(folders["pixel"], out)
        plot_position(folders["row"], folders["model"], out)
        plot_supply(folders["row"], folders["model"], out)
        plot_noise(folders["noise"], out)
    except InputError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    report("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
