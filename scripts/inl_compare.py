#!/usr/bin/env python3
# INL against its solver reference

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet_plots import InputError, inl_dnl, read_columns  # noqa: E402

CODES = 256
LIMIT_LSB = 0.02


def report(message):
    print(f"inl_compare: {message}", flush=True)


def read_codes(path):
    """Read an inl bench's inl_codes.dat, from the file or from its run folder."""
    path = Path(path)
    if path.is_dir():
        path = path / "inl_codes.dat"
    data = read_columns(path, ["codes", "far_volts", "code_volts"], rows=CODES)
    if not np.array_equal(data["codes"], np.arange(CODES)):
        raise InputError(f"{path} does not hold codes 0 to {CODES - 1} in order")
    return data


def linearity(values):
    """INL of every code and the DNL rms, in LSB of the run's own fit."""
    inl, dnl, slope = inl_dnl(values)
    return inl, float(np.sqrt(np.mean(dnl ** 2))), slope


def worst_difference(bench, reference):
    """Return (code, bench minus reference) where the two INL curves differ most."""
    difference = np.asarray(bench) - np.asarray(reference)
    code = int(np.argmax(np.abs(difference)))
    return code, float(difference[code])


def compare(bench, reference):
    """Compare the far pixel and the edge code voltage of two runs, code by code."""
    result = {}
    for quantity in ["far_volts", "code_volts"]:
        bench_inl, bench_dnl, _ = linearity(bench[quantity])
        reference_inl, reference_dnl, _ = linearity(reference[quantity])
        code, difference = worst_difference(bench_inl, reference_inl)
        result[quantity] = {
            "bench_inl": float(np.max(np.abs(bench_inl))),
            "reference_inl": float(np.max(np.abs(reference_inl))),
            "bench_dnl_rms": bench_dnl,
            "reference_dnl_rms": reference_dnl,
            "code": code,
            "difference": difference,
        }
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compare an inl bench run with its solver reference, code by code.")
    parser.add_argument("bench", help="run folder or inl_codes.dat of the bench")
    parser.add_argument("reference", help="run folder or inl_codes.dat of the reference run of the same sample")
    parser.add_argument("--limit", type=float, default=LIMIT_LSB, help="largest difference allowed, in LSB")
    options = parser.parse_args(arguments)

    try:
        bench = read_codes(options.bench)
        reference = read_codes(options.reference)
        result = compare(bench, reference)
    except InputError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 2

    # Print both runs, then the differences
    report(f"bench {options.bench}")
    report(f"reference {options.reference}")
    names = {"far_volts": "far pixel", "code_volts": "edge code voltage"}
    for quantity, figures in result.items():
        report(f"{names[quantity]}: INL {figures['bench_inl']:.4f} LSB against {figures['reference_inl']:.4f}, "
               f"DNL {figures['bench_dnl_rms']:.4f} LSB rms against {figures['reference_dnl_rms']:.4f}")
    for quantity, figures in result.items():
        report(f"{names[quantity]}: worst difference {abs(figures['difference']):.4f} LSB at code {figures['code']} "
               f"(bench minus reference {figures['difference']:+.4f})")

    far = result["far_volts"]
    if abs(far["difference"]) > options.limit:
        print(f"Error: the far pixel's INL differs from the reference by {abs(far['difference']):.4f} LSB "
              f"at code {far['code']}, more than {options.limit} LSB", file=sys.stderr)
        return 1
    report(f"within {options.limit} LSB at every code")
    return 0


if __name__ == "__main__":
    sys.exit(main())
