# MIM overcount tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import mim_overcount  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mim"


def test_capacitor_size_from_cells():
    print("capacitor sizes from the cell netlists")
    assert mim_overcount.capacitor_size(ROOT / "cells/pulser.spice", "xinj") == (2.09, 2.09)
    width, length = mim_overcount.capacitor_size(ROOT / "cells/dda.spice", "xcomp")
    assert width > 10 and length > 10


def test_capacitor_size_missing_or_not_mim(tmp_path):
    print("a missing or wrong instance fails")
    with pytest.raises(mim_overcount.OvercountError, match="no instance"):
        mim_overcount.capacitor_size(ROOT / "cells/pulser.spice", "xnothing")
    with pytest.raises(mim_overcount.OvercountError, match="not a MIM"):
        mim_overcount.capacitor_size(ROOT / "cells/pulser.spice", "xtoload")
    cell = tmp_path / "cell.spice"
    cell.write_text("xinj inj q sky130_fd_pr__cap_mim_m3_1 w=2.09\n")
    with pytest.raises(mim_overcount.OvercountError, match="no w and l"):
        mim_overcount.capacitor_size(cell, "xinj")


def test_farad_units():
    print("capacitance with and without a unit suffix")
    assert mim_overcount.farad("5.6948e-16", "") == pytest.approx(5.6948e-16)
    assert mim_overcount.farad("0.42175f", "") == pytest.approx(0.42175e-15)
    assert mim_overcount.farad("12a", "") == pytest.approx(12e-18)
    with pytest.raises(mim_overcount.OvercountError, match="cannot read"):
        mim_overcount.farad("lots", "C1 a b lots")


def test_coupling_either_order():
    print("coupling between two nets, written in either order")
    text = (CASES / "extracted.spice").read_text()
    assert mim_overcount.coupling(text, "inj", "q")[0] == pytest.approx(5.6948e-16)
    assert mim_overcount.coupling(text, "q", "inj")[0] == pytest.approx(5.6948e-16)
    assert mim_overcount.coupling(text, "xdda_zero", "gate")[0] == pytest.approx(7.32524e-14)


def test_coupling_must_be_one():
    print("no coupling or two couplings fail")
    text = (CASES / "extracted.spice").read_text()
    with pytest.raises(mim_overcount.OvercountError, match="found 0"):
        mim_overcount.coupling(text, "inj", "ground")
    with pytest.raises(mim_overcount.OvercountError, match="found 2"):
        mim_overcount.coupling(text + "Cw9 inj q 1e-18\n", "inj", "q")


def test_remove_counts_known_answer():
    print("counts come off their own nets and nothing else")
    text = (CASES / "extracted.spice").read_text()
    cleaned = mim_overcount.remove_counts(text, {("inj", "q"): 0.42e-15, ("gate", "xdda_zero"): 66.96e-15})
    assert mim_overcount.coupling(cleaned, "inj", "q")[0] == pytest.approx(0.14948e-15, rel=1e-5)
    assert mim_overcount.coupling(cleaned, "gate", "xdda_zero")[0] == pytest.approx(6.29240e-15, rel=1e-5)
    assert mim_overcount.coupling(cleaned, "ground", "q")[0] == pytest.approx(3.9333e-16)
    assert "X2 inj q sky130_fd_pr__cap_mim_m3_1 l=2.09 w=2.09" in cleaned


def test_remove_counts_too_large():
    print("a count larger than the extracted coupling fails")
    text = (CASES / "extracted.spice").read_text()
    with pytest.raises(mim_overcount.OvercountError, match="does not fit"):
        mim_overcount.remove_counts(text, {("inj", "q"): 1e-15})
    with pytest.raises(mim_overcount.OvercountError, match="does not fit"):
        mim_overcount.remove_counts(text, {("inj", "q"): -1e-18})


def test_plates_script_draws_metal_only():
    print("the plate script draws metal3 and metal4 and no MIM layer")
    script = mim_overcount.plates_script({"injection": (2.09, 2.09)})
    assert "mim_bottom_metal 0 0 2.09 2.09" in script
    assert "mim_top_metal 0 0 2.09 2.09" in script
    assert "mimcap" not in script
    assert "ext2spice -o injection.spice" in script
