#!/usr/bin/env python3
# Model bench: block runs, the model, and its own row

import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import aboline_model as model  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
MISMATCH_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)$", re.IGNORECASE)
SEED = re.compile(r"^\.option\s+seed\s*=\s*\S+$", re.IGNORECASE)


class BenchError(Exception):
    pass


# Output reading
def read_figures(text, names):
    for line in text.splitlines():
        if line.startswith("Error"):
            raise BenchError(f"simulator reported {line.strip()!r}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise BenchError(f"figure {name} is missing")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite: {found[name]!r}")
        figures[name] = value
    return figures


# Deck writing
def absolute_includes(text):
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {ROOT / match.group(1)}"
        lines.append(line)
    return "\n".join(lines)


def bench_body(path):
    lines = (ROOT / path).read_text().splitlines()[1:]
    lines = [line for line in lines if line.strip().lower() != ".end"]
    return absolute_includes("\n".join(lines))


def write_deck(folder, name, title, body, header_text=None):
    # The sign-off's netlist comes first, so its cells (a drawn pixel among them) win over the copies that
    # the bench parts include, which ngspice ignores with a warning.
    header = f".include {os.environ['SIGNOFF_HEADER']}" if header_text is None else header_text.rstrip()
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {title}\n{header}\n.include {netlist}\n{body}\n.end\n")
    return deck


# Mismatch in the header
def header_line(lines, pattern, what):
    found = [index for index, line in enumerate(lines) if pattern.match(line.strip())]
    if len(found) != 1:
        raise BenchError(f"the sign-off header sets {what} {len(found)} times, where the bench expects once")
    return found[0]


def check_nominal_header(text):
    lines = text.splitlines()
    switch = MISMATCH_SWITCH.match(lines[header_line(lines, MISMATCH_SWITCH, "MC_MM_SWITCH")].strip())
    if switch.group(1) != "0":
        raise BenchError(f"the sign-off header sets MC_MM_SWITCH={switch.group(1)}, "
                         "so the model's block runs would draw mismatch")


def mismatch_header(text, seed):
    # ngspice keeps the first seed that it reads and warns of the rest, so the seed is replaced, not added
    check_nominal_header(text)
    lines = text.splitlines()
    lines[header_line(lines, MISMATCH_SWITCH, "MC_MM_SWITCH")] = ".param MC_MM_SWITCH=1"
    lines[header_line(lines, SEED, "the seed")] = f".option seed={seed}"
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ngbehavior=hsa\n"
        "set ng_nomodcheck\n"
        "set numdgt=10\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, deck, names):
    print(f"model: running {deck.name}", flush=True)
    log = deck.with_suffix(".log")
    start = child_cpu_seconds()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    print(f"model: {deck.name} took {child_cpu_seconds() - start:.0f} s of CPU", flush=True)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}")
    try:
        return read_figures(text, names)
    except BenchError as error:
        raise BenchError(f"{deck.name}: {error}") from None


# Block runs
DAC_NAMES = ["unit_current_hg_ua", "pedestal_current_ua", "code_voltage_0_mv", "code_voltage_255_mv",
             "dac_full_code_v", "dac_raised_code_v"]
PIXEL_NAMES = ["pixel_full_code_v", "pixel_full_deg_v", "pixel_full_supply_a", "pixel_zero_code_v",
               "pixel_zero_deg_v", "pixel_zero_supply_a", "pixel_follow_deg_v", "pixel_raised_deg_v",
               "pixel_lowered_deg_v", "pixel_lowered_supply_a", "pixel_ground_step_v", "pixel_charge_fc", "pixel_inj_step_v",
               "pixel_q_step_v"]
NOISE_NAMES = ["inj_noise_uvrms", "code_voltage_mv"]
OFFSET_DECKS = 10
OFFSET_PIXELS = 10
OFFSET_SEED = 101
ROW_NAMES = ["code_voltage_mv", "near_fs_charge_fc", "far_fs_charge_fc", "far_ground_rise_mv",
             "far_supply_drop_mv", "row_near_inj_step_v", "row_far_inj_step_v", "row_near_q_step_v",
             "row_far_q_step_v"]

ROW_STEPS = """
.control
* save the load and front-end steps beside the charge
save v(xnear.inj) v(xfar.inj) v(q_near) v(q_far)
.endc
"""

