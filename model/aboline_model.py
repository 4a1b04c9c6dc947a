# Aboline charge model

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.stats import norm

CODES = np.arange(256)
PIXELS = 64


@dataclass(frozen=True)
class Parameters:
    # edge DAC
    unit_current: float  # A
    pedestal_current: float  # A
    code_resistance: float  # Ohm

    # pixel loop
    follow_gain: float  # degeneration volts per code volt
    offset: float  # V, at the degeneration resistor
    ground_leak: float  # fraction of a local ground rise lost from the degeneration voltage
    supply_gain: float  # degeneration volts per volt of local supply
    degeneration_resistance: float  # Ohm
    amplifier_current: float  # A

    # pulser and front end
    load_ratio: float  # load step per degeneration volt
    injection_capacitance: float  # F
    front_end_loss: float  # fraction of the load step left on q

    # edge supply
    code_supply_gain: float = 0.0  # relative code voltage change per volt of edge supply

    # amplifier bias against the edge's vbamp
    amplifier_supply_gain: float = 0.0  # relative amplifier current change per volt of local supply

    # row
    segment_resistance: float = 1.5  # Ohm, on ground and on supply alike
    supply_nominal: float = 1.8  # V

    # spread and noise
    offset_sigma: float = 0.0  # V, pixel to pixel
    injection_noise: float = 0.0  # Vrms at the injection node


# Edge
def code_voltage(parameters, code, supply=None):
    supply = parameters.supply_nominal if supply is None else supply
    code = np.asarray(code, dtype=float)
    supply_factor = 1.0 + parameters.code_supply_gain * (supply - parameters.supply_nominal)
    return parameters.code_resistance * (parameters.pedestal_current + code * parameters.unit_current) * supply_factor


# Pixel
def loop_voltage(parameters, code_volts, ground_rise=0.0, supply_drop=0.0, supply=None, offset=0.0):
    supply = parameters.supply_nominal if supply is None else supply
    local_supply = supply - np.asarray(supply_drop)
    return (parameters.follow_gain * code_volts + parameters.offset + offset
            - parameters.ground_leak * np.asarray(ground_rise)
            + parameters.supply_gain * (local_supply - parameters.supply_nominal))


def degeneration_voltage(parameters, code_volts, ground_rise=0.0, supply_drop=0.0, supply=None, offset=0.0):
    # The pass device conducts one way only, so a pixel whose offset outweighs its code voltage sits at zero
    return np.maximum(loop_voltage(parameters, code_volts, ground_rise, supply_drop, supply, offset), 0.0)


def pixel_current(parameters, degeneration_volts, supply_drop=0.0):
    # The amplifier mirrors hang from the local supply while vbamp comes from the edge, so a pixel
    # down the row runs its amplifier on a smaller source-gate voltage.
    amplifier = parameters.amplifier_current * (1.0 - parameters.amplifier_supply_gain * np.asarray(supply_drop))
    return degeneration_volts / parameters.degeneration_resistance + amplifier


def charge_gain(parameters):
    return parameters.injection_capacitance * (1.0 - parameters.front_end_loss) * parameters.load_ratio


def charge(parameters, degeneration_volts):
    return charge_gain(parameters) * degeneration_volts


# Row drop
def row_drop(segment_resistance, currents):
    currents = np.asarray(currents, dtype=float)
    beyond = np.cumsum(currents[..., ::-1], axis=-1)[..., ::-1]
    return segment_resistance * np.cumsum(beyond, axis=-1)


def row_charges(parameters, code, supply=None, offsets=None):
    offsets = np.zeros(PIXELS) if offsets is None else np.asarray(offsets)
    code_volts = code_voltage(parameters, code, supply)

    # Settle the drop by iteration, since each pixel's current moves slightly with its own drop
    drop = np.zeros(PIXELS)
    for _ in range(4):
        volts = degeneration_voltage(parameters, code_volts, drop, drop, supply, offsets)
        drop = row_drop(parameters.segment_resistance, pixel_current(parameters, volts, drop))
    volts = degeneration_voltage(parameters, code_volts, drop, drop, supply, offsets)
    return charge(parameters, volts), drop


def far_full_scale_charge(parameters, supply=None):
    charges, _ = row_charges(parameters, 255, supply)
    return charges[-1]


def far_drop(parameters, code=255):
    _, drop = row_charges(parameters, code)
    return drop[-1]


def step_charge(parameters, position=PIXELS, supply=None):
    full = row_charges(parameters, 255, supply)[0][position - 1]
    zero = row_charges(parameters, 0, supply)[0][position - 1]
    return (full - zero) / 255


# Maps and sweeps
def code_map(parameters, supply=None, offsets=None):
    return np.array([row_charges(parameters, code, supply, offsets)[0] for code in CODES]).T


def supply_sweep(parameters, supplies, code=255, position=PIXELS):
    return np.array([row_charges(parameters, code, supply)[0][position - 1] for supply in supplies])


def random_offsets(parameters, seed=1):
    return np.random.default_rng(seed).normal(0.0, parameters.offset_sigma, PIXELS)


# Pixels cut off at code 0
def cutoff_shares(parameters, supply=None):
    sigma = parameters.offset_sigma
    if not (isinstance(sigma, (int, float)) and math.isfinite(sigma) and sigma > 0):
        raise ValueError(f"offset_sigma must be a positive number of volts, not {sigma!r}")
    _, drop = row_charges(parameters, 0, supply)
    margin = loop_voltage(parameters, code_voltage(parameters, 0, supply), drop, drop, supply)
    return norm.cdf(-margin / sigma)


def cutoff_pixel_share(parameters, supply=None):
    return float(np.mean(cutoff_shares(parameters, supply)))


def cutoff_row_share(parameters, supply=None):
    # Sum logarithms, since a share near 1e-17 is lost beside 1 in a plain product
    return float(-np.expm1(np.sum(np.log1p(-cutoff_shares(parameters, supply)))))


def charge_noise(parameters):
    return parameters.injection_capacitance * (1.0 - parameters.front_end_loss) * parameters.injection_noise


# Worst pixel
def worst_error(charges, reference_index=0):
    charges = np.asarray(charges, dtype=float)
    error = charges / charges[..., reference_index, None] - 1.0
    worst = int(np.argmax(np.abs(error)))
    return worst + 1, error[worst]


def nominal(**changes):
    typical = Parameters(
        unit_current=0.5e-6, pedestal_current=10e-6, code_resistance=2182.0,
        follow_gain=1.0, offset=0.0, ground_leak=0.0, supply_gain=0.0,
        degeneration_resistance=13 * 2260.0, amplifier_current=2.5e-6,
        load_ratio=22 / 13, injection_capacitance=10e-15, front_end_loss=0.01)
    return replace(typical, **changes)