ROW_STEP_MEASURES = """
.control
* read the load and front-end steps of both complete pixels
let near_inj_start = 0
let near_inj_end = 0
let far_inj_start = 0
let far_inj_end = 0
let near_q_start = 0
let near_q_end = 0
let far_q_start = 0
let far_q_end = 0
meas tran near_inj_start find v(xnear.inj) at=190n
meas tran near_inj_end find v(xnear.inj) at=1.19u
meas tran far_inj_start find v(xfar.inj) at=190n
meas tran far_inj_end find v(xfar.inj) at=1.19u
meas tran near_q_start find v(q_near) at=190n
meas tran near_q_end find v(q_near) at=1.19u
meas tran far_q_start find v(q_far) at=190n
meas tran far_q_end find v(q_far) at=1.19u
if (near_inj_end = 0) | (far_inj_end = 0) | (near_q_end = 0) | (far_q_end = 0)
  echo "Error: a row step measure did not run"
end
let near_inj_step = near_inj_start - near_inj_end
let far_inj_step = far_inj_start - far_inj_end
let near_q_step = near_q_start - near_q_end
let far_q_step = far_q_start - far_q_end
echo "row_near_inj_step_v = $&near_inj_step"
echo "row_far_inj_step_v = $&far_inj_step"
echo "row_near_q_step_v = $&near_q_step"
echo "row_far_q_step_v = $&far_q_step"
.endc
"""


# Solver settings of the block decks, which run operating points alone
# The DAC deck keeps gmin stepping, because source stepping leaves 1 pS on every node, which reads the unit
# cell's 160 GOhm output resistance as 3 GOhm and moves the code voltage's supply gain by 3%. The offset
# decks read millivolts across a 29 kOhm degeneration and take source stepping, which needs half the
# iterations.
DAC_SOLVER = """.control
* solve with KLU, straight into gmin stepping
option klu noopiter
.endc"""

OFFSET_SOLVER = """.control
* solve with KLU, reaching each point by source stepping
option klu noopiter gminsteps=0
.endc"""


def dac_supply_step():
    switches = [f"von{group}" for group in range(5)]
    lines = [".csparam model_supply = {vdd}", ".csparam model_supply_high = {vdd + 0.05}", ".control",
             "* read the code voltage at code 255 with the supply 50 mV up",
             "alter vhg dc = $&model_supply"]
    lines += [f"alter {name} dc = $&model_supply" for name in switches]
    lines += [f"alter {name.replace('von', 'vonn')} dc = 0" for name in switches]
    lines += ["op", "let full_code_v = v(code) - v(sense)", "set full_code = \"$&full_code_v\"",
              "alter vdd dc = $&model_supply_high", "alter vhg dc = $&model_supply_high"]
    lines += [f"alter {name} dc = $&model_supply_high" for name in switches]
    lines += ["op", "let raised_code_v = v(code) - v(sense)",
              "echo \"dac_full_code_v = $full_code\"", "echo \"dac_raised_code_v = $&raised_code_v\"",
              ".endc"]
    return "\n".join(lines)


def run_dac(folder):
    body = "\n".join([DAC_SOLVER, bench_body("benches/dac.sp"), dac_supply_step()])
    deck = write_deck(folder, "dac", "Model: edge DAC operating points", body)
    return simulate(folder, deck, DAC_NAMES)


def run_pixel(folder, dac):
    body = (f".param unit_current = {dac['unit_current_hg_ua'] * 1e-6:.6e}\n"
            f".param pedestal_current = {dac['pedestal_current_ua'] * 1e-6:.6e}\n"
            f".include {ROOT / 'benches/parts/model_pixel.spice'}")
    deck = write_deck(folder, "pixel", "Model: pixel loop and transient", body)
    return simulate(folder, deck, PIXEL_NAMES)


def offset_names(count):
    pixels = range(1, count + 1)
    return (["pedestal_v"] + [f"zero_deg_{pixel}_v" for pixel in pixels]
            + [f"offset_{pixel}_v" for pixel in pixels])


def offset_body(dac, count):
    pixels = range(1, count + 1)
    lines = [f".param unit_current = {dac['unit_current_hg_ua'] * 1e-6:.6e}",
             f".param pedestal_current = {dac['pedestal_current_ua'] * 1e-6:.6e}",
             f".include {ROOT / 'benches/parts/model_offset.spice'}"]
    lines += [f"xpixel{pixel} vdd 0 0 code 0 vbamp low low q pixel" for pixel in pixels]
    lines += ["", OFFSET_SOLVER]

    lines += ["", ".control", "* read the pedestal and each degeneration voltage at code 0", "op",
              "let pedestal_v = v(code)", "echo \"pedestal_v = $&pedestal_v\""]
    for pixel in pixels:
        lines += [f"let zero_deg_{pixel}_v = v(xpixel{pixel}.src)",
                  f"echo \"zero_deg_{pixel}_v = $&zero_deg_{pixel}_v\""]

    lines += ["* read each offset at code 32, where every pixel conducts", "alter icode dc = $&offset_current", "op"]
    for pixel in pixels:
        lines += [f"let offset_{pixel}_v = v(xpixel{pixel}.src) - v(code)",
                  f"echo \"offset_{pixel}_v = $&offset_{pixel}_v\""]
    lines.append(".endc")
    return "\n".join(lines)


def deck_offsets(figures, count):
    pixels = range(1, count + 1)
    offsets = np.array([figures[f"offset_{pixel}_v"] for pixel in pixels])
    zero_degeneration = np.array([figures[f"zero_deg_{pixel}_v"] for pixel in pixels])

    # Nominal pixels agree to a few pV, while the kit's mismatch spreads them by millivolts
    if count < 2 or np.ptp(offsets) < 1e-6:
        raise BenchError(f"the {count} offset pixels of a deck read alike, so the deck drew no mismatch")
    return offsets, zero_degeneration


def run_offsets(folder, dac):
    # Ten decks of ten pixels cost less than seven of fifteen, because ngspice's expansion grows faster than
    # the kit-device count, and each deck stays at 952 kit devices.
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    start = child_cpu_seconds()
    offsets, zero_degeneration = [], []
    for seed in range(OFFSET_SEED, OFFSET_SEED + OFFSET_DECKS):
        deck = write_deck(folder, f"offset_{seed}", f"Model: offsets of {OFFSET_PIXELS} pixels, seed {seed}",
                          offset_body(dac, OFFSET_PIXELS), mismatch_header(header, seed))
        figures = simulate(folder, deck, offset_names(OFFSET_PIXELS))
        deck_values = deck_offsets(figures, OFFSET_PIXELS)
        offsets.append(deck_values[0])
        zero_degeneration.append(deck_values[1])
    print(f"model: {OFFSET_DECKS} offset decks took {child_cpu_seconds() - start:.0f} s of CPU", flush=True)
    return np.concatenate(offsets), np.concatenate(zero_degeneration)


def offset_sigma_from(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise BenchError(f"offset sigma needs two or more finite offsets, not {offsets!r}")
    return float(np.std(offsets, ddof=1))


def run_noise(folder):
    deck = write_deck(folder, "noise", "Model: injection-node noise", bench_body("benches/noise.sp"))
    return simulate(folder, deck, NOISE_NAMES)


def run_row(folder):
    parts = ROOT / "benches/parts"
    body = "\n".join([
        f".include {parts / 'row_netlist.spice'}",
        f".include {parts / 'row_stimulus.spice'}",
        ".csparam code_set = 255",
        f".include {parts / 'code_bits.spice'}",
        ROW_STEPS,
        f".include {parts / 'row_charge.spice'}",
        ROW_STEP_MEASURES])
    deck = write_deck(folder, "row", "Model: whole row at code 255", body)
    return simulate(folder, deck, ROW_NAMES)


# Parameters from the runs
def parameters_from(dac, pixel, noise, supply, offsets):
    unit_current = dac["unit_current_hg_ua"] * 1e-6
    pedestal_current = dac["pedestal_current_ua"] * 1e-6
    code_span = (dac["code_voltage_255_mv"] - dac["code_voltage_0_mv"]) * 1e-3
    code_resistance = code_span / (255 * unit_current)
    code_supply_gain = (dac["dac_raised_code_v"] / dac["dac_full_code_v"] - 1.0) / 0.05

    full_deg = pixel["pixel_full_deg_v"]
    zero_deg = pixel["pixel_zero_deg_v"]
    follow_gain = (full_deg - zero_deg) / (pixel["pixel_full_code_v"] - pixel["pixel_zero_code_v"])
    offset = full_deg - follow_gain * pixel["pixel_full_code_v"]
    step = pixel["pixel_ground_step_v"]
    ground_leak = (full_deg - pixel["pixel_raised_deg_v"]) / step
    supply_gain = (full_deg - pixel["pixel_lowered_deg_v"]) / step
    degeneration_resistance = (full_deg - zero_deg) / (pixel["pixel_full_supply_a"] - pixel["pixel_zero_supply_a"])
    amplifier_current = pixel["pixel_full_supply_a"] - full_deg / degeneration_resistance
    lowered_amplifier = pixel["pixel_lowered_supply_a"] - pixel["pixel_lowered_deg_v"] / degeneration_resistance
    amplifier_supply_gain = (amplifier_current - lowered_amplifier) / (amplifier_current * step)

    inj_step = pixel["pixel_inj_step_v"]
    q_step = pixel["pixel_q_step_v"]
    load_ratio = inj_step / full_deg
    front_end_loss = q_step / inj_step
    injection_capacitance = pixel["pixel_charge_fc"] * 1e-15 / (inj_step - q_step)

    return model.Parameters(
        unit_current=unit_current, pedestal_current=pedestal_current, code_resistance=code_resistance,
        code_supply_gain=code_supply_gain,
        follow_gain=follow_gain, offset=offset, ground_leak=ground_leak, supply_gain=supply_gain,
        degeneration_resistance=degeneration_resistance, amplifier_current=amplifier_current,
        amplifier_supply_gain=amplifier_supply_gain,
        load_ratio=load_ratio, injection_capacitance=injection_capacitance, front_end_loss=front_end_loss,
        supply_nominal=supply, offset_sigma=offset_sigma_from(offsets),
        injection_noise=noise["inj_noise_uvrms"] * 1e-6)


def check_parameters(parameters):
    limits = {
        "unit_current": (0.2e-6, 1e-6), "pedestal_current": (5e-6, 20e-6), "code_resistance": (1e3, 5e3),
        "follow_gain": (0.9, 1.1), "ground_leak": (-0.5, 1.5), "degeneration_resistance": (15e3, 50e3),
        "amplifier_current": (0.0, 10e-6), "amplifier_supply_gain": (0.0, 20.0), "load_ratio": (1.2, 2.2), "injection_capacitance": (5e-15, 15e-15),
        "front_end_loss": (0.0, 0.1), "offset_sigma": (0.5e-3, 10e-3)}
    for name, (low, high) in limits.items():
        value = getattr(parameters, name)
        if not low <= value <= high:
            raise BenchError(f"parameter {name} = {value:.4g} is outside {low:.3g} to {high:.3g}")


# Tables for the datasheet
SUPPLIES = [round(1.62 + 0.01 * step, 2) for step in range(37)]


def write_code_map(path, charges):
    charges = np.asarray(charges, dtype=float)
    if charges.shape != (model.PIXELS, len(model.CODES)) or not np.all(np.isfinite(charges)):
        raise BenchError(f"code map of shape {charges.shape} is not 64 finite pixels by 256 codes")
    lines = ["pixel," + ",".join(str(code) for code in model.CODES)]
    for pixel, row in enumerate(charges, start=1):
        lines.append(f"{pixel}," + ",".join(f"{1e15 * value:.6g}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    print(f"model: wrote {path.name}, charge in fC, pixels 1 to 64 by codes 0 to 255", flush=True)


def write_supply_sweep(path, supplies, near, far):
    near, far = np.asarray(near, dtype=float), np.asarray(far, dtype=float)
    if not (len(supplies) == near.size == far.size > 1) or not np.all(np.isfinite([near, far])):
        raise BenchError("supply sweep needs one finite near and far charge for every supply")
    lines = ["supply_v,near_charge_fc,far_charge_fc"]
    lines += [f"{supply:.2f},{1e15 * low:.6g},{1e15 * high:.6g}" for supply, low, high in zip(supplies, near, far)]
    path.write_text("\n".join(lines) + "\n")
    print(f"model: wrote {path.name}, code 255 from {supplies[0]:.2f} to {supplies[-1]:.2f} V", flush=True)


def percent_error(model_value, row_value):
    if not row_value or not math.isfinite(row_value) or not math.isfinite(model_value):
        raise BenchError(f"cannot compare {model_value!r} with the row's {row_value!r}")
    return 100 * abs(model_value - row_value) / abs(row_value)


def main():
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]:
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    check_nominal_header(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    write_spiceinit(folder)
    print(f"model: corner {os.environ['SIGNOFF_CORNER']}, folder {folder}", flush=True)

    # Run the blocks and the row
    dac = run_dac(folder)
    pixel = run_pixel(folder, dac)
    offsets, zero_degeneration = run_offsets(folder, dac)
    noise = run_noise(folder)
    row = run_row(folder)

    # Predict the row
    parameters = parameters_from(dac, pixel, noise, supply, offsets)
    check_parameters(parameters)
    charges, drop = model.row_charges(parameters, 255)
    model_far = charges[-1] * 1e15
    model_near = charges[0] * 1e15
    row_far = row["far_fs_charge_fc"]
    error_pct = percent_error(model_far, row_far)
    model_rise = 1e3 * drop[-1]
    rise_error_pct = percent_error(model_rise, row["far_ground_rise_mv"])
    far_step = model.step_charge(parameters)
    (folder / "model_parameters.json").write_text(json.dumps(asdict(parameters), indent=1) + "\n")

    # Write the code map and the supply sweep
    write_code_map(folder / "code_map.csv", model.code_map(parameters))
    near = model.supply_sweep(parameters, SUPPLIES, 255, 1)
    far = model.supply_sweep(parameters, SUPPLIES, 255, model.PIXELS)
    write_supply_sweep(folder / "supply_sweep.csv", SUPPLIES, near, far)

    # Leak that the gsense sign test alone would give
    follow = (pixel["pixel_follow_deg_v"] - pixel["pixel_full_deg_v"]) / 0.01
    sign_test_leak = 1.0 - follow

    # Charge per volt of load step, pixel run against the row's near pixel
    pixel_per_step = pixel["pixel_charge_fc"] / pixel["pixel_inj_step_v"]
    row_per_step = row["near_fs_charge_fc"] / row["row_near_inj_step_v"]

    print(f"model: ngspice took {child_cpu_seconds():.0f} s of CPU in all", flush=True)

    figures = {
        "far_fs_error_pct": error_pct,
        "model_far_fs_charge_fc": model_far,
        "row_far_fs_charge_fc": row_far,
        "model_near_fs_charge_fc": model_near,
        "row_near_fs_charge_fc": row["near_fs_charge_fc"],
        "model_far_ground_rise_mv": model_rise,
        "row_far_ground_rise_mv": row["far_ground_rise_mv"],
        "far_ground_rise_error_pct": rise_error_pct,
        "far_step_charge_af": 1e18 * far_step,
        "model_code_voltage_mv": 1e3 * model.code_voltage(parameters, 255),
        "row_code_voltage_mv": row["code_voltage_mv"],
        "unit_current_ua": 1e6 * parameters.unit_current,
        "pedestal_current_ua": 1e6 * parameters.pedestal_current,
        "code_resistance_kohm": 1e-3 * parameters.code_resistance,
        "code_supply_gain_pct_per_v": 100 * parameters.code_supply_gain,
        "follow_gain": parameters.follow_gain,
        "offset_mv": 1e3 * parameters.offset,
        "ground_leak_pct": 100 * parameters.ground_leak,
        "sign_test_leak_pct": 100 * sign_test_leak,
        "supply_gain_pct": 100 * parameters.supply_gain,
        "degeneration_resistance_kohm": 1e-3 * parameters.degeneration_resistance,
        "amplifier_current_ua": 1e6 * parameters.amplifier_current,
        "amplifier_supply_gain_pct_per_v": 100 * parameters.amplifier_supply_gain,
        "load_ratio": parameters.load_ratio,
        "injection_capacitance_ff": 1e15 * parameters.injection_capacitance,
        "front_end_loss_pct": 100 * parameters.front_end_loss,
        "charge_gain_fc_per_v": 1e15 * model.charge_gain(parameters),
        "pixel_charge_per_step_ff": pixel_per_step,
        "row_charge_per_step_ff": row_per_step,
        "offset_sigma_mv": 1e3 * parameters.offset_sigma,
        "offset_sigma_pixels": offsets.size,
        "offset_mean_mv": 1e3 * float(np.mean(offsets)),
        "least_zero_code_deg_mv": 1e3 * float(np.min(zero_degeneration)),
        "pedestal_over_offset_sigma": model.code_voltage(parameters, 0) / parameters.offset_sigma,
        "cutoff_pixel_share": model.cutoff_pixel_share(parameters),
        "cutoff_row_share": model.cutoff_row_share(parameters),
        "inj_noise_uvrms": noise["inj_noise_uvrms"],
        "charge_noise_e": model.charge_noise(parameters) / 1.602e-19,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def run(entry):
    """Run a command bench, turning a bench error into an Error: line and a failed exit."""
    try:
        sys.exit(entry())
    except BenchError as error:
        print(f"Error: {error}", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    run(main)
